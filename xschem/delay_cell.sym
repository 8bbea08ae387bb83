v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* delay_cell.sym    symbol of the long-channel delay inverter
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
P 4 5 -70 -50 70 -50 70 50 -70 50 -70 -50 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 65 -70 0 0 0.2 0.2 {}
L 4 -90 0 -70 0 {}
T {A} -65 -6 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=A dir=in}
L 4 70 0 90 0 {}
T {Y} 65 -6 0 1 0.2 0.2 {}
B 5 87.5 -2.5 92.5 2.5 {name=Y dir=out}
L 4 0 -70 0 -50 {}
T {VDD} 5 -48 0 0 0.2 0.2 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
L 4 0 70 0 50 {}
T {VSS} 5 34 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
