* ------------------------------------------------------------------
* control.sp    input flip-flops, internal clock and decode timing
* ------------------------------------------------------------------

.subckt control CLK EN WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 TRIM0 TRIM1 TRIM2
+ DONE0 ICLK PREB WLEN WEN RD SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
+ AQ2 AQ3 AQ4 AQ5 DQ0 DQ1 DQ2 DQ3 TQ0 TQ1 TQ2 VDD VSS

* ------------------------------------------------------------------
* Clock tree
* ------------------------------------------------------------------

xck1  CLK  CLKB VDD VSS inverter
xck2a CLKB CLKI VDD VSS inverter
xck2b CLKB CLKI VDD VSS inverter
xck2c CLKB CLKI VDD VSS inverter
xck2d CLKB CLKI VDD VSS inverter
cclk  CLKI VSS 10f

* ------------------------------------------------------------------
* Input flip-flops
* ------------------------------------------------------------------
* ICLK is the EN flip-flop itself, so it is set only by a CLK edge and
* its clock-to-Q matches the address flip-flops that it must follow.

xfen EN    CLKI RST ICLK VDD VSS dff
xfwe WE    CLKI VSS WEQ  VDD VSS dff
xfa0 A0    CLKI VSS AQ0  VDD VSS dff
xfa1 A1    CLKI VSS AQ1  VDD VSS dff
xfa2 A2    CLKI VSS AQ2  VDD VSS dff
xfa3 A3    CLKI VSS AQ3  VDD VSS dff
xfa4 A4    CLKI VSS AQ4  VDD VSS dff
xfa5 A5    CLKI VSS AQ5  VDD VSS dff
xfd0 DIN0  CLKI VSS DQ0  VDD VSS dff
xfd1 DIN1  CLKI VSS DQ1  VDD VSS dff
xfd2 DIN2  CLKI VSS DQ2  VDD VSS dff
xfd3 DIN3  CLKI VSS DQ3  VDD VSS dff
xft0 TRIM0 CLKI VSS TQ0  VDD VSS dff
xft1 TRIM1 CLKI VSS TQ1  VDD VSS dff
xft2 TRIM2 CLKI VSS TQ2  VDD VSS dff

* ------------------------------------------------------------------
* Precharge release
* ------------------------------------------------------------------

xpb1  ICLK  ICLKB VDD VSS inverter
xpb1b ICLK  ICLKB VDD VSS inverter
xpb2a ICLKB PREB  VDD VSS inverter
xpb2b ICLKB PREB  VDD VSS inverter
xpb2c ICLKB PREB  VDD VSS inverter
xpb2d ICLKB PREB  VDD VSS inverter
xpb2e ICLKB PREB  VDD VSS inverter
xpb2f ICLKB PREB  VDD VSS inverter
cpreb PREB  VSS 12f

* ------------------------------------------------------------------
* Dummy decode path
* ------------------------------------------------------------------
* A copy of the address path (complement inverter, predecode NAND2 and
* inverter) plus one inverter of margin, so WLEN rises only after the
* predecoded address has settled.

xdm1  ICLK  DM1  VDD VSS inverter
xdm2  DM1   DM2  VDD VSS inverter
xdm3  DM2   VDD  DM3 VDD VSS nand2
xdm4a DM3   WLEN VDD VSS inverter
xdm4b DM3   WLEN VDD VSS inverter
xdm4c DM3   WLEN VDD VSS inverter
cwlen WLEN  VSS 8f

* ------------------------------------------------------------------
* Column select
* ------------------------------------------------------------------

xca0  AQ0 AQ0B VDD VSS inverter
xca1  AQ1 AQ1B VDD VSS inverter
xcp0n AQ0B AQ1B C0B VDD VSS nand2
xcp1n AQ0  AQ1B C1B VDD VSS nand2
xcp2n AQ0B AQ1  C2B VDD VSS nand2
xcp3n AQ0  AQ1  C3B VDD VSS nand2
xcp0i C0B C0 VDD VSS inverter
xcp1i C1B C1 VDD VSS inverter
xcp2i C2B C2 VDD VSS inverter
xcp3i C3B C3 VDD VSS inverter
xcs0n C0 WLEN SELB0 VDD VSS nand2
xcs1n C1 WLEN SELB1 VDD VSS nand2
xcs2n C2 WLEN SELB2 VDD VSS nand2
xcs3n C3 WLEN SELB3 VDD VSS nand2
xcs0a SELB0 SEL0 VDD VSS inverter
xcs0b SELB0 SEL0 VDD VSS inverter
xcs1a SELB1 SEL1 VDD VSS inverter
xcs1b SELB1 SEL1 VDD VSS inverter
xcs2a SELB2 SEL2 VDD VSS inverter
xcs2b SELB2 SEL2 VDD VSS inverter
xcs3a SELB3 SEL3 VDD VSS inverter
xcs3b SELB3 SEL3 VDD VSS inverter
csel0  SEL0  VSS 8f
csel1  SEL1  VSS 8f
csel2  SEL2  VSS 8f
csel3  SEL3  VSS 8f
cselb0 SELB0 VSS 8f
cselb1 SELB1 VSS 8f
cselb2 SELB2 VSS 8f
cselb3 SELB3 VSS 8f

* ------------------------------------------------------------------
* Write enable and read select
* ------------------------------------------------------------------

xwen1  WEQ  WLEN WENB VDD VSS nand2
xwen2a WENB WEN  VDD VSS inverter
xwen2b WENB WEN  VDD VSS inverter
cwen   WEN  VSS  8f
xrd    WEQ  RD   VDD VSS inverter
crd    RD   VSS  8f

* ------------------------------------------------------------------
* ICLK reset
* ------------------------------------------------------------------
* A read ends on DONE of group 0. A write ends on DONE delayed by the
* extension chain, which must exceed twice the flip time at fs_hot.

xext1  DONE0 E1   VDD VSS inverter
xext2  E1    E2   VDD VSS inverter
xext3  E2    E3   VDD VSS inverter
xext4  E3    E4   VDD VSS inverter
xext5  E4    E5   VDD VSS inverter
xext6  E5    E6   VDD VSS inverter
xext7  E6    E7   VDD VSS inverter
xext8  E7    E8   VDD VSS inverter
xext9  E8    E9   VDD VSS inverter
xext10 E9    E10  VDD VSS inverter
xext11 E10   E11  VDD VSS inverter
xext12 E11   E12  VDD VSS inverter
xext13 E12   E13  VDD VSS inverter
xext14 E13   E14  VDD VSS inverter
xext15 E14   E15  VDD VSS inverter
xext16 E15   E16  VDD VSS inverter
xext17 E16   DEXTB VDD VSS inverter
xrst1  DONE0 RD   RSTRB VDD VSS nand2
xrst2  RSTRB DEXTB RST  VDD VSS nand2

.ends control
