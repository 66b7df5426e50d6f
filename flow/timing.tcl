# one Liberty corner of the routed design, with its extracted parasitics
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# an endpoint that nothing times must not pass as infinite slack
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
if { $setup > 1e29 || $hold > 1e29 } {
  puts "error: no constrained path"
  exit 1
}
puts "setup_slack = [sta::format_time $setup 4]"
puts "hold_slack = [sta::format_time $hold 4]"
