# Post-route timing of one corner
# run.sh gives the corner, its Liberty and its strobe budget in the environment.
foreach name {CORNER LIBERTY STROBE_BUDGET NETLIST SPEF SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design sequencer
read_spef $::env(SPEF)

set strobe_budget $::env(STROBE_BUDGET)
source $::env(SDC)
set_propagated_clock [all_clocks]

# what the figures rest on
# flow_report requires both sections. Each design-rule check prints its worst pin even
# when it is met, so a check that has no limit shows up as missing.
report_parasitic_annotation -report_unannotated
puts "begin check_setup"
check_setup -verbose
puts "end check_setup"
puts "begin check_types"
report_check_types -max_slew -max_capacitance -max_fanout -digits 3
puts "end check_types"

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3

# lines that flow_report reads
puts "corner $::env(CORNER)"
puts "strobe_budget_ns $strobe_budget"
puts "setup_slack_ns [format %.4f [worst_slack -max]]"
puts "hold_slack_ns [format %.4f [worst_slack -min]]"
