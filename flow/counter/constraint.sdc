# yelmon test counter constraints

current_design yelmon_counter

# Set the 20 MHz converter clock
# The flow's synthesis reads the period from the variable clk_period, so keep that name.
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Time the bitstream from the falling edge, after which the loop changes it
# The latch decides slowly with slow transistors when cold, so BIT gets a fifth of the period
# after that edge, as the tester's inputs do.
set_input_delay -clock clk -clock_fall -max [expr {0.2 * $clk_period}] [get_ports bitstream]
set_input_delay -clock clk -clock_fall -min 0.2 [get_ports bitstream]

# Give the tester's inputs a fifth of the period
set tester_inputs [get_ports {rst_n start lim_lo[*] lim_hi[*]}]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $tester_inputs
set_input_delay -clock clk -min 0.0 $tester_inputs

# Leave the outputs a fifth of the period
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate every cell and net by 5% early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
