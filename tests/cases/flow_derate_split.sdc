create_clock -name clk -period 390.6250 [get_ports {clk}]
set_timing_derate -cell_delay -early 0.9000
set_timing_derate -net_delay -early 0.9600
set_timing_derate -cell_delay -late 1.0800
set_timing_derate -net_delay -late 1.0700
