# ---------------------------------------------------------------------------
# power.tcl    routed sequencer power from a frame run's activity
# ---------------------------------------------------------------------------

set results $::env(SEQUENCER_RESULTS)

read_liberty $::env(SEQUENCER_LIB)
read_verilog $results/6_final.v
link_design lta_sequencer

set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef $results/6_final.spef

read_vcd -scope activity_tb/dut $::env(SEQUENCER_VCD)
report_activity_annotation
report_power -digits 6
