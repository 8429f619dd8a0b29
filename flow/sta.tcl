# Worst setup and hold slack of the routed controller at one Liberty corner
foreach name {SAWTAIL_CORNER SAWTAIL_LIB SAWTAIL_NETLIST SAWTAIL_SPEF SAWTAIL_SDC} {
    if {![info exists ::env($name)]} { error "sta.tcl: $name is not set" }
}

read_liberty $::env(SAWTAIL_LIB)
read_verilog $::env(SAWTAIL_NETLIST)
link_design sawtail_bist
read_spef $::env(SAWTAIL_SPEF)

set ::clock_tree_built 1
source $::env(SAWTAIL_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# Recovery and removal of the reset count with setup and hold.
set setup [worst_slack -max]
set hold [worst_slack -min]
puts [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" $::env(SAWTAIL_CORNER) $setup $hold]
