chain conversion gain against the tone level at maximum gain, 200 ohm source
.include ../ip/blorx_rx.spice
.param tone=10u

* SUPPLY AND CONTROLS
vdd vdda 0 {vdd}
vpd pd 0 0
vena ena 0 0
vg1 g1 0 {vdd}
vg0 g0 0 {vdd}

* LO, 20 MHZ SQUARE FROM 50 OHM
vlop lops 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
vlon lons 0 pulse({vdd} 0 0 1n 1n 24n 50n)
rlop lops lop 50
rlon lons lon 50

* TONE FROM 200 OHM DIFFERENTIAL
* A plain source, so each level settles within 0.5 us; TONE is the differential EMF.
vsp sp 0 sin(0 {tone/2} 21meg)
vsn sn 0 sin(0 {-tone/2} 21meg)
rsp sp sp_c 100
rsn sn sn_c 100
csp sp_c rfp 10n
csn sn_c rfn 10n

xdut rfp rfn lop lon ifp ifn g1 g0 pd ena vdda 0 blorx_rx

* IF LOAD
cifp ifp 0 3p
cifn ifn 0 3p
rif ifp ifn 50k

.options reltol=2e-3
.control
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(rfp) v(rfn)

* ONE RUN A LEVEL
* Each run writes level_TONE.txt, and the post step reads the gain over its last microsecond.
foreach level 2u 10u 30u 60u 100u 150u 200u 250u 300u 400u 600u 1m
  alterparam tone=$level
  reset
  tran 0.5n 1.5u 0 0.5n
  linearize v(ifp) v(ifn) v(rfp) v(rfn)
  wrdata level_{$level}.txt v(ifp) v(ifn) v(rfp) v(rfn)
end
rusage time
.endc
.end
