Chain conversion gain for the model comparison, 200 ohm source
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include blorx_rx.spice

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

* TONE FROM 200 OHM DIFFERENTIAL, ABOUT 10 UV AT THE PINS
vsp sp 0 sin(0 5.05u 21meg)
vsn sn 0 sin(0 -5.05u 21meg)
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

* 1.5 US AT 0.5 NS
* Behind a plain 200 ohm source the IF settles within 0.5 us, where the Q = 40 probe of the gain bench
* rings for microseconds, so one IF period after that is enough. At tt this run reads 67.811 dB, as the
* 8 us gain bench does, and a window at 3 us reads the same to 0.001 dB.
tran 0.5n 1.5u 0 0.5n
linearize v(ifp) v(ifn) v(rfp) v(rfn)
wrdata chain.txt v(ifp) v(ifn) v(rfp) v(rfn)
rusage time
.endc
.end
