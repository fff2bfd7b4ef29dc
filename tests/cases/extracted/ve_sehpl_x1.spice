* ve_sehpl_x1 from its schematic, each device an instance of the kit's subcircuit model
.subckt ve_sehpl_x1 D CLK CLKB Q_N VDD VSS
*.PININFO D:I CLK:I CLKB:I Q_N:O VDD:B VSS:B
XMMPD1 d1 D VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMMND1 d1 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMMPT1 b1 CLKB d1 VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMMNT1 b1 CLK d1 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMMPX1 c1 b1 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMMNX1 c1 b1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMMPX3C x3p c2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMMPX3M f1 mb x3p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMMNX3M f1 mb x3n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMMNX3C x3n c2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMMPT3 b1 CLK f1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMMNT3 b1 CLKB f1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMMPD2 d2 D VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMMND2 d2 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMMPT2 b2 CLKB d2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMMNT2 b2 CLK d2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMMP1 sp b2 VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMMN1 sn b2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMMP2 c2 b2 sp VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMMN2 c2 b2 sn VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMMP3 VSS c2 sp VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMMN3 VDD c2 sn VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMMPX4C x4p c1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMMPX4M f2 mb x4p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMMNX4M f2 mb x4n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMMNX4C x4n c1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMMPT4 b2 CLK f2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMMNT4 b2 CLKB f2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMMP4 pm c1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMMN4 nm c1 VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMMP5 m c2 pm VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMMN5 m c2 nm VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XMMPK mb m VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
XMMNK mb m VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMMPW m mb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XMMNW m mb VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 m=1
XMMPO Q_N mb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=2 m=1
XMMNO Q_N mb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=2 m=1
.ends
