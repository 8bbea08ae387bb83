v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* trim_delay.sym    symbol of the trimmed SAE delay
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
L 4 -90 -60 -70 -60 {}
T {IN} -65 -66 0 0 0.2 0.2 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=IN dir=in}
L 4 70 -60 90 -60 {}
T {OUT} 65 -66 0 1 0.2 0.2 {}
B 5 87.5 -62.5 92.5 -57.5 {name=OUT dir=out}
L 4 -90 -20 -70 -20 {}
T {T0} -65 -26 0 0 0.2 0.2 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=T0 dir=in}
L 4 -90 20 -70 20 {}
T {T1} -65 14 0 0 0.2 0.2 {}
B 5 -92.5 17.5 -87.5 22.5 {name=T1 dir=in}
L 4 -90 60 -70 60 {}
T {T2} -65 54 0 0 0.2 0.2 {}
B 5 -92.5 57.5 -87.5 62.5 {name=T2 dir=in}
L 4 0 -110 0 -90 {}
T {VDD} 5 -88 0 0 0.2 0.2 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
L 4 0 90 0 110 {}
T {VSS} 5 74 0 0 0.2 0.2 {}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
