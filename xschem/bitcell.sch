v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------
* bitcell.sch    6T SRAM bitcell under logic rules
* ------------------------------------------------------------------} -260 -420 0 0 0.4 0.4 {font=monospace}
C {devices/iopin.sym} -160 -260 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -160 -230 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -160 -200 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -160 -170 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -160 -140 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MPUL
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
N 180 -200 160 -200 {lab=QB}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l1 lab=QB}
N 220 -230 220 -260 {lab=VDD}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l2 lab=VDD}
N 220 -200 320 -200 {lab=VDD}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l3 lab=VDD}
N 220 -170 220 -140 {lab=Q}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l4 lab=Q}
T {0.42/0.15: pull-up ratio 1 against the access device} 140 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -200 0 0 {name=MPUR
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
N 600 -200 580 -200 {lab=Q}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l5 lab=Q}
N 640 -230 640 -260 {lab=VDD}
C {devices/lab_pin.sym} 640 -260 0 1 {name=l6 lab=VDD}
N 640 -200 740 -200 {lab=VDD}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l7 lab=VDD}
N 640 -170 640 -140 {lab=QB}
C {devices/lab_pin.sym} 640 -140 0 1 {name=l8 lab=QB}
T {0.42/0.15: pull-up ratio 1 against the access device} 560 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=MPDL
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
N 180 40 160 40 {lab=QB}
C {devices/lab_pin.sym} 160 40 0 0 {name=l9 lab=QB}
N 220 10 220 -20 {lab=Q}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l10 lab=Q}
N 220 40 320 40 {lab=VSS}
C {devices/lab_pin.sym} 320 40 0 1 {name=l11 lab=VSS}
N 220 70 220 100 {lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l12 lab=VSS}
T {0.84/0.15: cell ratio 2 over the access device} 140 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 40 0 0 {name=MPDR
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
N 600 40 580 40 {lab=Q}
C {devices/lab_pin.sym} 580 40 0 0 {name=l13 lab=Q}
N 640 10 640 -20 {lab=QB}
C {devices/lab_pin.sym} 640 -20 0 1 {name=l14 lab=QB}
N 640 40 740 40 {lab=VSS}
C {devices/lab_pin.sym} 740 40 0 1 {name=l15 lab=VSS}
N 640 70 640 100 {lab=VSS}
C {devices/lab_pin.sym} 640 100 0 1 {name=l16 lab=VSS}
T {0.84/0.15: cell ratio 2 over the access device} 560 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 280 0 0 {name=MAXL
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
N 180 280 160 280 {lab=WL}
C {devices/lab_pin.sym} 160 280 0 0 {name=l17 lab=WL}
N 220 250 220 220 {lab=BL}
C {devices/lab_pin.sym} 220 220 0 1 {name=l18 lab=BL}
N 220 280 320 280 {lab=VSS}
C {devices/lab_pin.sym} 320 280 0 1 {name=l19 lab=VSS}
N 220 310 220 340 {lab=Q}
C {devices/lab_pin.sym} 220 340 0 1 {name=l20 lab=Q}
T {0.42/0.15: minimum access device} 140 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 280 0 0 {name=MAXR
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
N 600 280 580 280 {lab=WL}
C {devices/lab_pin.sym} 580 280 0 0 {name=l21 lab=WL}
N 640 250 640 220 {lab=BLB}
C {devices/lab_pin.sym} 640 220 0 1 {name=l22 lab=BLB}
N 640 280 740 280 {lab=VSS}
C {devices/lab_pin.sym} 740 280 0 1 {name=l23 lab=VSS}
N 640 310 640 340 {lab=QB}
C {devices/lab_pin.sym} 640 340 0 1 {name=l24 lab=QB}
T {0.42/0.15: minimum access device} 560 355 0 0 0.2 0.2 {}
