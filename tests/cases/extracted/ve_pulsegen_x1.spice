* ve_pulsegen_x1 from its schematic, each device an instance of the kit's subcircuit model
.subckt ve_pulsegen_x1 CK CLK CLKB VDD VSS
*.PININFO CK:I CLK:O CLKB:O VDD:B VSS:B
XMMPA ckb CK VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMMNA ckb CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMMPD1 n1 CK VDD VDD sg13_lv_pmos w=0.6u l=0.55u ng=1 m=1
XMMND1 n1 CK VSS VSS sg13_lv_nmos w=0.3u l=0.55u ng=1 m=1
XMMPD2 n2 n1 VDD VDD sg13_lv_pmos w=0.6u l=0.55u ng=1 m=1
XMMND2 n2 n1 VSS VSS sg13_lv_nmos w=0.3u l=0.55u ng=1 m=1
XMMPD3 ckdb n2 VDD VDD sg13_lv_pmos w=0.6u l=0.55u ng=1 m=1
XMMND3 ckdb n2 VSS VSS sg13_lv_nmos w=0.3u l=0.55u ng=1 m=1
XMMPD4 ckd ckdb VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMMND4 ckd ckdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMMPX1 px CK VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMMNX1 xn CK sx1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMMPX2 px ckdb VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMMNX2 sx1 ckdb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMMPX3 xn ckb px VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMMNX3 xn ckb sx2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMMPX4 xn ckd px VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMMNX4 sx2 ckd VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMMPR x xn VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2 m=1
XMMNR x xn VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2 m=1
XMMPS xb x VDD VDD sg13_lv_pmos w=2.08u l=0.13u ng=2 m=1
XMMNS xb x VSS VSS sg13_lv_nmos w=1.3u l=0.13u ng=2 m=1
XMMPT xt VSS x VDD sg13_lv_pmos w=2.34u l=0.13u ng=2 m=1
XMMNT xt VDD x VSS sg13_lv_nmos w=1.04u l=0.13u ng=2 m=1
XMMPO1 CLK xb VDD VDD sg13_lv_pmos w=9.6u l=0.13u ng=8 m=1
XMMNO1 CLK xb VSS VSS sg13_lv_nmos w=5.44u l=0.13u ng=8 m=1
XMMPO2 CLKB xt VDD VDD sg13_lv_pmos w=9.6u l=0.13u ng=8 m=1
XMMNO2 CLKB xt VSS VSS sg13_lv_nmos w=5.44u l=0.13u ng=8 m=1
.ends
