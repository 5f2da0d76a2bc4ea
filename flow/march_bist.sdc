# March C- controller constraints

create_clock -name clk -period 50 [get_ports clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set macro_inputs [get_ports {CE WE A[*] DIN[*] TM_NOASSIST}]
set tester_inputs [get_ports {rst_n start mode}]
set tester_outputs [get_ports {done pass fail_count[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port delays from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Macro inputs: a setup of 1 ns before the next rising edge, and held until 0.3 ns after this one.
# That hold is shown for a CLK edge as fast as the benches' (a 0.1 ns ramp through 200 Ohm). A
# slower CLK edge needs a longer hold: 0.3 ns fails at the slow corner when CLK comes from a weak
# buffer.
set_output_delay {*}$outside -max 1.0 $macro_inputs
set_output_delay {*}$outside -min -0.3 $macro_inputs

# DOUT: valid at most 5 ns after the rising edge (the access-time limit), held until the next read.
# It never changes before the rising edge, and no earlier change is counted on.
set_input_delay {*}$outside -max 5.0 [get_ports {DOUT[*]}]
set_input_delay {*}$outside -min 0.0 [get_ports {DOUT[*]}]

# Tester pins
# The tester launches and strobes on the same clock. A fifth of the period is left to its own pin
# timing and cabling, and it holds nothing beyond the edge.
set_input_delay {*}$outside -max 10.0 $tester_inputs
set_input_delay {*}$outside -min 0.0 $tester_inputs
set_output_delay {*}$outside -max 10.0 $tester_outputs
set_output_delay {*}$outside -min 0.0 $tester_outputs
