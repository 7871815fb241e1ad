vga block bench
.include ../ip/blorx_vga.spice
.include ../ip/blorx_bias.spice
.csparam vsup={vdd}

* SUPPLIES AND CONTROLS
* The bias cell has its own supply, so idd_ma counts the VGA alone.
vdd vdda 0 {vdd}
vddb vddb 0 {vdd}
vpd pd 0 0
vg1 g1 0 {vdd}
vg0 g0 0 {vdd}

* BIAS CELL
* Its LNA and mixer outputs are sunk at VSSA, and IB carries the wire estimate of the chain.
xbias vddb 0 pd iblna ib ibmix blorx_bias
vlna_ib iblna 0 0
vmix_ib ibmix 0 0
cib ib 0 30f

* LNA OUTPUT MODEL
* One ac source drives both legs so that .noise has a single input.
vsig sig 0 dc 0 ac 1
vlna cm 0 0.6
esp srcp cm sig 0 0.5
esn cm srcn sig 0 0.5
rsp srcp inp 1.5k noisy=0
rsn srcn inn 1.5k noisy=0

* DUT AND MIXER LOAD
xdut inp inn gp gn vcm outp outn ocm g1 g0 pd ib vdda 0 blorx_vga
clp outp 0 0.6p
cln outn 0 0.6p

.control
* OPERATING POINT
op
let idd_ma = -i(vdd)*1e3
let ib_ua = @n.xbias.xmo2.nsg13_lv_pmos[ids]*1e6
let vcm = v(vcm)
let vout_dc = (v(outp)+v(outn))/2

* HEADROOM
* Each margin is |vds| - |vdss|, with vdss the PSP saturation voltage.
let m1 = abs(@n.xdut.xm1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm1.nsg13_lv_pmos[vdss])
let m2 = abs(@n.xdut.xm2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm2.nsg13_lv_pmos[vdss])
let m3 = abs(@n.xdut.xm3.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm3.nsg13_lv_pmos[vdss])
let m4 = abs(@n.xdut.xm4.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm4.nsg13_lv_pmos[vdss])
let m13 = abs(@n.xdut.xm13.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm13.nsg13_lv_nmos[vdss])
let m14 = abs(@n.xdut.xm14.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm14.nsg13_lv_nmos[vdss])
let m16 = abs(@n.xdut.xm16.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm16.nsg13_lv_nmos[vdss])
let m18 = abs(@n.xdut.xm18.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm18.nsg13_lv_pmos[vdss])
let m23 = abs(@n.xdut.xm23.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm23.nsg13_lv_pmos[vdss])
let pair_margin = min(m1, m2)
let tail_margin = min(m3, m4)
let bleed_margin = min(m13, m14)
let mirror_margin = min(m16, min(m18, m23))
let vds_margin = min(pair_margin, min(tail_margin, bleed_margin))
print idd_ma ib_ua vcm vout_dc
print vds_margin pair_margin tail_margin bleed_margin mirror_margin

* GAIN AT CODE 11
ac lin 1 21Meg 21Meg
let gain_db = db(v(outp)-v(outn)) - db(v(inp)-v(inn))
print gain_db

* NOISE AT CODE 11
* Output noise is referred to INP-INN with the pin-to-output gain from the ac run.
noise v(outp,outn) vsig lin 1 21Meg 21Meg
setplot noise1
let en_nv = onoise_spectrum/10^(ac1.gain_db/20)*1e9
print en_nv

* OTHER CODES
alter vg0 dc = 0
ac lin 1 21Meg 21Meg
let gain10_db = db(v(outp)-v(outn)) - db(v(inp)-v(inn))
print gain10_db
alter vg1 dc = 0
alter vg0 dc = vsup
ac lin 1 21Meg 21Meg
let gain01_db = db(v(outp)-v(outn)) - db(v(inp)-v(inn))
print gain01_db
alter vg0 dc = 0
ac lin 1 21Meg 21Meg
let gain00_db = db(v(outp)-v(outn)) - db(v(inp)-v(inn))
print gain00_db

* POWER-DOWN
alter vpd dc = vsup
op
let idd_pd_ua = -i(vdd)*1e6
print idd_pd_ua
rusage time
.endc
.end
