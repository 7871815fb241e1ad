blorx lna bench
.include ../ip/blorx_lna.spice
.include ../ip/blorx_bias.spice
.param pdon=0 enon=0 acin=1 vinj=0 iinj=0

* SUPPLIES
* The bias cell has its own supply, so idd counts the LNA alone.
vdd vdda 0 {vdd}
vbias vddb 0 {vdd}
vena ena 0 {enon*vdd}
vpd pd 0 {pdon*vdd}

* BIAS CELL
* The VGA and mixer outputs are tied to ground, where their mirrors stay in saturation.
xbias vddb 0 pd ibc 0 0 blorx_bias
vib ibc ib 0

* SOURCE
* The leg resistors are noiseless, so the noise run gives the amplifier alone. The series capacitors keep
* the source from biasing the pins, which the NMOS gates hold at their own level.
vsigp sigp 0 dc 0 ac {acin/2}
vsign sign 0 dc 0 ac {acin/2} 180
rsp sigp sp 100 noisy=0
rsn sign sn 100 noisy=0
csp sp rfp 10n
csn sn rfn 10n

* DUT AND LOAD
xdut rfp rfn outp outn cmo cmi ena pd ib vdda 0 blorx_lna
cloadp outp 0 1.5p
cloadn outn 0 1.5p

* HEADROOM REPLICAS
* One unit of each input device follows the DUT's terminals through VCVS copies, so its vdss holds on the
* extracted netlist too, where the DUT's devices are renumbered. The replicas load no DUT node.
erng rng 0 rfp 0 1
erpg rpg 0 xdut.pgate_p 0 1
erout rout 0 outn 0 1
ervdd rvdd 0 vdda 0 1
xrepn rout rng 0 0 sg13_lv_nmos w=42u l=0.13u ng=4
xrepp rout rpg rvdd rvdd sg13_lv_pmos w=100u l=0.3u ng=4

* CM LOOP PROBE
* Middlebrook double injection at the CMO/CMI joint, with CMI on the forward side.
vprobe cmi cmo dc 0 ac {vinj}
iprobe 0 cmi dc 0 ac {iinj}

.control

* OPERATING POINT
op
let idd_ma = -i(vdd)*1e3
let vocm = (v(outp)+v(outn))/2
let vbn = v(ib)
let vpg = v(xdut.pgate_p)
let vng = v(rfp)
let ib_ua = i(vib)*1e6
let vds_n_margin = abs(@n.xrepn.nsg13_lv_nmos[vds])-@n.xrepn.nsg13_lv_nmos[vdss]
let vds_p_margin = abs(@n.xrepp.nsg13_lv_pmos[vds])-@n.xrepp.nsg13_lv_pmos[vdss]
print idd_ma ib_ua vocm vbn vpg vng vds_n_margin vds_p_margin

* GAIN AT 21 MHZ
ac lin 1 21meg 21meg
let vin = v(rfp)-v(rfn)
let gain_mag = mag((v(outp)-v(outn))/vin)
let gain_db = db(gain_mag)
let pin_to_ngate_db = db((v(rfp)-v(rfn))/vin)
let pin_to_pgate_db = db((v(xdut.pgate_p)-v(xdut.pgate_n))/vin)
print gain_db pin_to_ngate_db pin_to_pgate_db
set gainplot = $curplot

* NOISE AT 21 MHZ
* Output noise over the pin-to-output gain refers it to RFP-RFN.
noise v(outp,outn) vsigp lin 1 21meg 21meg
setplot noise1
let en_nv = onoise_spectrum/{$gainplot}.gain_mag*1e9
print en_nv

* CM LOOP, RECEIVING
alterparam acin=0
alterparam vinj=1
reset
ac dec 20 10 1g
let tv = -v(cmo)/v(cmi)
set vplot = $curplot
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 10 1g
let ti = i(vprobe)/(1-i(vprobe))
let tv = {$vplot}.tv
let tloop = (tv*ti-1)/(tv+ti+2)
let tmag = mag(tloop)
let tph = 180/pi*cph(tloop)
let cm_dc_gain_db = db(tmag[0])
meas ac cm_ugf when tmag=1 fall=1
meas ac cm_phase find tph at=cm_ugf
let cm_pm_deg = 180+cm_phase
print cm_dc_gain_db cm_pm_deg

* CM LOOP, ENA HIGH
* The precharge switches short the bias resistors, so the dominant pole moves to CMO.
alterparam enon=1
alterparam iinj=0
alterparam vinj=1
reset
ac dec 20 10 1g
let tv = -v(cmo)/v(cmi)
set vplot = $curplot
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 10 1g
let ti = i(vprobe)/(1-i(vprobe))
let tv = {$vplot}.tv
let tloop = (tv*ti-1)/(tv+ti+2)
let tmag = mag(tloop)
let tph = 180/pi*cph(tloop)
meas ac cm_ugf_ena when tmag=1 fall=1
meas ac cm_phase_ena find tph at=cm_ugf_ena
let cm_pm_ena_deg = 180+cm_phase_ena
print cm_pm_ena_deg

* POWER-DOWN
alterparam enon=0
alterparam iinj=0
alterparam pdon=1
reset
op
let idd_pd_ua = -i(vdd)*1e6
let vout_pd = v(outp)
let vng_pd = v(rfp)
let vpg_pd = v(xdut.pgate_p)
print idd_pd_ua vout_pd vng_pd vpg_pd
rusage time
.endc
.end
