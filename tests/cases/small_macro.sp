* ------------------------------------------------------------------
* small_macro.sp    miniature macro netlist for the slice tests
* ------------------------------------------------------------------
* The levels keep the real port list of draintimer but hold only a few
* cells, so the tests can follow every net by hand.

.subckt draintimer CLK EN WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3
+ TRIM0 TRIM1 TRIM2 DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS
xctl CLK EN WE DONE0 ICLK PREB WLEN VDD VSS control
xdec WLEN WL0 WL1 WL15 VDD VSS row_decoder
xrep ICLK PREB RBL_DET VDD VSS replica_column
xarr BL0 BLB0 BL12 BLB12 BL15 BLB15 WL0 WL1 WL15 VDD VSS array
xg0 BL0 BLB0 PREB RBL_DET DONE0 DOUT0 VDD VSS column_group
xg3 BL12 BLB12 PREB RBL_DET DONE3 DOUT3 VDD VSS column_group
.ends draintimer

.subckt control CLK EN WE DONE0 ICLK PREB WLEN VDD VSS
xfen EN CLK DONE0 ICLK VDD VSS dff
xpb ICLK PREB VDD VSS inverter
xwl PREB WLEN VDD VSS inverter
.ends control

.subckt row_decoder WLEN WL0 WL1 WL15 VDD VSS
xd0 WLEN WL0 VDD VSS inverter
xd1 WLEN WL1 VDD VSS inverter
xd15 WLEN WL15 VDD VSS inverter
.ends row_decoder

.subckt replica_column ICLK PREB RBL_DET VDD VSS
xrwl ICLK RWL VDD VSS inverter
xrc0 RBL RBLB RWL VDD VSS bitcell
xdeta RBL RBL_DET VDD VSS inverter
xdetb RBL RBL_DET VDD VSS inverter
crbl RBL VSS 5f
.ends replica_column

.subckt column_group BL BLB PREB RBL_DET DONE DOUT VDD VSS
xtrim RBL_DET DONE VDD VSS inverter
xsa BL BLB DONE DOUT VDD VSS sense_amp
.ends column_group

.subckt array BL0 BLB0 BL12 BLB12 BL15 BLB15 WL0 WL1 WL15 VDD VSS
xc0_0 BL0 BLB0 WL0 VDD VSS bitcell
xc1_0 BL0 BLB0 WL1 VDD VSS bitcell
xc1_12 BL12 BLB12 WL1 VDD VSS bitcell
xc15_15 BL15 BLB15 WL15 VDD VSS bitcell
xc1_15 BL15 BLB15 WL1 VDD VSS bitcell
cbl12 BL12 VSS 4.8f
cwl1 WL1 VSS 8f
.ends array

.subckt bitcell BL BLB WL VDD VSS
xmpdl Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xmaxl BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends bitcell

.subckt inverter A Y VDD VSS
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends inverter

.subckt dff D CLK R Q VDD VSS
xmn S1 CLK M1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends dff

.subckt sense_amp INP INN SAE DOUT VDD VSS
xmn Q SAE QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends sense_amp
