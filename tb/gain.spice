chain conversion gain and supply power at steady state, maximum gain
.include ../ip/blorx_rx.spice
.include nmr_probe.spice

* SUPPLY AND CONTROLS
vdd vdda 0 {vdd}
vpd pd 0 0
vena ena 0 0
vg1 g1 0 {vdd}
vg0 g0 0 {vdd}

* LO, 20 MHz SQUARE FROM 50 OHM
vlop lops 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
vlon lons 0 pulse({vdd} 0 0 1n 1n 24n 50n)
rlop lops lop 50
rlon lons lon 50

* PROBE, EMF SET FOR A 10 UV TONE AT THE PINS AT TT WITH THE RECEIVER CONNECTED
vsig sig 0 sin(0 1.323u 21meg)
xprobe rfp rfn sig nmr_probe

xdut rfp rfn lop lon ifp ifn g1 g0 pd ena vdda 0 blorx_rx

* IF LOAD
cifp ifp 0 3p
cifn ifn 0 3p
rif ifp ifn 50k

.options reltol=2e-3
.control
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfp) v(rfn) v(vdda) i(vdd)
* A 2 ns step detunes the Q = 40 probe, and the pins read 11% low.
tran 0.5n 8u 0 0.5n
meas tran idd_avg avg i(vdd) from=7u to=8u
meas tran vdda_avg avg v(vdda) from=7u to=8u
let power_mw = -idd_avg*vdda_avg*1e3
print power_mw
linearize v(ifp) v(ifn) v(rfp) v(rfn)
wrdata waves.txt v(ifp) v(ifn) v(rfp) v(rfn)
rusage time
.endc
.end
