# Sequencer constraints: 3 ns clock, port budgets and a 5% derate

current_design sequencer
source /opt/signoff/sdc.tcl

# Clock
set period 3.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# Ports
# Budgets count from the mean clock arrival at the registers once the tree
# is built, so this file is sourced again after clock tree synthesis.
set inputs [get_ports {rng[*] gain[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr 0.2 * $period] $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max [expr 0.2 * $period] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Reset
# rst_n only clears the two synchroniser flops, whose release reaches every
# other flop from a rising edge and is timed as an internal path. The
# asynchronous input itself is not timed.
set_false_path -from [get_ports rst_n]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
