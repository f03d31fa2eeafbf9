# Sign-off reports of the routed block
# Run by flow/run.sh once for each corner, with one corner's Liberty loaded, as sign-off judges.
set corner $::env(AGARIS_CORNER)
set results $::env(AGARIS_RESULTS)
set report $::env(AGARIS_REPORT)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rules_dir $::env(PDK_ROOT)/sky130A/libs.tech/openlane
set corners {
  slow {sky130_fd_sc_hd__ss_100C_1v60.lib max}
  fast {sky130_fd_sc_hd__ff_n40C_1v95.lib min}
  typical {sky130_fd_sc_hd__tt_025C_1v80.lib nom}
}
if { ![dict exists $corners $corner] } {
  error "no corner named $corner"
}
lassign [dict get $corners $corner] lib rc

# Load the routed block and one Liberty
read_liberty $lib_dir/$lib
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(AGARIS_SDC)

# Extract with the kit's rules for this corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules_dir/rules.openrcx.sky130A.$rc.calibre
set spef [file rootname $report].spef
write_spef $spef
read_spef $spef

set out [open $report w]
puts $out "corner $corner"
puts $out "liberty $lib"
puts $out "rc $rc"
close $out

# Report slack, or power at the typical corner
if { $corner eq "typical" } {
  # Take power in lock
  # fb then runs at the reference rate, and every net but the clocks toggles in 10 % of the
  # reference cycles.
  create_clock -name fb_clk -period 16.0 [get_ports fb_clk]
  set_propagated_clock [all_clocks]
  set_power_activity -global -activity 0.1 -clock [get_clocks ref_clk]
  report_power -digits 6 >> $report
} else {
  report_worst_slack -max -digits 4 >> $report
  report_worst_slack -min -digits 4 >> $report
  report_tns -digits 4 >> $report
  report_checks -path_delay max -digits 4 >> $report
  report_checks -path_delay min -digits 4 >> $report
  report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
}
