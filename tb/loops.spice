common-mode loops of the LNA and the mixer, each broken at its joint
.include ../ip/blorx_lna.spice
.include ../ip/blorx_vga.spice
.include ../ip/blorx_mixer.spice
.include ../ip/blorx_bias.spice
.include ../ip/blorx_iso.spice
.include nmr_probe.spice
.param vlna=0 ilna=0 vmix=0 imix=0

vdd vdda 0 {vdd}
vpd pd 0 0
vena ena 0 0
vg1 g1 0 {vdd}
vg0 g0 0 {vdd}

* LO HELD STATIC, ONE SWITCH PAIR ON
vlop lop 0 {vdd}
vlon lon 0 0

vsig sig 0 0
xprobe rfp rfn sig nmr_probe

* THE CHAIN OF BLORX_RX WITH BOTH LOOPS OPENED AT THEIR JOINTS
xbias vdda 0 pd ib_lna ib_vga ib_mix blorx_bias
xlna rfp rfn lnap lnan lna_cmo lna_cmi ena pd ib_lna vdda 0 blorx_lna
xvga lnap lnan vgagp vgagn vga_cm vgap vgan vga_ocm g1 g0 pd ib_vga vdda 0 blorx_vga
xmix vgap vgan lop lon ifp ifn mix_cmo mix_cmi pd ena ib_mix vdda 0 blorx_mixer
xisov vgagp vgagn vga_cm ena 0 blorx_iso
xisom vgap vgan vga_ocm ena 0 blorx_iso
cifp ifp 0 3p
cifn ifn 0 3p
rif ifp ifn 50k

* MIDDLEBROOK PROBES: A 0 V SOURCE IN SERIES AND A CURRENT INTO THE RECEIVING SIDE
vlnav lna_cmi lna_cmo dc 0 ac {vlna}
ilnai 0 lna_cmi dc 0 ac {ilna}
vmixv mix_cmi mix_cmo dc 0 ac {vmix}
imixi 0 mix_cmi dc 0 ac {imix}

.control
op

* LNA LOOP
alterparam vlna=1
reset
ac dec 20 10 1g
let tv = -v(lna_cmo)/v(lna_cmi)
set vplot = $curplot
alterparam vlna=0
alterparam ilna=1
reset
ac dec 20 10 1g
let ti = i(vlnav)/(1-i(vlnav))
let tloop = (ti*{$vplot}.tv-1)/({$vplot}.tv+ti+2)
let tmag = mag(tloop)
let tph = 180/pi*cph(tloop)
let lna_cm_dc_db = db(tmag[0])
meas ac lna_cm_ugf when tmag=1 fall=1
meas ac lna_cm_phase find tph at=lna_cm_ugf
let lna_cm_pm_deg = 180+lna_cm_phase
print lna_cm_dc_db lna_cm_pm_deg

* MIXER LOOP
alterparam ilna=0
alterparam vmix=1
reset
ac dec 20 10 1g
let tv = -v(mix_cmo)/v(mix_cmi)
set vplot = $curplot
alterparam vmix=0
alterparam imix=1
reset
ac dec 20 10 1g
let ti = i(vmixv)/(1-i(vmixv))
let tloop = (ti*{$vplot}.tv-1)/({$vplot}.tv+ti+2)
let tmag = mag(tloop)
let tph = 180/pi*cph(tloop)
let mixer_cm_dc_db = db(tmag[0])
meas ac mixer_cm_ugf when tmag=1 fall=1
meas ac mixer_cm_phase find tph at=mixer_cm_ugf
let mixer_cm_pm_deg = 180+mixer_cm_phase
print mixer_cm_dc_db mixer_cm_pm_deg
rusage time
.endc
.end
