current_design ctrl

# 120 MHz, 50%; the controller moves on the falling edge, half a period from pend
create_clock -name clk -period 8.333 [get_ports clk]
# propagated once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% on cells and nets, both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# the chip's digital launches these on clk's rise, 0.2 to 2 ns after it;
# the falling-edge registers take them half a period later
set_input_delay -clock clk -max 2.0 [get_ports {load data[*] rst_n}]
set_input_delay -clock clk -min 0.2 [get_ports {load data[*] rst_n}]

# pol_drv's register takes pol at pend, 0.7 to 2.3 ns after clk's rise:
# settled by 0.6 ns after the rise (max -0.6), unmoved until 2.5 ns after it (min -2.5)
set_output_delay -clock clk -max -0.6 [get_ports pol]
set_output_delay -clock clk -min -2.5 [get_ports pol]

# pulse_gen's fire latch is open while its buffered clock is low; that clock passes six inverters,
# so the latch closes some 0.15 to 0.4 ns after clk's rise over corners (gate rises 0.25 ns after
# clk at tt, two stages later): settled 0.2 ns before the rise (max 0.2), held 0.5 ns past it (min -0.5)
set_output_delay -clock clk -max 0.2 [get_ports fire]
set_output_delay -clock clk -min -0.5 [get_ports fire]

# ready returns to the digital's rising-edge registers: 2 ns for its wire and setup,
# held 0.2 ns past the rise
set_output_delay -clock clk -max 2.0 [get_ports ready]
set_output_delay -clock clk -min -0.2 [get_ports ready]
