# ---------------------------------------------------------------------------
# lta_sequencer.sdc    clock, port budgets and derates of the sequencer
# ---------------------------------------------------------------------------

current_design lta_sequencer

set period 15.625
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets
# A quarter of the period is left outside for the wiring to the analog macro
# and to the host at either end, so 4 ns for every input and output. rst_n
# keeps the budget so that recovery and removal are checked at the reset
# synchroniser, as well as from the synchroniser to every asynchronous pin.
set port_budget 4.0
set data_inputs [get_ports {rst_n enable valid addr_q[*]}]

# bias_ok reaches only the asynchronous set of the bias catch. Its release
# may fall anywhere in the clock period, because the catch is sampled at the
# same edge and then left eight clocks to settle, so the path is not timed.
set_false_path -from [get_ports bias_ok]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max $port_budget $data_inputs
set_input_delay  {*}$outside -min 0.0          $data_inputs
set_output_delay {*}$outside -max $port_budget [all_outputs]
set_output_delay {*}$outside -min 0.0          [all_outputs]
