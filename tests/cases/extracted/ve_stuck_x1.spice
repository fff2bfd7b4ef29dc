* a latch whose output is tied high, for the characteriser's own tests
.subckt ve_stuck_x1 D CLK CLKB Q VDD VSS
X0 Q VSS VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 Q VSS VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Rb b VSS 1k
Rc c VDD 1k
Rd D VSS 1meg
Rclk CLK VSS 1meg
Rclkb CLKB VSS 1meg
.ends ve_stuck_x1
