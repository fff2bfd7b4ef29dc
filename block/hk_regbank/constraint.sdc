set clk_period 20.0
create_clock -name CK -period $clk_period [get_ports CK]
set_clock_uncertainty 0.1 [get_clocks CK]

# pulse clocks
# The generator's Liberty gives each CK edge its own CK to CLK arcs, positive_unate for the CLK edge that follows
# a CK edge of the same sense and negative_unate for the other. Each CK edge has a generated clock of its own,
# whose edges take the opening and closing arcs of that CK edge. OpenSTA adds the arc of each edge to that edge
# of a generated clock, so the falling edge is shifted by 1 ps and not by the width, which would count the width twice.
create_generated_clock -name pulse_rise -source [get_ports CK] -edges {1 1 3} -edge_shift {0 0.001 0} [get_pins pulse/CLK]
create_generated_clock -name pulse_fall -source [get_ports CK] -edges {2 2 4} -edge_shift {0 0.001 0} -add -master_clock CK [get_pins pulse/CLK]
set_clock_uncertainty 0.1 [get_clocks {pulse_rise pulse_fall}]

# All stages are open during the same pulse and each takes its neighbour's value at the next pulse, which belongs
# to the other pulse clock. Within one pulse clock, and from CK into the pulse of the same CK edge, only the hold
# check at the closing edge of the launching pulse is real, so the setup check moves on by a whole period.
set_multicycle_path -setup 2 -from [get_clocks pulse_rise] -to [get_clocks pulse_rise]
set_multicycle_path -setup 2 -from [get_clocks pulse_fall] -to [get_clocks pulse_fall]
set_multicycle_path -setup 2 -from [get_clocks CK] -to [get_clocks pulse_rise]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CK RST_N}]
set_input_delay 2.0 -clock CK [get_ports RST_N]
set_load 0.01 [all_outputs]
set_output_delay 2.0 -clock CK [all_outputs]
