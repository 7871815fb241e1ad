mixer block bench
.include ../ip/blorx_mixer.spice
.include ../ip/blorx_bias.spice

* SUPPLIES AND BIAS
* The bias cell has its own rail, so idd figures hold the block alone.
vblk vdda 0 {vdd}
vbias vbiasrail 0 {vdd}
vpd pd 0 dc 0
vena ena 0 dc 0
xbias vbiasrail 0 pd iblna ibvga ibmix blorx_bias
vibmix ibmix ib 0  $ senses IB
vlnaload iblna 0 0
vvgaload ibvga 0 0

* SIGNAL SOURCE
* Source and load resistors are noiseless, so .noise returns the block alone.
vcm scm 0 0.3
vsig sd 0 dc 0 ac 0 sin(0 1m 21meg)
esp sp scm sd 0 0.5
esn sn scm sd 0 -0.5
rsp sp inp 4k noisy=0
rsn sn inn 4k noisy=0

* LO
* At t = 0 LON is high and LOP low. The operating point, .ac and .noise
* therefore see a static LO with switches S2 and S3 fully on.
vlop lops 0 dc 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
vlon lons 0 dc {vdd} pulse({vdd} 0 0 1n 1n 24n 50n)
rlop lops lop 50
rlon lons lon 50

* IF LOAD
cifp ifp 0 3p
cifn ifn 0 3p
rif ifp ifn 50k noisy=0

* LOOP PROBE
vprobe cmi cmo dc 0 ac 0
iinj 0 cmo dc 0 ac 0

xdut inp inn lop lon ifp ifn cmo cmi pd ena ib vdda 0 blorx_mixer

.options method=gear reltol=1e-4

.control
op
let vdd_op = v(vdda)
set vddval = "$&vdd_op"
let vib = v(ib)
let iib_ua = i(vibmix)*1e6
print vib iib_ua

* HEADROOM
* Lowest |vds| - |vdss| over the devices meant to be saturated, with the LO static.
let margin_xm1 = abs(@n.xdut.xm1.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm1.nsg13_lv_nmos[vdss])
let margin_xm2 = abs(@n.xdut.xm2.nsg13_lv_nmos[vds]) - abs(@n.xdut.xm2.nsg13_lv_nmos[vdss])
let margin_xml1 = abs(@n.xdut.xml1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xml1.nsg13_lv_pmos[vdss])
let margin_xml2 = abs(@n.xdut.xml2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xml2.nsg13_lv_pmos[vdss])
let margin_xmca = abs(@n.xdut.xmca.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmca.nsg13_lv_nmos[vdss])
let margin_xmcb = abs(@n.xdut.xmcb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmcb.nsg13_lv_nmos[vdss])
let margin_xmta = abs(@n.xdut.xmta.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmta.nsg13_lv_nmos[vdss])
let margin_xmtb = abs(@n.xdut.xmtb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xmtb.nsg13_lv_nmos[vdss])
let vds_margin = margin_xm1
let vds_margin = (vds_margin + margin_xm2 - abs(vds_margin - margin_xm2))/2
let vds_margin = (vds_margin + margin_xml1 - abs(vds_margin - margin_xml1))/2
let vds_margin = (vds_margin + margin_xml2 - abs(vds_margin - margin_xml2))/2
let vds_margin = (vds_margin + margin_xmca - abs(vds_margin - margin_xmca))/2
let vds_margin = (vds_margin + margin_xmcb - abs(vds_margin - margin_xmcb))/2
let vds_margin = (vds_margin + margin_xmta - abs(vds_margin - margin_xmta))/2
let vds_margin = (vds_margin + margin_xmtb - abs(vds_margin - margin_xmtb))/2
let id_xm1_ma = @n.xdut.xm1.nsg13_lv_nmos[ids]*1e3
print margin_xm1 margin_xm2 margin_xml1 margin_xml2 margin_xmca margin_xmcb margin_xmta margin_xmtb id_xm1_ma
print vds_margin

* CMFB LOOP
* Tian double injection at vprobe, LO static as above.
alter vprobe acmag = 1
ac dec 40 10k 10g
let tv = -v(cmo)/v(cmi)
set tvplot = "$curplot"
alter vprobe acmag = 0
alter iinj acmag = 1
ac dec 40 10k 10g
let ib_fwd = -i(vprobe)
let ti = (1 - ib_fwd)/ib_fwd
let tloop = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac cm_ugf when tdb=0
meas ac cm_ph find tph at=cm_ugf
let cm_pm_deg = 180 + cm_ph
print cm_pm_deg
alter iinj acmag = 0

* NOISE
* Estimate only: LO static, so this is the 21 MHz gain path with one switch
* pair on, referred to INP-INN.
alter vsig acmag = 1
ac lin 1 21meg 21meg
let hin = mag(v(inp)-v(inn))
set hinval = "$&hin"
noise v(ifp,ifn) vsig lin 3 20meg 22meg
setplot previous
let en_nv = inoise_spectrum[1]*1e9*$hinval
print en_nv
alter vsig acmag = 0

* CONVERSION GAIN
tran 0.5n 4u 0 0.5n
let w21 = 2*pi*21e6
let w1 = 2*pi*1e6
let vin_s = (v(inp)-v(inn))*sin(w21*time)
let vin_c = (v(inp)-v(inn))*cos(w21*time)
let vif_s = (v(ifp)-v(ifn))*sin(w1*time)
let vif_c = (v(ifp)-v(ifn))*cos(w1*time)
let vifcm = (v(ifp)+v(ifn))/2
let vifd = v(ifp)-v(ifn)
let isup = -i(vblk)
meas tran is_in integ vin_s from=3u to=4u
meas tran ic_in integ vin_c from=3u to=4u
meas tran is_if integ vif_s from=3u to=4u
meas tran ic_if integ vif_c from=3u to=4u
meas tran vif_cm avg vifcm from=3u to=4u
meas tran vif_dc avg vifd from=3u to=4u
meas tran idd_avg avg isup from=3u to=4u
let a_in = 2/1u*sqrt(is_in^2 + ic_in^2)
let a_if = 2/1u*sqrt(is_if^2 + ic_if^2)
let conv_gain_db = db(a_if/a_in)
let idd_ma = idd_avg*1e3
let if_offset_mv = vif_dc*1e3
print conv_gain_db idd_ma vif_cm if_offset_mv

* LO OVERSHOOT
* A separate run with a 50 ps step, because the Cgd kick on LA and LB lasts
* well under a nanosecond and a coarse step rings on it.
tran 0.05n 150n 0 0.05n
meas tran la_peak max v(xdut.la) from=50n to=150n
meas tran lb_peak max v(xdut.lb) from=50n to=150n
let lo_peak_v = (la_peak + lb_peak + abs(la_peak - lb_peak))/2
let lo_overshoot_mv = (lo_peak_v - $vddval)*1e3
print lo_peak_v lo_overshoot_mv

* POWER-DOWN
* LO still running. PD turns the bias cell off as well.
alter vpd dc = $vddval
tran 0.5n 2u 0 0.5n
let isup = -i(vblk)
meas tran idd_pd_avg avg isup from=1u to=2u
let idd_pd_ua = idd_pd_avg*1e6
print idd_pd_ua
rusage time
.endc
.end
