v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 0 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=ckb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 sig_type=std_logic lab=CK}
C {lab_pin.sym} 20 200 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 170 0 1 {name=l7 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 230 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MPD1 l=0.55u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l9 sig_type=std_logic lab=CK}
C {lab_pin.sym} 280 0 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 30 0 1 {name=l12 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MND1 l=0.55u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 200 0 0 {name=l13 sig_type=std_logic lab=CK}
C {lab_pin.sym} 280 200 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 170 0 1 {name=l15 sig_type=std_logic lab=n1}
C {lab_pin.sym} 280 230 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MPD2 l=0.55u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} 540 0 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 30 0 1 {name=l20 sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MND2 l=0.55u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 200 0 0 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 540 200 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 170 0 1 {name=l23 sig_type=std_logic lab=n2}
C {lab_pin.sym} 540 230 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPD3 l=0.55u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l25 sig_type=std_logic lab=n2}
C {lab_pin.sym} 800 0 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -30 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 30 0 1 {name=l28 sig_type=std_logic lab=ckdb}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 0 {name=MND3 l=0.55u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 200 0 0 {name=l29 sig_type=std_logic lab=n2}
C {lab_pin.sym} 800 200 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 170 0 1 {name=l31 sig_type=std_logic lab=ckdb}
C {lab_pin.sym} 800 230 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPD4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l33 sig_type=std_logic lab=ckdb}
C {lab_pin.sym} 1060 0 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 -30 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 30 0 1 {name=l36 sig_type=std_logic lab=ckd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MND4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 200 0 0 {name=l37 sig_type=std_logic lab=ckdb}
C {lab_pin.sym} 1060 200 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 170 0 1 {name=l39 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 1060 230 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPX1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l41 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1320 0 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -30 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 30 0 1 {name=l44 sig_type=std_logic lab=px}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MNX1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=l45 sig_type=std_logic lab=CK}
C {lab_pin.sym} 1320 200 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 170 0 1 {name=l47 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1320 230 0 1 {name=l48 sig_type=std_logic lab=sx1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MPX2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 0 0 0 {name=l49 sig_type=std_logic lab=ckdb}
C {lab_pin.sym} 1580 0 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -30 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 30 0 1 {name=l52 sig_type=std_logic lab=px}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 200 0 0 {name=MNX2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 200 0 0 {name=l53 sig_type=std_logic lab=ckdb}
C {lab_pin.sym} 1580 200 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 170 0 1 {name=l55 sig_type=std_logic lab=sx1}
C {lab_pin.sym} 1580 230 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MPX3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 0 0 0 {name=l57 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1840 0 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 -30 0 1 {name=l59 sig_type=std_logic lab=px}
C {lab_pin.sym} 1840 30 0 1 {name=l60 sig_type=std_logic lab=xn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 200 0 0 {name=MNX3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 200 0 0 {name=l61 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1840 200 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 170 0 1 {name=l63 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1840 230 0 1 {name=l64 sig_type=std_logic lab=sx2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MPX4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 0 0 0 {name=l65 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 2100 0 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 -30 0 1 {name=l67 sig_type=std_logic lab=px}
C {lab_pin.sym} 2100 30 0 1 {name=l68 sig_type=std_logic lab=xn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 200 0 0 {name=MNX4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 200 0 0 {name=l69 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 2100 200 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2100 170 0 1 {name=l71 sig_type=std_logic lab=sx2}
C {lab_pin.sym} 2100 230 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 0 0 0 {name=MPR l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 0 0 0 {name=l73 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2360 0 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2360 -30 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2360 30 0 1 {name=l76 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 200 0 0 {name=MNR l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 200 0 0 {name=l77 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2360 200 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2360 170 0 1 {name=l79 sig_type=std_logic lab=x}
C {lab_pin.sym} 2360 230 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MPS l=0.13u w=2.08u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 0 0 0 {name=l81 sig_type=std_logic lab=x}
C {lab_pin.sym} 2620 0 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 -30 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 30 0 1 {name=l84 sig_type=std_logic lab=xb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=MNS l=0.13u w=1.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 200 0 0 {name=l85 sig_type=std_logic lab=x}
C {lab_pin.sym} 2620 200 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 170 0 1 {name=l87 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2620 230 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 0 0 0 {name=MPT l=0.13u w=2.34u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2840 0 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 0 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2880 -30 0 1 {name=l91 sig_type=std_logic lab=x}
C {lab_pin.sym} 2880 30 0 1 {name=l92 sig_type=std_logic lab=xt}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 200 0 0 {name=MNT l=0.13u w=1.04u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2840 200 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2880 200 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 170 0 1 {name=l95 sig_type=std_logic lab=xt}
C {lab_pin.sym} 2880 230 0 1 {name=l96 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 0 0 0 {name=MPO1 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 0 0 0 {name=l97 sig_type=std_logic lab=xb}
C {lab_pin.sym} 3140 0 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3140 -30 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3140 30 0 1 {name=l100 sig_type=std_logic lab=CLK}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 200 0 0 {name=MNO1 l=0.13u w=5.44u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 200 0 0 {name=l101 sig_type=std_logic lab=xb}
C {lab_pin.sym} 3140 200 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3140 170 0 1 {name=l103 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 3140 230 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 0 0 0 {name=MPO2 l=0.13u w=9.6u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3360 0 0 0 {name=l105 sig_type=std_logic lab=xt}
C {lab_pin.sym} 3400 0 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3400 -30 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3400 30 0 1 {name=l108 sig_type=std_logic lab=CLKB}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 200 0 0 {name=MNO2 l=0.13u w=5.44u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3360 200 0 0 {name=l109 sig_type=std_logic lab=xt}
C {lab_pin.sym} 3400 200 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3400 170 0 1 {name=l111 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 3400 230 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {ipin.sym} -300 -100 0 0 {name=p113 lab=CK}
C {opin.sym} 5040 -60 0 0 {name=p114 lab=CLK}
C {opin.sym} 5040 -20 0 0 {name=p115 lab=CLKB}
C {iopin.sym} 5040 20 0 0 {name=p116 lab=VDD}
C {iopin.sym} 5040 60 0 0 {name=p117 lab=VSS}
T {CK and its copy ckd, delayed by three 0.55 um long inverters and one more, meet in an AOI22 that gives xn = XNOR(CK, ckd), low for the delay after each CK edge.
The predriver gives x. CLK is driven from x through the inverter MPS, MNS and the output stage MPO1, MNO1.
CLKB through the always-on transmission gate MPT, MNT and the output stage MPO2, MNO2, so both outputs see one gate delay between x and the output stage.
The output stages are sized for sixteen ve_sehpl_x1 pulse pins behind the block's wire. Sizes were chosen from ngspice runs at tt and ss into that load, first of this schematic and then of the extracted cell.} -300 300 0 0 0.3 0.3 {}
T {CK inverter} 0 -80 0 0 0.3 0.3 {}
T {delay} 260 -80 0 0 0.3 0.3 {}
T {ckd} 1040 -80 0 0 0.3 0.3 {}
T {XNOR of CK and ckd} 1300 -80 0 0 0.3 0.3 {}
T {predriver} 2340 -80 0 0 0.3 0.3 {}
T {CLK split} 2600 -80 0 0 0.3 0.3 {}
T {CLKB split} 2860 -80 0 0 0.3 0.3 {}
T {CLK driver} 3120 -80 0 0 0.3 0.3 {}
T {CLKB driver} 3380 -80 0 0 0.3 0.3 {}
