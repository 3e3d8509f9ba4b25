# ---------------------------------------------------------------------------
# timing.tcl    routed sequencer timed at one corner in OpenSTA
# ---------------------------------------------------------------------------

set corner  $::env(SEQUENCER_CORNER)
set results $::env(SEQUENCER_RESULTS)

read_liberty $::env(SEQUENCER_LIB)
read_verilog $results/6_final.v
link_design lta_sequencer

# The tree is built, so the SDC propagates the clock and counts the port
# budgets from the registers' mean clock arrival.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef $results/6_final.spef

puts "corner $corner"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_checks -path_group asynchronous -path_delay min_max -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "setup"
report_worst_slack -max -digits 4
puts "hold"
report_worst_slack -min -digits 4
puts "recovery"
report_checks -path_group asynchronous -path_delay max -format slack_only -digits 4
puts "removal"
report_checks -path_group asynchronous -path_delay min -format slack_only -digits 4
