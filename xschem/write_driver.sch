v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------
* write_driver.sch    cross-coupled write driver on DL and DLB
* ------------------------------------------------------------------} -260 -420 0 0 0.4 0.4 {font=monospace}
C {devices/iopin.sym} -160 -260 0 0 {name=p1 lab=DL}
C {devices/iopin.sym} -160 -230 0 0 {name=p2 lab=DLB}
C {devices/ipin.sym} -160 -200 0 0 {name=p3 lab=D}
C {devices/ipin.sym} -160 -170 0 0 {name=p4 lab=WEN}
C {devices/iopin.sym} -160 -140 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -160 -110 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MDIP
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
N 180 -200 160 -200 {lab=D}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l1 lab=D}
N 220 -230 220 -260 {lab=VDD}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l2 lab=VDD}
N 220 -200 320 -200 {lab=VDD}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l3 lab=VDD}
N 220 -170 220 -140 {lab=DB}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l4 lab=DB}
T {0.84/0.15: data inverter, equal edges} 140 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -200 0 0 {name=MPXL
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
N 600 -200 580 -200 {lab=DLB}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l5 lab=DLB}
N 640 -230 640 -260 {lab=VDD}
C {devices/lab_pin.sym} 640 -260 0 1 {name=l6 lab=VDD}
N 640 -200 740 -200 {lab=VDD}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l7 lab=VDD}
N 640 -170 640 -140 {lab=DL}
C {devices/lab_pin.sym} 640 -140 0 1 {name=l8 lab=DL}
T {0.42/0.15: weak pull-up, loses to the stack} 560 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -200 0 0 {name=MPXR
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
N 1020 -200 1000 -200 {lab=DL}
C {devices/lab_pin.sym} 1000 -200 0 0 {name=l9 lab=DL}
N 1060 -230 1060 -260 {lab=VDD}
C {devices/lab_pin.sym} 1060 -260 0 1 {name=l10 lab=VDD}
N 1060 -200 1160 -200 {lab=VDD}
C {devices/lab_pin.sym} 1160 -200 0 1 {name=l11 lab=VDD}
N 1060 -170 1060 -140 {lab=DLB}
C {devices/lab_pin.sym} 1060 -140 0 1 {name=l12 lab=DLB}
T {0.42/0.15: weak pull-up, loses to the stack} 980 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=MDIN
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
N 180 40 160 40 {lab=D}
C {devices/lab_pin.sym} 160 40 0 0 {name=l13 lab=D}
N 220 10 220 -20 {lab=DB}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l14 lab=DB}
N 220 40 320 40 {lab=VSS}
C {devices/lab_pin.sym} 320 40 0 1 {name=l15 lab=VSS}
N 220 70 220 100 {lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l16 lab=VSS}
T {0.42/0.15: minimum data inverter} 140 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 40 0 0 {name=MNLE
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
N 600 40 580 40 {lab=WEN}
C {devices/lab_pin.sym} 580 40 0 0 {name=l17 lab=WEN}
N 640 10 640 -20 {lab=DL}
C {devices/lab_pin.sym} 640 -20 0 1 {name=l18 lab=DL}
N 640 40 740 40 {lab=VSS}
C {devices/lab_pin.sym} 740 40 0 1 {name=l19 lab=VSS}
N 640 70 640 100 {lab=NL}
C {devices/lab_pin.sym} 640 100 0 1 {name=l20 lab=NL}
T {2.0/0.15: stack overpowers the cell through the mux} 560 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 40 0 0 {name=MNRE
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
N 1020 40 1000 40 {lab=WEN}
C {devices/lab_pin.sym} 1000 40 0 0 {name=l21 lab=WEN}
N 1060 10 1060 -20 {lab=DLB}
C {devices/lab_pin.sym} 1060 -20 0 1 {name=l22 lab=DLB}
N 1060 40 1160 40 {lab=VSS}
C {devices/lab_pin.sym} 1160 40 0 1 {name=l23 lab=VSS}
N 1060 70 1060 100 {lab=NR}
C {devices/lab_pin.sym} 1060 100 0 1 {name=l24 lab=NR}
T {2.0/0.15: stack overpowers the cell through the mux} 980 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 280 0 0 {name=MNLD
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
N 600 280 580 280 {lab=DB}
C {devices/lab_pin.sym} 580 280 0 0 {name=l25 lab=DB}
N 640 250 640 220 {lab=NL}
C {devices/lab_pin.sym} 640 220 0 1 {name=l26 lab=NL}
N 640 280 740 280 {lab=VSS}
C {devices/lab_pin.sym} 740 280 0 1 {name=l27 lab=VSS}
N 640 310 640 340 {lab=VSS}
C {devices/lab_pin.sym} 640 340 0 1 {name=l28 lab=VSS}
T {2.0/0.15: same width as the enable device} 560 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 280 0 0 {name=MNRD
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
N 1020 280 1000 280 {lab=D}
C {devices/lab_pin.sym} 1000 280 0 0 {name=l29 lab=D}
N 1060 250 1060 220 {lab=NR}
C {devices/lab_pin.sym} 1060 220 0 1 {name=l30 lab=NR}
N 1060 280 1160 280 {lab=VSS}
C {devices/lab_pin.sym} 1160 280 0 1 {name=l31 lab=VSS}
N 1060 310 1060 340 {lab=VSS}
C {devices/lab_pin.sym} 1060 340 0 1 {name=l32 lab=VSS}
T {2.0/0.15: same width as the enable device} 980 355 0 0 0.2 0.2 {}
