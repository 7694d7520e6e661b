current_design renda_digital

# CLOCK
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICAL
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# INPUTS
# DOUT moves after the rising edge and settles within 12 ns. It is taken on the falling edge.
set_input_delay -max 12.0 -clock clk [get_ports dout]
set_input_delay -min 0.0 -clock clk [get_ports dout]

# The microcontroller's reset register gets a fifth of the period.
set_input_delay -max 10.0 -clock clk [get_ports rst_n]
set_input_delay -min 0.0 -clock clk [get_ports rst_n]

# RST_N is released through a two-stage synchronizer, so its removal check is dropped and only
# recovery keeps a bound.
set_false_path -hold -from [get_ports rst_n]

# OUTPUTS
# The microcontroller takes every output on the next rising edge and gets a fifth of the period.
set_output_delay -max 10.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
