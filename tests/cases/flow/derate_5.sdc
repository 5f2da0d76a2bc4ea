create_clock -name clk -period 50 [get_ports clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
