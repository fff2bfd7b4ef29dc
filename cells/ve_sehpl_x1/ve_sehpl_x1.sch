v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPD1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 0 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=d1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MND1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 200 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 170 0 1 {name=l7 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 230 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MPT1 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l9 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 280 0 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -30 0 1 {name=l11 sig_type=std_logic lab=d1}
C {lab_pin.sym} 280 30 0 1 {name=l12 sig_type=std_logic lab=b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MNT1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 200 0 0 {name=l13 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 280 200 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 170 0 1 {name=l15 sig_type=std_logic lab=b1}
C {lab_pin.sym} 280 230 0 1 {name=l16 sig_type=std_logic lab=d1}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPX1 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l17 sig_type=std_logic lab=b1}
C {lab_pin.sym} 540 0 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 30 0 1 {name=l20 sig_type=std_logic lab=c1}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MNX1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 200 0 0 {name=l21 sig_type=std_logic lab=b1}
C {lab_pin.sym} 540 200 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 170 0 1 {name=l23 sig_type=std_logic lab=c1}
C {lab_pin.sym} 540 230 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -200 0 0 {name=MPX3C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -200 0 0 {name=l1030 sig_type=std_logic lab=c2}
C {lab_pin.sym} 800 -200 0 1 {name=l1031 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -230 0 1 {name=l1032 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -170 0 1 {name=l1033 sig_type=std_logic lab=x3p}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPX3M l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l1034 sig_type=std_logic lab=mb}
C {lab_pin.sym} 800 0 0 1 {name=l1035 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -30 0 1 {name=l1036 sig_type=std_logic lab=x3p}
C {lab_pin.sym} 800 30 0 1 {name=l1037 sig_type=std_logic lab=f1}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MNX3M l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 200 0 0 {name=l1130 sig_type=std_logic lab=mb}
C {lab_pin.sym} 800 200 0 1 {name=l1131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 170 0 1 {name=l1132 sig_type=std_logic lab=f1}
C {lab_pin.sym} 800 230 0 1 {name=l1133 sig_type=std_logic lab=x3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=MNX3C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 400 0 0 {name=l1134 sig_type=std_logic lab=c2}
C {lab_pin.sym} 800 400 0 1 {name=l1135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 370 0 1 {name=l1136 sig_type=std_logic lab=x3n}
C {lab_pin.sym} 800 430 0 1 {name=l1137 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPT3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l33 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1060 0 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 -30 0 1 {name=l35 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1060 30 0 1 {name=l36 sig_type=std_logic lab=b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MNT3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 200 0 0 {name=l37 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1060 200 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 170 0 1 {name=l39 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1060 230 0 1 {name=l40 sig_type=std_logic lab=f1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPD2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l41 sig_type=std_logic lab=D}
C {lab_pin.sym} 1320 0 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -30 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 30 0 1 {name=l44 sig_type=std_logic lab=d2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MND2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=l45 sig_type=std_logic lab=D}
C {lab_pin.sym} 1320 200 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 170 0 1 {name=l47 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1320 230 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MPT2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=l49 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1580 0 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -30 0 1 {name=l51 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1580 30 0 1 {name=l52 sig_type=std_logic lab=b2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=MNT2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 200 0 0 {name=l53 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1580 200 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 170 0 1 {name=l55 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1580 230 0 1 {name=l56 sig_type=std_logic lab=d2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MP1 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 0 0 0 {name=l57 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1840 0 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 -30 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 30 0 1 {name=l60 sig_type=std_logic lab=sp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 200 0 0 {name=MN1 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 200 0 0 {name=l61 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1840 200 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 170 0 1 {name=l63 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1840 230 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MP2 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 0 0 0 {name=l65 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2100 0 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 -30 0 1 {name=l67 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2100 30 0 1 {name=l68 sig_type=std_logic lab=c2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 200 0 0 {name=MN2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 200 0 0 {name=l69 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2100 200 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 170 0 1 {name=l71 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2100 230 0 1 {name=l72 sig_type=std_logic lab=sn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 0 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 0 0 0 {name=l73 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2360 0 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2360 -30 0 1 {name=l75 sig_type=std_logic lab=sp}
C {lab_pin.sym} 2360 30 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 200 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 200 0 0 {name=l77 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2360 200 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 170 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2360 230 0 1 {name=l80 sig_type=std_logic lab=sn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -200 0 0 {name=MPX4C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -200 0 0 {name=l1040 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2620 -200 0 1 {name=l1041 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 -230 0 1 {name=l1042 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 -170 0 1 {name=l1043 sig_type=std_logic lab=x4p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MPX4M l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 0 0 0 {name=l1044 sig_type=std_logic lab=mb}
C {lab_pin.sym} 2620 0 0 1 {name=l1045 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 -30 0 1 {name=l1046 sig_type=std_logic lab=x4p}
C {lab_pin.sym} 2620 30 0 1 {name=l1047 sig_type=std_logic lab=f2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=MNX4M l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 200 0 0 {name=l1140 sig_type=std_logic lab=mb}
C {lab_pin.sym} 2620 200 0 1 {name=l1141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 170 0 1 {name=l1142 sig_type=std_logic lab=f2}
C {lab_pin.sym} 2620 230 0 1 {name=l1143 sig_type=std_logic lab=x4n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 400 0 0 {name=MNX4C l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 400 0 0 {name=l1144 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2620 400 0 1 {name=l1145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 370 0 1 {name=l1146 sig_type=std_logic lab=x4n}
C {lab_pin.sym} 2620 430 0 1 {name=l1147 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 0 0 0 {name=MPT4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2840 0 0 0 {name=l89 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2880 0 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2880 -30 0 1 {name=l91 sig_type=std_logic lab=f2}
C {lab_pin.sym} 2880 30 0 1 {name=l92 sig_type=std_logic lab=b2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 200 0 0 {name=MNT4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2840 200 0 0 {name=l93 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 2880 200 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 170 0 1 {name=l95 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2880 230 0 1 {name=l96 sig_type=std_logic lab=f2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 0 0 0 {name=MP4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 0 0 0 {name=l97 sig_type=std_logic lab=c1}
C {lab_pin.sym} 3140 0 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3140 -30 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3140 30 0 1 {name=l100 sig_type=std_logic lab=pm}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 200 0 0 {name=MN4 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 200 0 0 {name=l101 sig_type=std_logic lab=c1}
C {lab_pin.sym} 3140 200 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3140 170 0 1 {name=l103 sig_type=std_logic lab=nm}
C {lab_pin.sym} 3140 230 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 0 0 0 {name=MP5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3360 0 0 0 {name=l105 sig_type=std_logic lab=c2}
C {lab_pin.sym} 3400 0 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3400 -30 0 1 {name=l107 sig_type=std_logic lab=pm}
C {lab_pin.sym} 3400 30 0 1 {name=l108 sig_type=std_logic lab=m}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 200 0 0 {name=MN5 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3360 200 0 0 {name=l109 sig_type=std_logic lab=c2}
C {lab_pin.sym} 3400 200 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3400 170 0 1 {name=l111 sig_type=std_logic lab=m}
C {lab_pin.sym} 3400 230 0 1 {name=l112 sig_type=std_logic lab=nm}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 0 0 0 {name=MPK l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 0 0 0 {name=l113 sig_type=std_logic lab=m}
C {lab_pin.sym} 3660 0 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3660 -30 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3660 30 0 1 {name=l116 sig_type=std_logic lab=mb}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 200 0 0 {name=MNK l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 200 0 0 {name=l117 sig_type=std_logic lab=m}
C {lab_pin.sym} 3660 200 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3660 170 0 1 {name=l119 sig_type=std_logic lab=mb}
C {lab_pin.sym} 3660 230 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 0 0 0 {name=MPW l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3880 0 0 0 {name=l121 sig_type=std_logic lab=mb}
C {lab_pin.sym} 3920 0 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3920 -30 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3920 30 0 1 {name=l124 sig_type=std_logic lab=m}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 200 0 0 {name=MNW l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 200 0 0 {name=l125 sig_type=std_logic lab=mb}
C {lab_pin.sym} 3920 200 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3920 170 0 1 {name=l127 sig_type=std_logic lab=m}
C {lab_pin.sym} 3920 230 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 0 0 0 {name=MPO l=0.13u w=1.12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4140 0 0 0 {name=l129 sig_type=std_logic lab=mb}
C {lab_pin.sym} 4180 0 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4180 -30 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4180 30 0 1 {name=l132 sig_type=std_logic lab=Q_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 200 0 0 {name=MNO l=0.13u w=0.74u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4140 200 0 0 {name=l133 sig_type=std_logic lab=mb}
C {lab_pin.sym} 4180 200 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4180 170 0 1 {name=l135 sig_type=std_logic lab=Q_N}
C {lab_pin.sym} 4180 230 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {ipin.sym} -300 -100 0 0 {name=p137 lab=D}
C {ipin.sym} -300 -60 0 0 {name=p138 lab=CLK}
C {ipin.sym} -300 -20 0 0 {name=p139 lab=CLKB}
C {opin.sym} 5820 20 0 0 {name=p140 lab=Q_N}
C {iopin.sym} 5820 60 0 0 {name=p141 lab=VDD}
C {iopin.sym} 5820 100 0 0 {name=p142 lab=VSS}
T {Reconstruction of Section 3 of Low-Power Soft Error Hardened Latch. Each write path has its own input inverter.
Normal path TG1, b1, X1, c1, closed in hold by X3 and TG3. Filtered path TG2, b2, Schmitt X2 (MP1, MP2, MN1, MN2, hysteresis MP3 and MN3), c2, closed by X4 and TG4.
X3 is a guard gate, an inverting C-element of c2 and mb, and X4 one of c1 and mb, so each loop is restored from the other loop and the cell's state.
C-element MP4, MP5, MN4, MN5 on c1 and c2 drives m, the weak keeper MPW and MNW (0.5 um long) holds m through mb, and the output inverter gives Q_N.
All devices are 0.13 um long except the keeper feedback. Sizes were chosen from ngspice runs of this schematic at tt and ss.} -300 300 0 0 0.3 0.3 {}
T {input 1} 0 -80 0 0 0.3 0.3 {}
T {TG1} 260 -80 0 0 0.3 0.3 {}
T {X1} 520 -80 0 0 0.3 0.3 {}
T {X3 guard} 740 -300 0 0 0.3 0.3 {}
T {TG3} 1040 -80 0 0 0.3 0.3 {}
T {input 2} 1300 -80 0 0 0.3 0.3 {}
T {TG2} 1560 -80 0 0 0.3 0.3 {}
T {X2 Schmitt} 1820 -80 0 0 0.3 0.3 {}
T {MP3 MN3} 2340 -80 0 0 0.3 0.3 {}
T {X4 guard} 2560 -300 0 0 0.3 0.3 {}
T {TG4} 2860 -80 0 0 0.3 0.3 {}
T {C-element} 3120 -80 0 0 0.3 0.3 {}
T {keeper on m} 3640 -80 0 0 0.3 0.3 {}
T {output} 4160 -80 0 0 0.3 0.3 {}
