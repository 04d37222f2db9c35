# Routed rubvco_selftest at one corner

# Load the corner's cells and the routed netlist
read_liberty $::env(SELFTEST_LIB)
read_verilog $::env(SELFTEST_NETLIST)
link_design rubvco_selftest

# Read the flow's own extraction of the routed layout (OpenRCX, 6_final.spef)
read_spef $::env(SELFTEST_SPEF)

# Read the constraints with the tree built, so port delays count from its mean arrival.
set ::clock_tree_built 1
set sta_recovery_removal_checks_enabled 1
read_sdc $::env(SELFTEST_SDC)
set_propagated_clock [all_clocks]

# Apply the 5% derate on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Write the paths
set corner $::env(SELFTEST_CORNER)
set report $::env(SELFTEST_REPORT)
set checks [file rootname $report].checks
set file [open $report w]
puts $file "rubvco_selftest, $corner corner, routed, 6_final.spef, 5% derate\n"
close $file
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3 >> $report
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

# Refuse untimed endpoints and clocking faults
check_setup -verbose > $checks
if {[file size $checks] > 0} {
  puts "check_setup found untimed or badly clocked paths at the $corner corner, see $checks"
  exit 1
}

# Print the worst slacks
set setup [worst_slack -max]
set hold [worst_slack -min]
puts "corner $corner setup_slack_ns [format %.4f $setup] hold_slack_ns [format %.4f $hold]"

# Print the electrical violations
set slew [sta::max_slew_violation_count]
set capacitance [sta::max_capacitance_violation_count]
set fanout [sta::max_fanout_violation_count]
puts "electrical $corner slew $slew capacitance $capacitance fanout $fanout"
