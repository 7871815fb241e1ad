Chain wake-up for the model: supply current after PD falls, ENA high
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include blorx_rx.spice
.include $ROOT/tb/nmr_probe.spice

* SUPPLY AND CONTROLS
* ENA stays high, as the sequencer holds it through the settling time after PD falls.
vdd vdda 0 {vdd}
vpd pdd 0 pulse({vdd} 0 0.2u 1n 1n 1 2)
rpd pdd pd 50
vena ena 0 {vdd}
vg1 g1 0 {vdd}
vg0 g0 0 {vdd}

* LO, STATIC
vlop lops 0 0
vlon lons 0 {vdd}
rlop lops lop 50
rlon lons lon 50

* SOURCE: THE PROBE, SILENT
* The pins are biased by the LNA itself, so the wake-up includes the charging of the match's capacitors.
vsig sig 0 0
xprobe rfp rfn sig nmr_probe

xdut rfp rfn lop lon ifp ifn g1 g0 pd ena vdda 0 blorx_rx

* IF LOAD
cifp ifp 0 3p
cifn ifn 0 3p
rif ifp ifn 50k

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save i(vdd) v(pd)
tran 10n 24u 0 20n
let idd = -i(vdd)
linearize idd v(pd)
wrdata wake.txt idd v(pd)
rusage time
.endc
.end
