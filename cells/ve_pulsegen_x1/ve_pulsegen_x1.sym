v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 -70 50 70 50 {}
L 4 -70 -50 -70 50 {}
L 4 70 -50 70 50 {}
L 4 -90 -20 -70 -20 {}
L 4 70 -20 90 -20 {}
L 4 70 10 90 10 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=CK dir=in}
B 5 87.5 -22.5 92.5 -17.5 {name=CLK dir=out}
B 5 87.5 7.5 92.5 12.5 {name=CLKB dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 75 -62 0 0 0.2 0.2 {}
T {CK} -65 -26 0 0 0.2 0.2 {}
T {CLK} 65 -26 0 1 0.2 0.2 {}
T {CLKB} 65 4 0 1 0.2 0.2 {}
T {VDD} 5 -66 0 0 0.15 0.15 {}
T {VSS} 5 54 0 0 0.15 0.15 {}
