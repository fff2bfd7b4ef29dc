set_layer_rc -layer Metal2 -resistance 2.5E-03 -capacitance 1.7E-04
set_wire_rc -clock -resistance 9.0E-03 -capacitance 9.0E-04
set_wire_rc -signal -resistance 2.0E-0x3 -capacitance 1.5E-04
