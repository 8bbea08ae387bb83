v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------
* dff.sch    rising-edge TG flip-flop with active-high reset
* ------------------------------------------------------------------} -260 -420 0 0 0.4 0.4 {font=monospace}
C {devices/ipin.sym} -160 -260 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -160 -230 0 0 {name=p2 lab=CLK}
C {devices/ipin.sym} -160 -200 0 0 {name=p3 lab=R}
C {devices/opin.sym} -160 -170 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -160 -140 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -160 -110 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MCBP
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
N 180 -200 160 -200 {lab=CLK}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l1 lab=CLK}
N 220 -230 220 -260 {lab=VDD}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l2 lab=VDD}
N 220 -200 320 -200 {lab=VDD}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l3 lab=VDD}
N 220 -170 220 -140 {lab=CLKB}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l4 lab=CLKB}
T {0.84/0.15: clock inverter, equal edges} 140 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -200 0 0 {name=MCDP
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
N 600 -200 580 -200 {lab=CLKB}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l5 lab=CLKB}
N 640 -230 640 -260 {lab=VDD}
C {devices/lab_pin.sym} 640 -260 0 1 {name=l6 lab=VDD}
N 640 -200 740 -200 {lab=VDD}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l7 lab=VDD}
N 640 -170 640 -140 {lab=CLKD}
C {devices/lab_pin.sym} 640 -140 0 1 {name=l8 lab=CLKD}
T {0.84/0.15: clock inverter, equal edges} 560 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -200 0 0 {name=MT1P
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
N 1020 -200 1000 -200 {lab=CLKD}
C {devices/lab_pin.sym} 1000 -200 0 0 {name=l9 lab=CLKD}
N 1060 -230 1060 -260 {lab=M1}
C {devices/lab_pin.sym} 1060 -260 0 1 {name=l10 lab=M1}
N 1060 -200 1160 -200 {lab=VDD}
C {devices/lab_pin.sym} 1160 -200 0 1 {name=l11 lab=VDD}
N 1060 -170 1060 -140 {lab=D}
C {devices/lab_pin.sym} 1060 -140 0 1 {name=l12 lab=D}
T {0.42/0.15: minimum transmission gate} 980 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -200 0 0 {name=MT2P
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
N 1440 -200 1420 -200 {lab=CLKB}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l13 lab=CLKB}
N 1480 -230 1480 -260 {lab=M1}
C {devices/lab_pin.sym} 1480 -260 0 1 {name=l14 lab=M1}
N 1480 -200 1580 -200 {lab=VDD}
C {devices/lab_pin.sym} 1580 -200 0 1 {name=l15 lab=VDD}
N 1480 -170 1480 -140 {lab=M1K}
C {devices/lab_pin.sym} 1480 -140 0 1 {name=l16 lab=M1K}
T {0.42/0.15: minimum transmission gate} 1400 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -200 0 0 {name=MT3P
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
N 1860 -200 1840 -200 {lab=CLKB}
C {devices/lab_pin.sym} 1840 -200 0 0 {name=l17 lab=CLKB}
N 1900 -230 1900 -260 {lab=S1}
C {devices/lab_pin.sym} 1900 -260 0 1 {name=l18 lab=S1}
N 1900 -200 2000 -200 {lab=VDD}
C {devices/lab_pin.sym} 2000 -200 0 1 {name=l19 lab=VDD}
N 1900 -170 1900 -140 {lab=M1B}
C {devices/lab_pin.sym} 1900 -140 0 1 {name=l20 lab=M1B}
T {0.42/0.15: minimum transmission gate} 1820 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -200 0 0 {name=MT4P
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
N 2280 -200 2260 -200 {lab=CLKD}
C {devices/lab_pin.sym} 2260 -200 0 0 {name=l21 lab=CLKD}
N 2320 -230 2320 -260 {lab=S1}
C {devices/lab_pin.sym} 2320 -260 0 1 {name=l22 lab=S1}
N 2320 -200 2420 -200 {lab=VDD}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l23 lab=VDD}
N 2320 -170 2320 -140 {lab=QK}
C {devices/lab_pin.sym} 2320 -140 0 1 {name=l24 lab=QK}
T {0.42/0.15: minimum transmission gate} 2240 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=MCBN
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
N 180 40 160 40 {lab=CLK}
C {devices/lab_pin.sym} 160 40 0 0 {name=l25 lab=CLK}
N 220 10 220 -20 {lab=CLKB}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l26 lab=CLKB}
N 220 40 320 40 {lab=VSS}
C {devices/lab_pin.sym} 320 40 0 1 {name=l27 lab=VSS}
N 220 70 220 100 {lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l28 lab=VSS}
T {0.42/0.15: minimum clock inverter} 140 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 40 0 0 {name=MCDN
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
N 600 40 580 40 {lab=CLKB}
C {devices/lab_pin.sym} 580 40 0 0 {name=l29 lab=CLKB}
N 640 10 640 -20 {lab=CLKD}
C {devices/lab_pin.sym} 640 -20 0 1 {name=l30 lab=CLKD}
N 640 40 740 40 {lab=VSS}
C {devices/lab_pin.sym} 740 40 0 1 {name=l31 lab=VSS}
N 640 70 640 100 {lab=VSS}
C {devices/lab_pin.sym} 640 100 0 1 {name=l32 lab=VSS}
T {0.42/0.15: minimum clock inverter} 560 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 40 0 0 {name=MT1N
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
N 1020 40 1000 40 {lab=CLKB}
C {devices/lab_pin.sym} 1000 40 0 0 {name=l33 lab=CLKB}
N 1060 10 1060 -20 {lab=D}
C {devices/lab_pin.sym} 1060 -20 0 1 {name=l34 lab=D}
N 1060 40 1160 40 {lab=VSS}
C {devices/lab_pin.sym} 1160 40 0 1 {name=l35 lab=VSS}
N 1060 70 1060 100 {lab=M1}
C {devices/lab_pin.sym} 1060 100 0 1 {name=l36 lab=M1}
T {0.42/0.15: minimum transmission gate} 980 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 40 0 0 {name=MT2N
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
N 1440 40 1420 40 {lab=CLKD}
C {devices/lab_pin.sym} 1420 40 0 0 {name=l37 lab=CLKD}
N 1480 10 1480 -20 {lab=M1K}
C {devices/lab_pin.sym} 1480 -20 0 1 {name=l38 lab=M1K}
N 1480 40 1580 40 {lab=VSS}
C {devices/lab_pin.sym} 1580 40 0 1 {name=l39 lab=VSS}
N 1480 70 1480 100 {lab=M1}
C {devices/lab_pin.sym} 1480 100 0 1 {name=l40 lab=M1}
T {0.42/0.15: minimum transmission gate} 1400 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 40 0 0 {name=MT3N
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
N 1860 40 1840 40 {lab=CLKD}
C {devices/lab_pin.sym} 1840 40 0 0 {name=l41 lab=CLKD}
N 1900 10 1900 -20 {lab=M1B}
C {devices/lab_pin.sym} 1900 -20 0 1 {name=l42 lab=M1B}
N 1900 40 2000 40 {lab=VSS}
C {devices/lab_pin.sym} 2000 40 0 1 {name=l43 lab=VSS}
N 1900 70 1900 100 {lab=S1}
C {devices/lab_pin.sym} 1900 100 0 1 {name=l44 lab=S1}
T {0.42/0.15: minimum transmission gate} 1820 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 40 0 0 {name=MT4N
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
N 2280 40 2260 40 {lab=CLKB}
C {devices/lab_pin.sym} 2260 40 0 0 {name=l45 lab=CLKB}
N 2320 10 2320 -20 {lab=QK}
C {devices/lab_pin.sym} 2320 -20 0 1 {name=l46 lab=QK}
N 2320 40 2420 40 {lab=VSS}
C {devices/lab_pin.sym} 2420 40 0 1 {name=l47 lab=VSS}
N 2320 70 2320 100 {lab=S1}
C {devices/lab_pin.sym} 2320 100 0 1 {name=l48 lab=S1}
T {0.42/0.15: minimum transmission gate} 2240 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 280 0 0 {name=MMPA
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
N 180 280 160 280 {lab=M1}
C {devices/lab_pin.sym} 160 280 0 0 {name=l49 lab=M1}
N 220 250 220 220 {lab=VDD}
C {devices/lab_pin.sym} 220 220 0 1 {name=l50 lab=VDD}
N 220 280 320 280 {lab=VDD}
C {devices/lab_pin.sym} 320 280 0 1 {name=l51 lab=VDD}
N 220 310 220 340 {lab=M1B}
C {devices/lab_pin.sym} 220 340 0 1 {name=l52 lab=M1B}
T {0.84/0.15: master inverter, light internal load} 140 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 280 0 0 {name=MMPB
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
N 600 280 580 280 {lab=R}
C {devices/lab_pin.sym} 580 280 0 0 {name=l53 lab=R}
N 640 250 640 220 {lab=VDD}
C {devices/lab_pin.sym} 640 220 0 1 {name=l54 lab=VDD}
N 640 280 740 280 {lab=VDD}
C {devices/lab_pin.sym} 740 280 0 1 {name=l55 lab=VDD}
N 640 310 640 340 {lab=M1X}
C {devices/lab_pin.sym} 640 340 0 1 {name=l56 lab=M1X}
T {0.84/0.15: keeper reset, wide so the stack stays near 0.42} 560 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 280 0 0 {name=MMFP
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
N 1020 280 1000 280 {lab=M1B}
C {devices/lab_pin.sym} 1000 280 0 0 {name=l57 lab=M1B}
N 1060 250 1060 220 {lab=M1X}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l58 lab=M1X}
N 1060 280 1160 280 {lab=VDD}
C {devices/lab_pin.sym} 1160 280 0 1 {name=l59 lab=VDD}
N 1060 310 1060 340 {lab=M1K}
C {devices/lab_pin.sym} 1060 340 0 1 {name=l60 lab=M1K}
T {0.42/0.15: keeper NOR, minimum} 980 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 280 0 0 {name=MSPA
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
N 1440 280 1420 280 {lab=S1}
C {devices/lab_pin.sym} 1420 280 0 0 {name=l61 lab=S1}
N 1480 250 1480 220 {lab=VDD}
C {devices/lab_pin.sym} 1480 220 0 1 {name=l62 lab=VDD}
N 1480 280 1580 280 {lab=VDD}
C {devices/lab_pin.sym} 1580 280 0 1 {name=l63 lab=VDD}
N 1480 310 1480 340 {lab=S1X}
C {devices/lab_pin.sym} 1480 340 0 1 {name=l64 lab=S1X}
T {1.68/0.15: two in series, drives the Q load} 1400 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 280 0 0 {name=MSPB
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
N 1860 280 1840 280 {lab=R}
C {devices/lab_pin.sym} 1840 280 0 0 {name=l65 lab=R}
N 1900 250 1900 220 {lab=S1X}
C {devices/lab_pin.sym} 1900 220 0 1 {name=l66 lab=S1X}
N 1900 280 2000 280 {lab=VDD}
C {devices/lab_pin.sym} 2000 280 0 1 {name=l67 lab=VDD}
N 1900 310 1900 340 {lab=Q}
C {devices/lab_pin.sym} 1900 340 0 1 {name=l68 lab=Q}
T {1.68/0.15: two in series, drives the Q load} 1820 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 280 0 0 {name=MSFP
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
N 2280 280 2260 280 {lab=Q}
C {devices/lab_pin.sym} 2260 280 0 0 {name=l69 lab=Q}
N 2320 250 2320 220 {lab=VDD}
C {devices/lab_pin.sym} 2320 220 0 1 {name=l70 lab=VDD}
N 2320 280 2420 280 {lab=VDD}
C {devices/lab_pin.sym} 2420 280 0 1 {name=l71 lab=VDD}
N 2320 310 2320 340 {lab=QK}
C {devices/lab_pin.sym} 2320 340 0 1 {name=l72 lab=QK}
T {0.42/0.15: minimum keeper inverter} 2240 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 520 0 0 {name=MMNA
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
N 180 520 160 520 {lab=M1}
C {devices/lab_pin.sym} 160 520 0 0 {name=l73 lab=M1}
N 220 490 220 460 {lab=M1B}
C {devices/lab_pin.sym} 220 460 0 1 {name=l74 lab=M1B}
N 220 520 320 520 {lab=VSS}
C {devices/lab_pin.sym} 320 520 0 1 {name=l75 lab=VSS}
N 220 550 220 580 {lab=VSS}
C {devices/lab_pin.sym} 220 580 0 1 {name=l76 lab=VSS}
T {0.42/0.15: master inverter, minimum pull-down} 140 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 520 0 0 {name=MMNB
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
N 600 520 580 520 {lab=R}
C {devices/lab_pin.sym} 580 520 0 0 {name=l77 lab=R}
N 640 490 640 460 {lab=M1K}
C {devices/lab_pin.sym} 640 460 0 1 {name=l78 lab=M1K}
N 640 520 740 520 {lab=VSS}
C {devices/lab_pin.sym} 740 520 0 1 {name=l79 lab=VSS}
N 640 550 640 580 {lab=VSS}
C {devices/lab_pin.sym} 640 580 0 1 {name=l80 lab=VSS}
T {0.42/0.15: keeper reset pull-down} 560 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 520 0 0 {name=MMFN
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
N 1020 520 1000 520 {lab=M1B}
C {devices/lab_pin.sym} 1000 520 0 0 {name=l81 lab=M1B}
N 1060 490 1060 460 {lab=M1K}
C {devices/lab_pin.sym} 1060 460 0 1 {name=l82 lab=M1K}
N 1060 520 1160 520 {lab=VSS}
C {devices/lab_pin.sym} 1160 520 0 1 {name=l83 lab=VSS}
N 1060 550 1060 580 {lab=VSS}
C {devices/lab_pin.sym} 1060 580 0 1 {name=l84 lab=VSS}
T {0.42/0.15: keeper NOR pull-down} 980 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 520 0 0 {name=MSNA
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
N 1440 520 1420 520 {lab=S1}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l85 lab=S1}
N 1480 490 1480 460 {lab=Q}
C {devices/lab_pin.sym} 1480 460 0 1 {name=l86 lab=Q}
N 1480 520 1580 520 {lab=VSS}
C {devices/lab_pin.sym} 1580 520 0 1 {name=l87 lab=VSS}
N 1480 550 1480 580 {lab=VSS}
C {devices/lab_pin.sym} 1480 580 0 1 {name=l88 lab=VSS}
T {0.84/0.15: drives the Q load} 1400 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 520 0 0 {name=MSNB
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
N 1860 520 1840 520 {lab=R}
C {devices/lab_pin.sym} 1840 520 0 0 {name=l89 lab=R}
N 1900 490 1900 460 {lab=Q}
C {devices/lab_pin.sym} 1900 460 0 1 {name=l90 lab=Q}
N 1900 520 2000 520 {lab=VSS}
C {devices/lab_pin.sym} 2000 520 0 1 {name=l91 lab=VSS}
N 1900 550 1900 580 {lab=VSS}
C {devices/lab_pin.sym} 1900 580 0 1 {name=l92 lab=VSS}
T {0.84/0.15: reset pull-down of Q} 1820 595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 520 0 0 {name=MSFN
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
N 2280 520 2260 520 {lab=Q}
C {devices/lab_pin.sym} 2260 520 0 0 {name=l93 lab=Q}
N 2320 490 2320 460 {lab=QK}
C {devices/lab_pin.sym} 2320 460 0 1 {name=l94 lab=QK}
N 2320 520 2420 520 {lab=VSS}
C {devices/lab_pin.sym} 2420 520 0 1 {name=l95 lab=VSS}
N 2320 550 2320 580 {lab=VSS}
C {devices/lab_pin.sym} 2320 580 0 1 {name=l96 lab=VSS}
T {0.42/0.15: minimum keeper inverter} 2240 595 0 0 0.2 0.2 {}
