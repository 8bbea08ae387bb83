v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* column_mux.sym    symbol of the column mux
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
P 4 5 -70 -90 70 -90 70 90 -70 90 -70 -90 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 65 -110 0 0 0.2 0.2 {}
L 4 70 -60 90 -60 {}
T {BL} 65 -66 0 1 0.2 0.2 {}
B 5 87.5 -62.5 92.5 -57.5 {name=BL dir=inout}
L 4 70 -20 90 -20 {}
T {BLB} 65 -26 0 1 0.2 0.2 {}
B 5 87.5 -22.5 92.5 -17.5 {name=BLB dir=inout}
L 4 70 20 90 20 {}
T {DL} 65 14 0 1 0.2 0.2 {}
B 5 87.5 17.5 92.5 22.5 {name=DL dir=inout}
L 4 70 60 90 60 {}
T {DLB} 65 54 0 1 0.2 0.2 {}
B 5 87.5 57.5 92.5 62.5 {name=DLB dir=inout}
L 4 -90 -60 -70 -60 {}
T {SEL} -65 -66 0 0 0.2 0.2 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=SEL dir=in}
L 4 -90 -20 -70 -20 {}
T {SELB} -65 -26 0 0 0.2 0.2 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=SELB dir=in}
L 4 0 -110 0 -90 {}
T {VDD} 5 -88 0 0 0.2 0.2 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
L 4 0 90 0 110 {}
T {VSS} 5 74 0 0 0.2 0.2 {}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
