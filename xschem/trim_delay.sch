v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------
* trim_delay.sch    inverter pair with binary switched gate-cap load
* ------------------------------------------------------------------} -260 -420 0 0 0.4 0.4 {font=monospace}
C {devices/ipin.sym} -160 -260 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -160 -230 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -160 -200 0 0 {name=p3 lab=T0}
C {devices/ipin.sym} -160 -170 0 0 {name=p4 lab=T1}
C {devices/ipin.sym} -160 -140 0 0 {name=p5 lab=T2}
C {devices/iopin.sym} -160 -110 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -160 -80 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MI1P
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 180 -200 160 -200 {lab=IN}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l1 lab=IN}
N 220 -230 220 -260 {lab=VDD}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l2 lab=VDD}
N 220 -200 320 -200 {lab=VDD}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l3 lab=VDD}
N 220 -170 220 -140 {lab=N1}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l4 lab=N1}
T {1.68/0.15: first stage, fast code-0 edge into the switch junctions} 140 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -200 0 0 {name=MI2P
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 600 -200 580 -200 {lab=N1}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l5 lab=N1}
N 640 -230 640 -260 {lab=VDD}
C {devices/lab_pin.sym} 640 -260 0 1 {name=l6 lab=VDD}
N 640 -200 740 -200 {lab=VDD}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l7 lab=VDD}
N 640 -170 640 -140 {lab=N2}
C {devices/lab_pin.sym} 640 -140 0 1 {name=l8 lab=N2}
T {0.84/0.15: small first buffer, light load on the slow N1 ramp} 560 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -200 0 0 {name=MB0P
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1020 -200 1000 -200 {lab=T0}
C {devices/lab_pin.sym} 1000 -200 0 0 {name=l9 lab=T0}
N 1060 -230 1060 -260 {lab=VDD}
C {devices/lab_pin.sym} 1060 -260 0 1 {name=l10 lab=VDD}
N 1060 -200 1160 -200 {lab=VDD}
C {devices/lab_pin.sym} 1160 -200 0 1 {name=l11 lab=VDD}
N 1060 -170 1060 -140 {lab=TB0}
C {devices/lab_pin.sym} 1060 -140 0 1 {name=l12 lab=TB0}
T {0.42/0.15: static code inverter, minimum size} 980 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -200 0 0 {name=MB1P
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1440 -200 1420 -200 {lab=T1}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l13 lab=T1}
N 1480 -230 1480 -260 {lab=VDD}
C {devices/lab_pin.sym} 1480 -260 0 1 {name=l14 lab=VDD}
N 1480 -200 1580 -200 {lab=VDD}
C {devices/lab_pin.sym} 1580 -200 0 1 {name=l15 lab=VDD}
N 1480 -170 1480 -140 {lab=TB1}
C {devices/lab_pin.sym} 1480 -140 0 1 {name=l16 lab=TB1}
T {0.42/0.15: static code inverter, minimum size} 1400 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -200 0 0 {name=MB2P
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1860 -200 1840 -200 {lab=T2}
C {devices/lab_pin.sym} 1840 -200 0 0 {name=l17 lab=T2}
N 1900 -230 1900 -260 {lab=VDD}
C {devices/lab_pin.sym} 1900 -260 0 1 {name=l18 lab=VDD}
N 1900 -200 2000 -200 {lab=VDD}
C {devices/lab_pin.sym} 2000 -200 0 1 {name=l19 lab=VDD}
N 1900 -170 1900 -140 {lab=TB2}
C {devices/lab_pin.sym} 1900 -140 0 1 {name=l20 lab=TB2}
T {0.42/0.15: static code inverter, minimum size} 1820 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=MI1N
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 180 40 160 40 {lab=IN}
C {devices/lab_pin.sym} 160 40 0 0 {name=l21 lab=IN}
N 220 10 220 -20 {lab=N1}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l22 lab=N1}
N 220 40 320 40 {lab=VSS}
C {devices/lab_pin.sym} 320 40 0 1 {name=l23 lab=VSS}
N 220 70 220 100 {lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l24 lab=VSS}
T {0.84/0.15: first stage pull-down, sets the step with the unit cap} 140 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 40 0 0 {name=MI2N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 600 40 580 40 {lab=N1}
C {devices/lab_pin.sym} 580 40 0 0 {name=l25 lab=N1}
N 640 10 640 -20 {lab=N2}
C {devices/lab_pin.sym} 640 -20 0 1 {name=l26 lab=N2}
N 640 40 740 40 {lab=VSS}
C {devices/lab_pin.sym} 740 40 0 1 {name=l27 lab=VSS}
N 640 70 640 100 {lab=VSS}
C {devices/lab_pin.sym} 640 100 0 1 {name=l28 lab=VSS}
T {0.42/0.15: small first buffer} 560 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 40 0 0 {name=MB0N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1020 40 1000 40 {lab=T0}
C {devices/lab_pin.sym} 1000 40 0 0 {name=l29 lab=T0}
N 1060 10 1060 -20 {lab=TB0}
C {devices/lab_pin.sym} 1060 -20 0 1 {name=l30 lab=TB0}
N 1060 40 1160 40 {lab=VSS}
C {devices/lab_pin.sym} 1160 40 0 1 {name=l31 lab=VSS}
N 1060 70 1060 100 {lab=VSS}
C {devices/lab_pin.sym} 1060 100 0 1 {name=l32 lab=VSS}
T {0.42/0.15: static code inverter, minimum size} 980 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 40 0 0 {name=MB1N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1440 40 1420 40 {lab=T1}
C {devices/lab_pin.sym} 1420 40 0 0 {name=l33 lab=T1}
N 1480 10 1480 -20 {lab=TB1}
C {devices/lab_pin.sym} 1480 -20 0 1 {name=l34 lab=TB1}
N 1480 40 1580 40 {lab=VSS}
C {devices/lab_pin.sym} 1580 40 0 1 {name=l35 lab=VSS}
N 1480 70 1480 100 {lab=VSS}
C {devices/lab_pin.sym} 1480 100 0 1 {name=l36 lab=VSS}
T {0.42/0.15: static code inverter, minimum size} 1400 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 40 0 0 {name=MB2N
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1860 40 1840 40 {lab=T2}
C {devices/lab_pin.sym} 1840 40 0 0 {name=l37 lab=T2}
N 1900 10 1900 -20 {lab=TB2}
C {devices/lab_pin.sym} 1900 -20 0 1 {name=l38 lab=TB2}
N 1900 40 2000 40 {lab=VSS}
C {devices/lab_pin.sym} 2000 40 0 1 {name=l39 lab=VSS}
N 1900 70 1900 100 {lab=VSS}
C {devices/lab_pin.sym} 1900 100 0 1 {name=l40 lab=VSS}
T {0.42/0.15: static code inverter, minimum size} 1820 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 280 0 0 {name=MS0_0
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 180 280 160 280 {lab=TB0}
C {devices/lab_pin.sym} 160 280 0 0 {name=l41 lab=TB0}
N 220 250 220 220 {lab=C0_0}
C {devices/lab_pin.sym} 220 220 0 1 {name=l42 lab=C0_0}
N 220 280 320 280 {lab=VDD}
C {devices/lab_pin.sym} 320 280 0 1 {name=l43 lab=VDD}
N 220 310 220 340 {lab=N1}
C {devices/lab_pin.sym} 220 340 0 1 {name=l44 lab=N1}
T {2.0/0.15: low-resistance switch, so the whole cap loads each step} 140 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 280 0 0 {name=MS1_0
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 600 280 580 280 {lab=TB1}
C {devices/lab_pin.sym} 580 280 0 0 {name=l45 lab=TB1}
N 640 250 640 220 {lab=C1_0}
C {devices/lab_pin.sym} 640 220 0 1 {name=l46 lab=C1_0}
N 640 280 740 280 {lab=VDD}
C {devices/lab_pin.sym} 740 280 0 1 {name=l47 lab=VDD}
N 640 310 640 340 {lab=N1}
C {devices/lab_pin.sym} 640 340 0 1 {name=l48 lab=N1}
T {2.0/0.15: low-resistance switch, so the whole cap loads each step} 560 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 280 0 0 {name=MS1_1
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1020 280 1000 280 {lab=TB1}
C {devices/lab_pin.sym} 1000 280 0 0 {name=l49 lab=TB1}
N 1060 250 1060 220 {lab=C1_1}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l50 lab=C1_1}
N 1060 280 1160 280 {lab=VDD}
C {devices/lab_pin.sym} 1160 280 0 1 {name=l51 lab=VDD}
N 1060 310 1060 340 {lab=N1}
C {devices/lab_pin.sym} 1060 340 0 1 {name=l52 lab=N1}
T {2.0/0.15: low-resistance switch, so the whole cap loads each step} 980 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 280 0 0 {name=MS2_0
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1440 280 1420 280 {lab=TB2}
C {devices/lab_pin.sym} 1420 280 0 0 {name=l53 lab=TB2}
N 1480 250 1480 220 {lab=C2_0}
C {devices/lab_pin.sym} 1480 220 0 1 {name=l54 lab=C2_0}
N 1480 280 1580 280 {lab=VDD}
C {devices/lab_pin.sym} 1580 280 0 1 {name=l55 lab=VDD}
N 1480 310 1480 340 {lab=N1}
C {devices/lab_pin.sym} 1480 340 0 1 {name=l56 lab=N1}
T {2.0/0.15: low-resistance switch, so the whole cap loads each step} 1400 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 280 0 0 {name=MS2_1
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1860 280 1840 280 {lab=TB2}
C {devices/lab_pin.sym} 1840 280 0 0 {name=l57 lab=TB2}
N 1900 250 1900 220 {lab=C2_1}
C {devices/lab_pin.sym} 1900 220 0 1 {name=l58 lab=C2_1}
N 1900 280 2000 280 {lab=VDD}
C {devices/lab_pin.sym} 2000 280 0 1 {name=l59 lab=VDD}
N 1900 310 1900 340 {lab=N1}
C {devices/lab_pin.sym} 1900 340 0 1 {name=l60 lab=N1}
T {2.0/0.15: low-resistance switch, so the whole cap loads each step} 1820 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 280 0 0 {name=MS2_2
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2280 280 2260 280 {lab=TB2}
C {devices/lab_pin.sym} 2260 280 0 0 {name=l61 lab=TB2}
N 2320 250 2320 220 {lab=C2_2}
C {devices/lab_pin.sym} 2320 220 0 1 {name=l62 lab=C2_2}
N 2320 280 2420 280 {lab=VDD}
C {devices/lab_pin.sym} 2420 280 0 1 {name=l63 lab=VDD}
N 2320 310 2320 340 {lab=N1}
C {devices/lab_pin.sym} 2320 340 0 1 {name=l64 lab=N1}
T {2.0/0.15: low-resistance switch, so the whole cap loads each step} 2240 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 280 0 0 {name=MS2_3
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2700 280 2680 280 {lab=TB2}
C {devices/lab_pin.sym} 2680 280 0 0 {name=l65 lab=TB2}
N 2740 250 2740 220 {lab=C2_3}
C {devices/lab_pin.sym} 2740 220 0 1 {name=l66 lab=C2_3}
N 2740 280 2840 280 {lab=VDD}
C {devices/lab_pin.sym} 2840 280 0 1 {name=l67 lab=VDD}
N 2740 310 2740 340 {lab=N1}
C {devices/lab_pin.sym} 2740 340 0 1 {name=l68 lab=N1}
T {2.0/0.15: low-resistance switch, so the whole cap loads each step} 2660 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MC0_0
L=1.0
W=6.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 180 520 160 520 {lab=C0_0}
C {devices/lab_pin.sym} 160 520 0 0 {name=l69 lab=C0_0}
N 220 490 220 460 {lab=VSS}
C {devices/lab_pin.sym} 220 460 0 1 {name=l70 lab=VSS}
N 220 520 320 520 {lab=VSS}
C {devices/lab_pin.sym} 320 520 0 1 {name=l71 lab=VSS}
N 220 550 220 580 {lab=VSS}
C {devices/lab_pin.sym} 220 580 0 1 {name=l72 lab=VSS}
T {6.0/1.0: unit gate cap, one step over 100 mV of split at every corner} 140 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 520 0 0 {name=MC1_0
L=1.0
W=6.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 600 520 580 520 {lab=C1_0}
C {devices/lab_pin.sym} 580 520 0 0 {name=l73 lab=C1_0}
N 640 490 640 460 {lab=VSS}
C {devices/lab_pin.sym} 640 460 0 1 {name=l74 lab=VSS}
N 640 520 740 520 {lab=VSS}
C {devices/lab_pin.sym} 740 520 0 1 {name=l75 lab=VSS}
N 640 550 640 580 {lab=VSS}
C {devices/lab_pin.sym} 640 580 0 1 {name=l76 lab=VSS}
T {6.0/1.0: unit gate cap, bit 1 has 2} 560 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=MC1_1
L=1.0
W=6.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1020 520 1000 520 {lab=C1_1}
C {devices/lab_pin.sym} 1000 520 0 0 {name=l77 lab=C1_1}
N 1060 490 1060 460 {lab=VSS}
C {devices/lab_pin.sym} 1060 460 0 1 {name=l78 lab=VSS}
N 1060 520 1160 520 {lab=VSS}
C {devices/lab_pin.sym} 1160 520 0 1 {name=l79 lab=VSS}
N 1060 550 1060 580 {lab=VSS}
C {devices/lab_pin.sym} 1060 580 0 1 {name=l80 lab=VSS}
T {6.0/1.0: unit gate cap, bit 1 has 2} 980 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 520 0 0 {name=MC2_0
L=1.0
W=6.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1440 520 1420 520 {lab=C2_0}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l81 lab=C2_0}
N 1480 490 1480 460 {lab=VSS}
C {devices/lab_pin.sym} 1480 460 0 1 {name=l82 lab=VSS}
N 1480 520 1580 520 {lab=VSS}
C {devices/lab_pin.sym} 1580 520 0 1 {name=l83 lab=VSS}
N 1480 550 1480 580 {lab=VSS}
C {devices/lab_pin.sym} 1480 580 0 1 {name=l84 lab=VSS}
T {6.0/1.0: unit gate cap, bit 2 has 4} 1400 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 520 0 0 {name=MC2_1
L=1.0
W=6.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1860 520 1840 520 {lab=C2_1}
C {devices/lab_pin.sym} 1840 520 0 0 {name=l85 lab=C2_1}
N 1900 490 1900 460 {lab=VSS}
C {devices/lab_pin.sym} 1900 460 0 1 {name=l86 lab=VSS}
N 1900 520 2000 520 {lab=VSS}
C {devices/lab_pin.sym} 2000 520 0 1 {name=l87 lab=VSS}
N 1900 550 1900 580 {lab=VSS}
C {devices/lab_pin.sym} 1900 580 0 1 {name=l88 lab=VSS}
T {6.0/1.0: unit gate cap, bit 2 has 4} 1820 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 520 0 0 {name=MC2_2
L=1.0
W=6.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2280 520 2260 520 {lab=C2_2}
C {devices/lab_pin.sym} 2260 520 0 0 {name=l89 lab=C2_2}
N 2320 490 2320 460 {lab=VSS}
C {devices/lab_pin.sym} 2320 460 0 1 {name=l90 lab=VSS}
N 2320 520 2420 520 {lab=VSS}
C {devices/lab_pin.sym} 2420 520 0 1 {name=l91 lab=VSS}
N 2320 550 2320 580 {lab=VSS}
C {devices/lab_pin.sym} 2320 580 0 1 {name=l92 lab=VSS}
T {6.0/1.0: unit gate cap, bit 2 has 4} 2240 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 520 0 0 {name=MC2_3
L=1.0
W=6.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2700 520 2680 520 {lab=C2_3}
C {devices/lab_pin.sym} 2680 520 0 0 {name=l93 lab=C2_3}
N 2740 490 2740 460 {lab=VSS}
C {devices/lab_pin.sym} 2740 460 0 1 {name=l94 lab=VSS}
N 2740 520 2840 520 {lab=VSS}
C {devices/lab_pin.sym} 2840 520 0 1 {name=l95 lab=VSS}
N 2740 550 2740 580 {lab=VSS}
C {devices/lab_pin.sym} 2740 580 0 1 {name=l96 lab=VSS}
T {6.0/1.0: unit gate cap, bit 2 has 4} 2660 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 760 0 0 {name=MT0_0
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 180 760 160 760 {lab=T0}
C {devices/lab_pin.sym} 160 760 0 0 {name=l2001 lab=T0}
N 220 730 220 700 {lab=N1}
C {devices/lab_pin.sym} 220 700 0 1 {name=l2002 lab=N1}
N 220 760 320 760 {lab=VSS}
C {devices/lab_pin.sym} 320 760 0 1 {name=l2003 lab=VSS}
N 220 790 220 820 {lab=C0_0}
C {devices/lab_pin.sym} 220 820 0 1 {name=l2004 lab=C0_0}
T {2.0/0.15: nfet half of the switch, so weak-pfet corners keep their step} 140 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 760 0 0 {name=MT1_0
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 600 760 580 760 {lab=T1}
C {devices/lab_pin.sym} 580 760 0 0 {name=l2005 lab=T1}
N 640 730 640 700 {lab=N1}
C {devices/lab_pin.sym} 640 700 0 1 {name=l2006 lab=N1}
N 640 760 740 760 {lab=VSS}
C {devices/lab_pin.sym} 740 760 0 1 {name=l2007 lab=VSS}
N 640 790 640 820 {lab=C1_0}
C {devices/lab_pin.sym} 640 820 0 1 {name=l2008 lab=C1_0}
T {2.0/0.15: nfet half of the switch, so weak-pfet corners keep their step} 560 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 760 0 0 {name=MT1_1
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1020 760 1000 760 {lab=T1}
C {devices/lab_pin.sym} 1000 760 0 0 {name=l2009 lab=T1}
N 1060 730 1060 700 {lab=N1}
C {devices/lab_pin.sym} 1060 700 0 1 {name=l2010 lab=N1}
N 1060 760 1160 760 {lab=VSS}
C {devices/lab_pin.sym} 1160 760 0 1 {name=l2011 lab=VSS}
N 1060 790 1060 820 {lab=C1_1}
C {devices/lab_pin.sym} 1060 820 0 1 {name=l2012 lab=C1_1}
T {2.0/0.15: nfet half of the switch, so weak-pfet corners keep their step} 980 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 760 0 0 {name=MT2_0
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1440 760 1420 760 {lab=T2}
C {devices/lab_pin.sym} 1420 760 0 0 {name=l2013 lab=T2}
N 1480 730 1480 700 {lab=N1}
C {devices/lab_pin.sym} 1480 700 0 1 {name=l2014 lab=N1}
N 1480 760 1580 760 {lab=VSS}
C {devices/lab_pin.sym} 1580 760 0 1 {name=l2015 lab=VSS}
N 1480 790 1480 820 {lab=C2_0}
C {devices/lab_pin.sym} 1480 820 0 1 {name=l2016 lab=C2_0}
T {2.0/0.15: nfet half of the switch, so weak-pfet corners keep their step} 1400 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 760 0 0 {name=MT2_1
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1860 760 1840 760 {lab=T2}
C {devices/lab_pin.sym} 1840 760 0 0 {name=l2017 lab=T2}
N 1900 730 1900 700 {lab=N1}
C {devices/lab_pin.sym} 1900 700 0 1 {name=l2018 lab=N1}
N 1900 760 2000 760 {lab=VSS}
C {devices/lab_pin.sym} 2000 760 0 1 {name=l2019 lab=VSS}
N 1900 790 1900 820 {lab=C2_1}
C {devices/lab_pin.sym} 1900 820 0 1 {name=l2020 lab=C2_1}
T {2.0/0.15: nfet half of the switch, so weak-pfet corners keep their step} 1820 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 760 0 0 {name=MT2_2
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2280 760 2260 760 {lab=T2}
C {devices/lab_pin.sym} 2260 760 0 0 {name=l2021 lab=T2}
N 2320 730 2320 700 {lab=N1}
C {devices/lab_pin.sym} 2320 700 0 1 {name=l2022 lab=N1}
N 2320 760 2420 760 {lab=VSS}
C {devices/lab_pin.sym} 2420 760 0 1 {name=l2023 lab=VSS}
N 2320 790 2320 820 {lab=C2_2}
C {devices/lab_pin.sym} 2320 820 0 1 {name=l2024 lab=C2_2}
T {2.0/0.15: nfet half of the switch, so weak-pfet corners keep their step} 2240 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 760 0 0 {name=MT2_3
L=0.15
W=2.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2700 760 2680 760 {lab=T2}
C {devices/lab_pin.sym} 2680 760 0 0 {name=l2025 lab=T2}
N 2740 730 2740 700 {lab=N1}
C {devices/lab_pin.sym} 2740 700 0 1 {name=l2026 lab=N1}
N 2740 760 2840 760 {lab=VSS}
C {devices/lab_pin.sym} 2840 760 0 1 {name=l2027 lab=VSS}
N 2740 790 2740 820 {lab=C2_3}
C {devices/lab_pin.sym} 2740 820 0 1 {name=l2028 lab=C2_3}
T {2.0/0.15: nfet half of the switch, so weak-pfet corners keep their step} 2660 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MI3P
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 180 1000 160 1000 {lab=N2}
C {devices/lab_pin.sym} 160 1000 0 0 {name=l3001 lab=N2}
N 220 970 220 940 {lab=VDD}
C {devices/lab_pin.sym} 220 940 0 1 {name=l3002 lab=VDD}
N 220 1000 320 1000 {lab=VDD}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l3003 lab=VDD}
N 220 1030 220 1060 {lab=N3}
C {devices/lab_pin.sym} 220 1060 0 1 {name=l3004 lab=N3}
T {1.68/0.15: second buffer, sharpens DONE at slow codes} 140 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1000 0 0 {name=MI3N
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 600 1000 580 1000 {lab=N2}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l3005 lab=N2}
N 640 970 640 940 {lab=N3}
C {devices/lab_pin.sym} 640 940 0 1 {name=l3006 lab=N3}
N 640 1000 740 1000 {lab=VSS}
C {devices/lab_pin.sym} 740 1000 0 1 {name=l3007 lab=VSS}
N 640 1030 640 1060 {lab=VSS}
C {devices/lab_pin.sym} 640 1060 0 1 {name=l3008 lab=VSS}
T {0.84/0.15: second buffer} 560 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1000 0 0 {name=MI4P
L=0.15
W=3.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1020 1000 1000 1000 {lab=N3}
C {devices/lab_pin.sym} 1000 1000 0 0 {name=l3009 lab=N3}
N 1060 970 1060 940 {lab=VDD}
C {devices/lab_pin.sym} 1060 940 0 1 {name=l3010 lab=VDD}
N 1060 1000 1160 1000 {lab=VDD}
C {devices/lab_pin.sym} 1160 1000 0 1 {name=l3011 lab=VDD}
N 1060 1030 1060 1060 {lab=OUT}
C {devices/lab_pin.sym} 1060 1060 0 1 {name=l3012 lab=OUT}
T {3.36/0.15: output stage, so the close load on DONE of group 0 costs little} 980 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1000 0 0 {name=MI4N
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1440 1000 1420 1000 {lab=N3}
C {devices/lab_pin.sym} 1420 1000 0 0 {name=l3013 lab=N3}
N 1480 970 1480 940 {lab=OUT}
C {devices/lab_pin.sym} 1480 940 0 1 {name=l3014 lab=OUT}
N 1480 1000 1580 1000 {lab=VSS}
C {devices/lab_pin.sym} 1580 1000 0 1 {name=l3015 lab=VSS}
N 1480 1030 1480 1060 {lab=VSS}
C {devices/lab_pin.sym} 1480 1060 0 1 {name=l3016 lab=VSS}
T {1.68/0.15: output stage, half the pfet} 1400 1075 0 0 0.2 0.2 {}
