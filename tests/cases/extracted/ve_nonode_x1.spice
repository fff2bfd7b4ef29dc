* the schematic of ve_latq_x1 as a flat netlist, for the characteriser's own tests
.subckt ve_nonode_x1 D CLK CLKB Q VDD VSS
XMP1 b CLKB D VDD sg13_lv_pmos w=0.64u l=0.13u
XMN1 b CLK D VSS sg13_lv_nmos w=0.42u l=0.13u
XMP2 c b VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XMN2 c b VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP3 fb c VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XMN3 fb c VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XMP4 b CLK fb VDD sg13_lv_pmos w=0.64u l=0.13u
XMN4 b CLKB fb VSS sg13_lv_nmos w=0.42u l=0.13u
XMP5 Q c VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN5 Q c VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends ve_nonode_x1
