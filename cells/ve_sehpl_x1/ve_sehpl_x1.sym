v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -70 70 -70 {}
L 4 -70 70 70 70 {}
L 4 -70 -70 -70 70 {}
L 4 70 -70 70 70 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -10 -70 -10 {}
L 4 -90 20 -70 20 {}
L 4 70 -40 90 -40 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=D dir=in}
B 5 -92.5 -12.5 -87.5 -7.5 {name=CLK dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=CLKB dir=in}
B 5 87.5 -42.5 92.5 -37.5 {name=Q_N dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 75 -82 0 0 0.2 0.2 {}
T {D} -65 -46 0 0 0.2 0.2 {}
T {CLK} -65 -16 0 0 0.2 0.2 {}
T {CLKB} -65 14 0 0 0.2 0.2 {}
T {Q_N} 65 -46 0 1 0.2 0.2 {}
T {VDD} 5 -86 0 0 0.15 0.15 {}
T {VSS} 5 74 0 0 0.15 0.15 {}
