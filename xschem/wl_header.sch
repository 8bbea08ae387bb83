v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------
* wl_header.sch    header of the wordline driver supply
* ------------------------------------------------------------------} -260 -420 0 0 0.4 0.4 {font=monospace}
C {devices/ipin.sym} -160 -260 0 0 {name=p1 lab=CLS}
C {devices/iopin.sym} -160 -230 0 0 {name=p2 lab=SUP}
C {devices/iopin.sym} -160 -200 0 0 {name=p3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MH
L=0.15
W=4.0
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
N 180 -200 160 -200 {lab=CLS}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l1 lab=CLS}
N 220 -230 220 -260 {lab=VDD}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l2 lab=VDD}
N 220 -200 320 -200 {lab=VDD}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l3 lab=VDD}
N 220 -170 220 -140 {lab=SUP}
C {devices/lab_pin.sym} 220 -140 0 1 {name=l4 lab=SUP}
T {4.0/0.15: over twice the driver pull-up, so the wordline rise slows little} 140 -125 0 0 0.2 0.2 {}
