# CLOCK
set period 400.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# rst_n and start come from the chip's own 1.8 V logic on the same clock and are
# synchronised inside, so a fifth of the period is ample.
set logic_inputs [get_ports {rst_n start}]
set_input_delay -clock clk -max [expr {0.2 * $period}] $logic_inputs
set_input_delay -clock clk -min 0.0 $logic_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $logic_inputs

# The comparator evaluates in the low half of the clock, so cmp moves only after the
# falling edge and settles at most 180 ns later (resolution and level shifter).
set_input_delay -clock clk -clock_fall -max 180.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports cmp]

# OUTPUTS
# Switch lines drive kit buffers and the code goes to the row's reader.
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]
