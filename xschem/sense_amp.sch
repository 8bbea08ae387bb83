v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {* ------------------------------------------------------------------
* sense_amp.sch    StrongARM sense amplifier with SR output latch
* ------------------------------------------------------------------} 120 -1100 0 0 0.4 0.4 {}
T {StrongARM latch} 120 -860 0 0 0.5 0.5 {}
T {Output SR latch} 1460 -860 0 0 0.5 0.5 {}
T {DOUT driver} 2660 -860 0 0 0.5 0.5 {}
T {Sizes are W/L in um. Mismatch sigma is delvto from the kit's full expression.} 120 -960 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -720 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 -660 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -300 -600 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} -300 -540 0 0 {name=p4 lab=DOUT}
C {devices/iopin.sym} -300 -480 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 -420 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 -720 0 0 {name=MRSETB
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -720 0 0 {name=l1 lab=SAE}
C {devices/lab_pin.sym} 180 -750 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 180 -690 0 1 {name=l3 lab=setb}
C {devices/lab_pin.sym} 180 -720 0 1 {name=l4 lab=VDD}
T {0.84/0.15: resets setb within 100 ps at ss} 100 -670 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 420 -720 0 0 {name=MPSET
L=0.3
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -720 0 0 {name=l5 lab=resetb}
C {devices/lab_pin.sym} 440 -750 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 440 -690 0 1 {name=l7 lab=setb}
C {devices/lab_pin.sym} 440 -720 0 1 {name=l8 lab=VDD}
T {2/0.3: latch pair, 7.6 mV sigma each} 360 -670 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 820 -720 0 0 {name=MPRESET
L=0.3
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -720 0 0 {name=l9 lab=setb}
C {devices/lab_pin.sym} 840 -750 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 840 -690 0 1 {name=l11 lab=resetb}
C {devices/lab_pin.sym} 840 -720 0 1 {name=l12 lab=VDD}
T {2/0.3: latch pair, 7.6 mV sigma each} 760 -670 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -720 0 0 {name=MRRESETB
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -720 0 0 {name=l13 lab=SAE}
C {devices/lab_pin.sym} 1100 -750 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1100 -690 0 1 {name=l15 lab=resetb}
C {devices/lab_pin.sym} 1100 -720 0 1 {name=l16 lab=VDD}
T {0.84/0.15: resets resetb within 100 ps at ss} 1020 -670 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 420 -480 0 0 {name=MNSET
L=0.3
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -480 0 0 {name=l17 lab=resetb}
C {devices/lab_pin.sym} 440 -510 0 1 {name=l18 lab=setb}
C {devices/lab_pin.sym} 440 -450 0 1 {name=l19 lab=diffp}
C {devices/lab_pin.sym} 440 -480 0 1 {name=l20 lab=VSS}
T {2/0.3: latch pair, 6.2 mV sigma each} 360 -430 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 820 -480 0 0 {name=MNRESET
L=0.3
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -480 0 0 {name=l21 lab=setb}
C {devices/lab_pin.sym} 840 -510 0 1 {name=l22 lab=resetb}
C {devices/lab_pin.sym} 840 -450 0 1 {name=l23 lab=diffn}
C {devices/lab_pin.sym} 840 -480 0 1 {name=l24 lab=VSS}
T {2/0.3: latch pair, 6.2 mV sigma each} 760 -430 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 160 -480 0 0 {name=MRDIFFP
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -480 0 0 {name=l25 lab=SAE}
C {devices/lab_pin.sym} 180 -510 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 180 -450 0 1 {name=l27 lab=diffp}
C {devices/lab_pin.sym} 180 -480 0 1 {name=l28 lab=VDD}
T {0.84/0.15: resets diffp, kills memory} 100 -430 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -480 0 0 {name=MRDIFFN
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -480 0 0 {name=l29 lab=SAE}
C {devices/lab_pin.sym} 1100 -510 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 1100 -450 0 1 {name=l31 lab=diffn}
C {devices/lab_pin.sym} 1100 -480 0 1 {name=l32 lab=VDD}
T {0.84/0.15: resets diffn, kills memory} 1020 -430 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 420 -240 0 0 {name=MINP
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -240 0 0 {name=l33 lab=INP}
C {devices/lab_pin.sym} 440 -270 0 1 {name=l34 lab=diffp}
C {devices/lab_pin.sym} 440 -210 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} 440 -240 0 1 {name=l36 lab=VSS}
T {4/0.5: input pair, 2.8 mV sigma each} 360 -190 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 820 -240 0 0 {name=MINN
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -240 0 0 {name=l37 lab=INN}
C {devices/lab_pin.sym} 840 -270 0 1 {name=l38 lab=diffn}
C {devices/lab_pin.sym} 840 -210 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 840 -240 0 1 {name=l40 lab=VSS}
T {4/0.5: input pair, 2.8 mV sigma each} 760 -190 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 620 -40 0 0 {name=MTAIL
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -40 0 0 {name=l41 lab=SAE}
C {devices/lab_pin.sym} 640 -70 0 1 {name=l42 lab=tail}
C {devices/lab_pin.sym} 640 -10 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 640 -40 0 1 {name=l44 lab=VSS}
T {2/0.15: short tail, fast evaluation} 560 10 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -720 0 0 {name=MPQSET
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -720 0 0 {name=l45 lab=setb}
C {devices/lab_pin.sym} 1520 -750 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1520 -690 0 1 {name=l47 lab=q}
C {devices/lab_pin.sym} 1520 -720 0 1 {name=l48 lab=VDD}
T {0.84/0.15: sets q} 1440 -670 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -720 0 0 {name=MPQHOLD
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -720 0 0 {name=l49 lab=qb}
C {devices/lab_pin.sym} 1780 -750 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 1780 -690 0 1 {name=l51 lab=q}
C {devices/lab_pin.sym} 1780 -720 0 1 {name=l52 lab=VDD}
T {0.84/0.15: holds q} 1700 -670 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -480 0 0 {name=MNQHOLD
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -480 0 0 {name=l53 lab=qb}
C {devices/lab_pin.sym} 1520 -510 0 1 {name=l54 lab=q}
C {devices/lab_pin.sym} 1520 -450 0 1 {name=l55 lab=stackq}
C {devices/lab_pin.sym} 1520 -480 0 1 {name=l56 lab=VSS}
T {1/0.15: series pair, low trip point} 1440 -430 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -280 0 0 {name=MNQSET
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -280 0 0 {name=l57 lab=setb}
C {devices/lab_pin.sym} 1520 -310 0 1 {name=l58 lab=stackq}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1520 -280 0 1 {name=l60 lab=VSS}
T {1/0.15: bottom input, load independent of state} 1440 -230 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -720 0 0 {name=MPQBSET
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 -720 0 0 {name=l61 lab=resetb}
C {devices/lab_pin.sym} 2100 -750 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 2100 -690 0 1 {name=l63 lab=qb}
C {devices/lab_pin.sym} 2100 -720 0 1 {name=l64 lab=VDD}
T {0.84/0.15: sets qb, mirrors q side} 2020 -670 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -720 0 0 {name=MPQBHOLD
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -720 0 0 {name=l65 lab=q}
C {devices/lab_pin.sym} 2360 -750 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 2360 -690 0 1 {name=l67 lab=qb}
C {devices/lab_pin.sym} 2360 -720 0 1 {name=l68 lab=VDD}
T {0.84/0.15: holds qb} 2280 -670 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -480 0 0 {name=MNQBHOLD
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 -480 0 0 {name=l69 lab=q}
C {devices/lab_pin.sym} 2100 -510 0 1 {name=l70 lab=qb}
C {devices/lab_pin.sym} 2100 -450 0 1 {name=l71 lab=stackqb}
C {devices/lab_pin.sym} 2100 -480 0 1 {name=l72 lab=VSS}
T {1/0.15: series pair, low trip point} 2020 -430 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -280 0 0 {name=MNQBSET
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 -280 0 0 {name=l73 lab=resetb}
C {devices/lab_pin.sym} 2100 -310 0 1 {name=l74 lab=stackqb}
C {devices/lab_pin.sym} 2100 -250 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 2100 -280 0 1 {name=l76 lab=VSS}
T {1/0.15: bottom input, load independent of state} 2020 -230 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -720 0 0 {name=MPBUF
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 -720 0 0 {name=l77 lab=q}
C {devices/lab_pin.sym} 2720 -750 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 2720 -690 0 1 {name=l79 lab=doutb}
C {devices/lab_pin.sym} 2720 -720 0 1 {name=l80 lab=VDD}
T {0.84/0.15: light load on q} 2640 -670 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -480 0 0 {name=MNBUF
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2680 -480 0 0 {name=l81 lab=q}
C {devices/lab_pin.sym} 2720 -510 0 1 {name=l82 lab=doutb}
C {devices/lab_pin.sym} 2720 -450 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 2720 -480 0 1 {name=l84 lab=VSS}
T {0.42/0.15: light load on q} 2640 -430 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 3060 -720 0 0 {name=MPOUT
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3040 -720 0 0 {name=l85 lab=doutb}
C {devices/lab_pin.sym} 3080 -750 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 3080 -690 0 1 {name=l87 lab=DOUT}
C {devices/lab_pin.sym} 3080 -720 0 1 {name=l88 lab=VDD}
T {2/0.15: drives 10 fF and one gate} 3000 -670 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 3060 -480 0 0 {name=MNOUT
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3040 -480 0 0 {name=l89 lab=doutb}
C {devices/lab_pin.sym} 3080 -510 0 1 {name=l90 lab=DOUT}
C {devices/lab_pin.sym} 3080 -450 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 3080 -480 0 1 {name=l92 lab=VSS}
T {1/0.15: drives 10 fF and one gate} 3000 -430 0 0 0.2 0.2 {layer=4}
