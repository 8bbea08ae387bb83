v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* dff.sym    symbol of the reset flip-flop
* ------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -70 70 -70 70 70 -70 70 -70 -70 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 65 -90 0 0 0.2 0.2 {}
L 4 -90 -40 -70 -40 {}
T {D} -65 -46 0 0 0.2 0.2 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=D dir=in}
L 4 -90 0 -70 0 {}
T {CLK} -65 -6 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=CLK dir=in}
L 4 -90 40 -70 40 {}
T {R} -65 34 0 0 0.2 0.2 {}
B 5 -92.5 37.5 -87.5 42.5 {name=R dir=in}
L 4 70 -40 90 -40 {}
T {Q} 65 -46 0 1 0.2 0.2 {}
B 5 87.5 -42.5 92.5 -37.5 {name=Q dir=out}
L 4 0 -90 0 -70 {}
T {VDD} 5 -68 0 0 0.2 0.2 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
L 4 0 70 0 90 {}
T {VSS} 5 54 0 0 0.2 0.2 {}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
