name = "ve_stuck_x1"
kind = "latch"
nearest_kit_cell = "sg13g2_dlhq_1"
function = "Q follows D while CLK is high and CLKB low, and holds while CLK is low"

[pins]
D = "input"
CLK = "input"
CLKB = "input"
Q = "output"
VDD = "inout"
VSS = "inout"

[storage]
nodes = ["b", "c"]
redundant_pairs = []
inverted = ["c"]

[timing]
kind = "latch"
data = "D"
enable = "CLK"
complement = "CLKB"
output = "Q"
output_inverted = false
data_slews_ns = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
pulse_slews_ns = [0.0186, 0.174, 0.3294]
loads_pf = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
constraint_slews_ns = [0.0186, 0.51636, 1.263, 2.5074]
pulse_max_transition_ns = 0.3
sweep_ps = [-50, 300]
