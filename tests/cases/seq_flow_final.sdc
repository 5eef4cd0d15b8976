set_output_delay 0.6000 -clock [get_clocks {clk}] -max -add_delay -reference_pin [get_pins {windows[0]$_DFFE_PN0P_/CLK}] [get_ports {tx}]
set_load -pin_load 0.0100 [get_ports {tx}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rng[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
