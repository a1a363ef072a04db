# the SDC's port budgets move to the built tree before timing repair
set ::clock_tree_built 1
source $::env(EBEDGE_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

source [file join [file dirname [info script]] padding.tcl]
repair_timing_helper

detailed_placement
check_placement -verbose
