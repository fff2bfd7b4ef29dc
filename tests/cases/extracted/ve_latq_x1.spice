* ve_latq_x1 from its schematic, each device an instance of the kit's subcircuit model
.subckt ve_latq_x1 D CLK CLKB Q VDD VSS
*.PININFO D:I CLK:I CLKB:I Q:O VDD:B VSS:B
XMMP1 b CLKB D VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMMN1 b CLK D VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMMP2 c b VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMMN2 c b VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMMP3 fb c VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMMN3 fb c VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMMP4 b CLK fb VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMMN4 b CLKB fb VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMMP5 Q c VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMMN5 Q c VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
