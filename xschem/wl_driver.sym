v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------
* wl_driver.sym    symbol of the wordline driver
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
L 4 -90 -20 -70 -20 {}
T {WLB} -65 -26 0 0 0.2 0.2 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=WLB dir=in}
L 4 -90 20 -70 20 {}
T {CLS} -65 14 0 0 0.2 0.2 {}
B 5 -92.5 17.5 -87.5 22.5 {name=CLS dir=in}
L 4 70 -20 90 -20 {}
T {SUP} 65 -26 0 1 0.2 0.2 {}
B 5 87.5 -22.5 92.5 -17.5 {name=SUP dir=inout}
L 4 70 20 90 20 {}
T {WL} 65 14 0 1 0.2 0.2 {}
B 5 87.5 17.5 92.5 22.5 {name=WL dir=out}
L 4 0 -90 0 -70 {}
T {VDD} 5 -68 0 0 0.2 0.2 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
L 4 0 90 0 70 {}
T {VSS} 5 54 0 0 0.2 0.2 {}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
