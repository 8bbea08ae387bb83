* ------------------------------------------------------------------
* column_group.sp    four columns of periphery with one sense amp
* ------------------------------------------------------------------
* Wire loads are estimates for a 13.2 um wide group, 0.15 fF/um.

.subckt column_group BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3
+ PREB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
+ D WEN RD RBL_DET T0 T1 T2 DONE DOUT VDD VSS

* bitline precharge
xpre0 BL0 BLB0 PREB VDD precharge
xpre1 BL1 BLB1 PREB VDD precharge
xpre2 BL2 BLB2 PREB VDD precharge
xpre3 BL3 BLB3 PREB VDD precharge

* column mux
xmux0 BL0 BLB0 DL DLB SEL0 SELB0 VDD VSS column_mux
xmux1 BL1 BLB1 DL DLB SEL1 SELB1 VDD VSS column_mux
xmux2 BL2 BLB2 DL DLB SEL2 SELB2 VDD VSS column_mux
xmux3 BL3 BLB3 DL DLB SEL3 SELB3 VDD VSS column_mux

* data lines
xpredl DL DLB PREB VDD precharge
xwd DL DLB D WEN VDD VSS write_driver
cdl  DL  VSS 3f
cdlb DLB VSS 3f

* Sense enable, read cycles only. Four more inverters hold SAE back until
* the mux pfets turn off, so the latch sees the split frozen on DL.
xtrim RBL_DET DONE T0 T1 T2 VDD VSS trim_delay
xsaeg DONE  RD    SAEB  VDD VSS nand2
xsaed SAEB  SAED  VDD VSS inverter
xsaee SAED  SAEE  VDD VSS inverter
xsaef SAEE  SAEF  VDD VSS inverter
xsaeh SAEF  SAEH  VDD VSS inverter
xsaei SAEH  SAE   VDD VSS inverter
xsa DL DLB SAE DOUT VDD VSS sense_amp

.ends column_group
