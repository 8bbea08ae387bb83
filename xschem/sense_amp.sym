v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {* --------------------------------------------------
* sense_amp.sym    StrongARM sense amplifier symbol
* --------------------------------------------------} -130 -150 0 0 0.2 0.2 {layer=4}
L 4 -110 -70 110 -70 {}
L 4 -110 70 110 70 {}
L 4 -110 -70 -110 70 {}
L 4 110 -70 110 70 {}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 115 -85 0 0 0.2 0.2 {}
B 5 -132.5 -42.5 -127.5 -37.5 {name=INP dir=in}
L 4 -130 -40 -110 -40 {}
T {INP} -105 -44 0 0 0.2 0.2 {}
B 5 -132.5 -22.5 -127.5 -17.5 {name=INN dir=in}
L 4 -130 -20 -110 -20 {}
T {INN} -105 -24 0 0 0.2 0.2 {}
B 5 -132.5 17.5 -127.5 22.5 {name=SAE dir=in}
L 4 -130 20 -110 20 {}
T {SAE} -105 16 0 0 0.2 0.2 {}
B 5 127.5 -2.5 132.5 2.5 {name=DOUT dir=out}
L 4 110 0 130 0 {}
T {DOUT} 105 -4 0 1 0.2 0.2 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
L 4 0 -90 0 -70 {}
T {VDD} 4 -66 0 0 0.2 0.2 {}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
L 4 0 70 0 90 {}
T {VSS} 4 52 0 0 0.2 0.2 {}
