set clk_period 20.0
create_clock -name CK -period $clk_period [get_ports CK]
set_clock_uncertainty 0.1 [get_clocks CK]

# pulse clock
# The generator's Liberty gives CK to CLK arcs for the opening (combinational_rise) and the closing
# (combinational_fall) edge, and the width is their difference. OpenSTA adds the arc of each edge to
# that edge of a generated clock, so the falling edge is shifted by 1 ps and not by the width,
# which would count the width twice.
create_generated_clock -name pulse_clk -source [get_ports CK] -edges {1 1 2} -edge_shift {0 0.001 0} [get_pins pulse/CLK]
set_clock_uncertainty 0.1 [get_clocks pulse_clk]

# All stages are open during the same pulse and each takes its neighbour's value at the next pulse.
set_multicycle_path -setup 2 -from [get_cells stage*] -to [get_cells stage*]
set_multicycle_path -setup 2 -from [get_clocks CK] -to [get_pins stage01/D]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CK RST_N}]
set_input_delay 2.0 -clock CK [get_ports RST_N]
set_load 0.01 [all_outputs]
set_output_delay 2.0 -clock CK [all_outputs]
