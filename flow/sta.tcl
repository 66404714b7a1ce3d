# Zebline sequencer routed timing

# load one library onto the routed design
read_liberty $::env(ZEBLINE_LIB)
read_db $::env(ZEBLINE_ODB)
read_sdc $::env(ZEBLINE_SDC)
set_propagated_clock [all_clocks]

# count unannotated drivers before and after the parasitics
report_parasitic_annotation
read_spef $::env(ZEBLINE_SPEF)
report_parasitic_annotation

# keep the worst paths for the record
report_checks -path_delay min_max -group_path_count 5 -fields {slew cap fanout} \
  > $::env(ZEBLINE_REPORT)

if { $::env(ZEBLINE_TASK) == "power" } {
  # set a default activity on every input
  set_power_activity -input -activity 0.1 -duty 0.5
  report_power -digits 6
} elseif { $::env(ZEBLINE_TASK) == "activity" } {
  # take every pin's activity from the gate-level record
  read_vcd -scope $::env(ZEBLINE_VCD_SCOPE) $::env(ZEBLINE_VCD)
  report_activity_annotation
  report_power -digits 6
} else {
  puts "setup_slack [worst_slack -max]"
  puts "hold_slack [worst_slack -min]"
  puts "max_slew_violations [sta::max_slew_violation_count]"
  puts "max_capacitance_violations [sta::max_capacitance_violation_count]"

  # Ask for the fanout limit before the count, because the count alone crashes OpenSTA in a
  # session that has not checked fanout yet.
  sta::max_fanout_check_limit
  puts "max_fanout_violations [sta::max_fanout_violation_count]"

  # check the final layout, fill included
  check_antennas
  drt::check_drc -output_file $::env(ZEBLINE_DRC_REPORT)
}
