v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------
* column_mux.sch    transmission-gate column select for one column
* ------------------------------------------------------------------} -260 -420 0 0 0.4 0.4 {font=monospace}
C {devices/iopin.sym} -160 -260 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -160 -230 0 0 {name=p2 lab=BLB}
C {devices/iopin.sym} -160 -200 0 0 {name=p3 lab=DL}
C {devices/iopin.sym} -160 -170 0 0 {name=p4 lab=DLB}
C {devices/ipin.sym} -160 -140 0 0 {name=p5 lab=SEL}
C {devices/ipin.sym} -160 -110 0 0 {name=p6 lab=SELB}
C {devices/iopin.sym} -160 -80 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -160 -50 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MNL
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
N 180 -200 160 -200 {lab=SEL}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l1 lab=SEL}
N 220 -230 220 -260 {lab=BL}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l2 lab=BL}
N 220 -200 320 -200 {lab=VSS}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l3 lab=VSS}
N 220 -170 220 -140 {lab=DL}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l4 lab=DL}
T {0.84/0.15: nfet passes the write low} 140 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -200 0 0 {name=MNR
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
N 600 -200 580 -200 {lab=SEL}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l5 lab=SEL}
N 640 -230 640 -260 {lab=BLB}
C {devices/lab_pin.sym} 640 -260 0 1 {name=l6 lab=BLB}
N 640 -200 740 -200 {lab=VSS}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l7 lab=VSS}
N 640 -170 640 -140 {lab=DLB}
C {devices/lab_pin.sym} 640 -140 0 1 {name=l8 lab=DLB}
T {0.84/0.15: nfet passes the write low} 560 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 40 0 0 {name=MPL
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
N 180 40 160 40 {lab=SELB}
C {devices/lab_pin.sym} 160 40 0 0 {name=l9 lab=SELB}
N 220 10 220 -20 {lab=DL}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l10 lab=DL}
N 220 40 320 40 {lab=VDD}
C {devices/lab_pin.sym} 320 40 0 1 {name=l11 lab=VDD}
N 220 70 220 100 {lab=BL}
C {devices/lab_pin.sym} 220 100 0 1 {name=l12 lab=BL}
T {2.0/0.15: pfet passes the read split near VDD, so DL follows BL} 140 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 40 0 0 {name=MPR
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
N 600 40 580 40 {lab=SELB}
C {devices/lab_pin.sym} 580 40 0 0 {name=l13 lab=SELB}
N 640 10 640 -20 {lab=DLB}
C {devices/lab_pin.sym} 640 -20 0 1 {name=l14 lab=DLB}
N 640 40 740 40 {lab=VDD}
C {devices/lab_pin.sym} 740 40 0 1 {name=l15 lab=VDD}
N 640 70 640 100 {lab=BLB}
C {devices/lab_pin.sym} 640 100 0 1 {name=l16 lab=BLB}
T {2.0/0.15: pfet passes the read split near VDD, so DL follows BL} 560 115 0 0 0.2 0.2 {}
