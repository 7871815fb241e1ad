one assay: settled reference, settled power-down, wake-up, one 10 us burst with its isolation pulse, echo window; 53 us
.include ../ip/blorx_rx.spice
.include nmr_probe.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vg1 g1 0 {vdd}
vg0 g0 0 {vdd}

* SEQUENCER INPUTS, 20 MHz CLOCK
* Every input changes 10 ns before a clock edge.
vclk clk 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
vrst rst_n 0 pwl(0 0 200n 0 201n {vdd})
vassay assay 0 pwl(0 0 10u 0 10.001u {vdd})
vreq tx_req 0 pwl(0 0 30.5u 0 30.501u {vdd} 41u {vdd} 41.001u 0)

* SEQUENCER IN ICARUS
aadc [clk rst_n assay tx_req] [dclk drst dassay dreq] seq_in
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
aseq [dclk drst dassay dreq] [dpd dena dtx dready] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/blorx_seq.vvp"]
adac [dpd dena dtx dready] [pd_seq ena_seq tx_en ready] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* KIT BUFFERS TO THE MACRO
* For the first 4 us the bench holds PD and ENA low, so the chain receives from its operating
* point and gives the settled reference. Then the sequencer takes over and keeps the chain in
* power-down for 6 us, so that the clamps have settled the coupling nodes before the wake-up.
bpdin pd_in 0 v = v(pd_seq) * min(1, max(0, (time - 4e-6) / 1e-9))
benain ena_in 0 v = v(ena_seq) * min(1, max(0, (time - 4e-6) / 1e-9))
xbpd pd pd_in vddd 0 sg13g2_buf_4
xbena ena ena_in vddd 0 sg13g2_buf_4

* LO, 20 MHz SQUARE FROM 50 OHM
vlop lops 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
vlon lons 0 pulse({vdd} 0 0 1n 1n 24n 50n)
rlop lops lop 50
rlon lons lon 50

* PROBE: 10 UV TONE AT THE PINS AT TT, BURST OF 200 MVPP OR MORE WHILE TX_EN IS HIGH
bsig sig 0 v = sin(2*pi*21e6*time) * (1.323e-6 + 28e-3 * v(tx_en) / {vdd})
xprobe rfp rfn sig nmr_probe

xdut rfp rfn lop lon ifp ifn g1 g0 pd ena vdda 0 blorx_rx

* IF LOAD
cifp ifp 0 3p
cifn ifn 0 3p
rif ifp ifn 50k
rready ready 0 100k

.options reltol=2e-3
.control
set wr_singlescale
set wr_vecnames
* ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE device is present, and the
* clipping LNA in the ss_cold burst then ran out of time step at an LO edge. The default is kept,
* with a 0.5 ns step so that the probe ring-down is not damped by the integration.
set xtrtol=7
* The NQS charge model of the RF input devices (swnqs=5 with rfmode=1) jumps to a spurious solution when a
* clipping burst drives an input between saturation and triode, after which Newton fails at any time step. Their
* NQS time constants are below 1 ns against the 48 ns RF period, so these four run with quasi-static charges
* and keep the rest of the RF model.
altermod xdut.xlna.xmnp:sg13g2_lv_nmos_psp_rf swnqs=0
altermod xdut.xlna.xmnn:sg13g2_lv_nmos_psp_rf swnqs=0
altermod xdut.xlna.xmpp:sg13g2_lv_pmos_psp_rf swnqs=0
altermod xdut.xlna.xmpn:sg13g2_lv_pmos_psp_rf swnqs=0
save v(ifp) v(ifn) v(rfp) v(rfn) v(pd) v(tx_req) v(tx_en) v(ena)
tran 0.5n 53u 0 0.5n
linearize v(ifp) v(ifn) v(rfp) v(rfn) v(pd) v(tx_req) v(tx_en)
wrdata waves.txt v(ifp) v(ifn) v(rfp) v(rfn) v(pd) v(tx_req) v(tx_en)
rusage time
.endc
.end
