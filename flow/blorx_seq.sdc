current_design blorx_seq

# CLOCK
create_clock -name CLK -period 50 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# PORTS
set inputs [get_ports {ASSAY TX_REQ RST_N}]
set outputs [get_ports {PD ENA TX_EN READY}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK ASSAY TX_REQ RST_N}]
set_load 0.01 $outputs

# The outputs drive the analog blocks and the host's own synchronisers, so they need only
# settle within the cycle. 5 ns is left for the wiring outside.
set_output_delay 5 -clock CLK $outputs

# ASYNCHRONOUS INPUTS
# ASSAY, TX_REQ and RST_N come from the host on its own clock. The zero input delay only gives
# the paths a start, and the checks against CLK are replaced below.
set_input_delay 0 -clock CLK $inputs

# ASSAY and TX_REQ end on the first stage of their two-flop synchronisers, and RST_N ends on the
# asynchronous clear of every register (and, through the clear arcs, on some data inputs). A bound
# that ignores clock latency keeps each of these paths short, in place of a setup or recovery check
# against a clock that the host doesn't share.
set_max_delay 10 -ignore_clock_latency -from $inputs -to [all_registers]

# ASSAY and RST_N also reach TX_EN without a register, so that a dropped ASSAY or an asserted reset
# ends a burst at once. 10 ns less the 5 ns outside leaves 5 ns for the gate and its wires. The
# reset path runs through the clear arc of tx_en_q, which is timed only with preset and clear arcs
# enabled in the session.
set_max_delay 10 -from [get_ports {ASSAY RST_N}] -to [get_ports TX_EN]

# No hold or removal check on the host's inputs. A synchroniser's first stage may go metastable by
# design. RST_N is released safely at any time, because reset holds pd_q high and assay_s low, so
# the clock gate is closed and the gated registers see no edge until assay_s has risen, two CLK
# edges after the release at the earliest. The two ASSAY flops on the free clock take their reset
# value from ASSAY low, and with ASSAY high a late release is the synchroniser's own case.
set_false_path -hold -from $inputs
