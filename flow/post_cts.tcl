# Timing repair after the clock tree
set ::clock_tree_built 1
source $::env(AGARIS_SDC)
estimate_parasitics -placement
repair_timing_helper

# Legalise with the tie cell padded
source [file join [file dirname [info script]] padding.tcl]
detailed_placement
check_placement -verbose
