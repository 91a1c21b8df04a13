# Routed sequencer timing at one corner

set results $::env(FLOW_RESULTS)
puts "sta: corner $::env(FLOW_CORNER) on $::env(FLOW_LIBERTY)"

# Load the block and its corner
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
report_parasitic_annotation -report_unannotated

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Stop on unclocked or unconstrained endpoints and on loops
report_units
if { ![check_setup -verbose] } {
  puts "sta: the constraints leave paths untimed"
  exit 1
}

report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the worst slacks
puts "setup: [sta::format_time [sta::worst_slack_cmd max] 4] ns"
puts "hold: [sta::format_time [sta::worst_slack_cmd min] 4] ns"
