set_timing_derate -cell_delay -early 0.9300
set_timing_derate -cell_delay -late 1.0700
set_timing_derate -net_delay -early 0.9500
set_timing_derate -net_delay -late 1.0400
set_timing_derate -cell_delay -late 1.1000 [get_cells {hold1}]
