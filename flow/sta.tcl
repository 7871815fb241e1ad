source [file join [file dirname [info script]] clear_arcs.tcl]

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design blorx_seq
read_spef $::env(SPEF)

set ::clock_tree_built 1
read_sdc $::env(SDC)

# TIMING
if {![check_setup -verbose]} {
    error "check_setup found unconstrained or unclocked paths"
}
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# POWER-DOWN
read_vcd -scope standby_tb/dut $::env(VCD)
report_activity_annotation
report_power

# FIGURES
set total_w [lindex [sta::design_power [sta::cmd_scene]] 3]
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
puts "vddd_pd_ua = [format %.3f [expr {$total_w / $::env(VDDD) * 1e6}]]"
