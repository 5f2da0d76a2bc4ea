create_clock -name clk -period 50 [get_ports clk]
set_timing_derate -early $early
set_timing_derate -late 1.05
