v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------
* delay_cell.sch    long-channel inverter for delay chains
* ------------------------------------------------------------------} -260 -420 0 0 0.4 0.4 {font=monospace}
C {devices/ipin.sym} -160 -260 0 0 {name=p1 lab=A}
C {devices/opin.sym} -160 -230 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -160 -200 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -160 -170 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP
L=0.5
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
N 180 -200 160 -200 {lab=A}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l1 lab=A}
N 220 -230 220 -260 {lab=VDD}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l2 lab=VDD}
N 220 -200 320 -200 {lab=VDD}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l3 lab=VDD}
N 220 -170 220 -140 {lab=Y}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l4 lab=Y}
T {0.84/0.5: long channel, about six minimum inverters in one stage} 140 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -200 0 0 {name=MN
L=0.5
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
N 600 -200 580 -200 {lab=A}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l5 lab=A}
N 640 -230 640 -260 {lab=Y}
C {devices/lab_pin.sym} 640 -260 0 1 {name=l6 lab=Y}
N 640 -200 740 -200 {lab=VSS}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l7 lab=VSS}
N 640 -170 640 -140 {lab=VSS}
C {devices/lab_pin.sym} 640 -140 0 1 {name=l8 lab=VSS}
T {0.42/0.5: long channel, about six minimum inverters in one stage} 560 -125 0 0 0.2 0.2 {}
