create_clock -name fb_clk -period 6.9570 [get_ports {fb_clk}]
set_propagated_clock [get_clocks {fb_clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
