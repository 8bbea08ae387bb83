* ------------------------------------------------------------------
* draintimer.sp    64 x 4 SRAM macro with replica sense timing
* ------------------------------------------------------------------

.subckt draintimer CLK EN WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3
+ TRIM0 TRIM1 TRIM2 DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS

xctl CLK EN WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 TRIM0 TRIM1 TRIM2
+ DONE0 RWL ICLK PREB WLEN RWLEN CLS WEN RD SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
+ AQ2 AQ3 AQ4 AQ5 DQ0 DQ1 DQ2 DQ3 TQ0 TQ1 TQ2 VDD VSS control

xdec AQ2 AQ3 AQ4 AQ5 WLEN CLS
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD VSS row_decoder

xrep RWLEN CLS PREB RWL RBL_DET VDD VSS replica_column

xarr BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7
+ BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD VSS array

* one group for each data bit, group 0 next to the decoder
xg0 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3
+ PREB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
+ DQ0 WEN RD RBL_DET TQ0 TQ1 TQ2 DONE0 DOUT0 VDD VSS column_group
xg1 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7
+ PREB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
+ DQ1 WEN RD RBL_DET TQ0 TQ1 TQ2 DONE1 DOUT1 VDD VSS column_group
xg2 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11
+ PREB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
+ DQ2 WEN RD RBL_DET TQ0 TQ1 TQ2 DONE2 DOUT2 VDD VSS column_group
xg3 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15
+ PREB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
+ DQ3 WEN RD RBL_DET TQ0 TQ1 TQ2 DONE3 DOUT3 VDD VSS column_group

.ends draintimer
