* ------------------------------------------------------------------
* control.sp    input flip-flops, internal clock and decode timing
* ------------------------------------------------------------------

.subckt control CLK EN WE A0 A1 A2 A3 A4 A5 DIN0 DIN1 DIN2 DIN3 TRIM0 TRIM1 TRIM2
+ DONE0 RWL ICLK PREB WLEN RWLEN CLS WEN RD SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3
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
* Input delay
* ------------------------------------------------------------------
* Four inverters on every input match the clock tree and the flip-flop's
* own clock inverter, so an input may change at the CLK edge itself.

xiden1      EN       EN_1     VDD VSS inverter
xiden2      EN_1     EN_2     VDD VSS inverter
xiden3      EN_2     EN_3     VDD VSS inverter
xiden4      EN_3     EN_D     VDD VSS inverter
xidwe1      WE       WE_1     VDD VSS inverter
xidwe2      WE_1     WE_2     VDD VSS inverter
xidwe3      WE_2     WE_3     VDD VSS inverter
xidwe4      WE_3     WE_D     VDD VSS inverter
xida01      A0       A0_1     VDD VSS inverter
xida02      A0_1     A0_2     VDD VSS inverter
xida03      A0_2     A0_3     VDD VSS inverter
xida04      A0_3     A0_D     VDD VSS inverter
xida11      A1       A1_1     VDD VSS inverter
xida12      A1_1     A1_2     VDD VSS inverter
xida13      A1_2     A1_3     VDD VSS inverter
xida14      A1_3     A1_D     VDD VSS inverter
xida21      A2       A2_1     VDD VSS inverter
xida22      A2_1     A2_2     VDD VSS inverter
xida23      A2_2     A2_3     VDD VSS inverter
xida24      A2_3     A2_D     VDD VSS inverter
xida31      A3       A3_1     VDD VSS inverter
xida32      A3_1     A3_2     VDD VSS inverter
xida33      A3_2     A3_3     VDD VSS inverter
xida34      A3_3     A3_D     VDD VSS inverter
xida41      A4       A4_1     VDD VSS inverter
xida42      A4_1     A4_2     VDD VSS inverter
xida43      A4_2     A4_3     VDD VSS inverter
xida44      A4_3     A4_D     VDD VSS inverter
xida51      A5       A5_1     VDD VSS inverter
xida52      A5_1     A5_2     VDD VSS inverter
xida53      A5_2     A5_3     VDD VSS inverter
xida54      A5_3     A5_D     VDD VSS inverter
xiddin01    DIN0     DIN0_1   VDD VSS inverter
xiddin02    DIN0_1   DIN0_2   VDD VSS inverter
xiddin03    DIN0_2   DIN0_3   VDD VSS inverter
xiddin04    DIN0_3   DIN0_D   VDD VSS inverter
xiddin11    DIN1     DIN1_1   VDD VSS inverter
xiddin12    DIN1_1   DIN1_2   VDD VSS inverter
xiddin13    DIN1_2   DIN1_3   VDD VSS inverter
xiddin14    DIN1_3   DIN1_D   VDD VSS inverter
xiddin21    DIN2     DIN2_1   VDD VSS inverter
xiddin22    DIN2_1   DIN2_2   VDD VSS inverter
xiddin23    DIN2_2   DIN2_3   VDD VSS inverter
xiddin24    DIN2_3   DIN2_D   VDD VSS inverter
xiddin31    DIN3     DIN3_1   VDD VSS inverter
xiddin32    DIN3_1   DIN3_2   VDD VSS inverter
xiddin33    DIN3_2   DIN3_3   VDD VSS inverter
xiddin34    DIN3_3   DIN3_D   VDD VSS inverter
xidtrim01   TRIM0    TRIM0_1  VDD VSS inverter
xidtrim02   TRIM0_1  TRIM0_2  VDD VSS inverter
xidtrim03   TRIM0_2  TRIM0_3  VDD VSS inverter
xidtrim04   TRIM0_3  TRIM0_D  VDD VSS inverter
xidtrim11   TRIM1    TRIM1_1  VDD VSS inverter
xidtrim12   TRIM1_1  TRIM1_2  VDD VSS inverter
xidtrim13   TRIM1_2  TRIM1_3  VDD VSS inverter
xidtrim14   TRIM1_3  TRIM1_D  VDD VSS inverter
xidtrim21   TRIM2    TRIM2_1  VDD VSS inverter
xidtrim22   TRIM2_1  TRIM2_2  VDD VSS inverter
xidtrim23   TRIM2_2  TRIM2_3  VDD VSS inverter
xidtrim24   TRIM2_3  TRIM2_D  VDD VSS inverter

* ------------------------------------------------------------------
* Input flip-flops
* ------------------------------------------------------------------
* ICLK is the EN flip-flop itself, so it is set only by a CLK edge and
* its clock-to-Q matches the address flip-flops that it must follow.

xfen  EN_D     CLKI CLS  ICLK  VDD VSS dff
xfwe  WE_D     CLKI VSS  WEQ   VDD VSS dff
xfa0  A0_D     CLKI VSS  AQ0   VDD VSS dff
xfa1  A1_D     CLKI VSS  AQ1   VDD VSS dff
xfa2  A2_D     CLKI VSS  AQ2   VDD VSS dff
xfa3  A3_D     CLKI VSS  AQ3   VDD VSS dff
xfa4  A4_D     CLKI VSS  AQ4   VDD VSS dff
xfa5  A5_D     CLKI VSS  AQ5   VDD VSS dff
xfd0  DIN0_D   CLKI VSS  DQ0   VDD VSS dff
xfd1  DIN1_D   CLKI VSS  DQ1   VDD VSS dff
xfd2  DIN2_D   CLKI VSS  DQ2   VDD VSS dff
xfd3  DIN3_D   CLKI VSS  DQ3   VDD VSS dff
xft0  TRIM0_D  CLKI VSS  TQ0   VDD VSS dff
xft1  TRIM1_D  CLKI VSS  TQ1   VDD VSS dff
xft2  TRIM2_D  CLKI VSS  TQ2   VDD VSS dff

* ------------------------------------------------------------------
* Precharge
* ------------------------------------------------------------------
* ICLK releases the precharge at once. It returns only when ICLK, the
* replica wordline, the end of the dummy decode path and WEN are all
* low, so the bitlines are never pulled up under an open row or mux.

xpx1a ICLK  RWL   PRX1 VDD VSS nor2
xpx1b ICLK  RWL   PRX1 VDD VSS nor2
xpx2a DMD   WEN   PRX2 VDD VSS nor2
xpx2b DMD   WEN   PRX2 VDD VSS nor2
xpba  PRX1  PRX2  PREB VDD VSS nand2
xpbb  PRX1  PRX2  PREB VDD VSS nand2
xpbc  PRX1  PRX2  PREB VDD VSS nand2
xpbd  PRX1  PRX2  PREB VDD VSS nand2
xpbe  PRX1  PRX2  PREB VDD VSS nand2
xpbf  PRX1  PRX2  PREB VDD VSS nand2
cpreb PREB  VSS 12f

* ------------------------------------------------------------------
* Dummy decode path
* ------------------------------------------------------------------
* RWLEN is tapped after one inverter, so the replica wordline leads the
* decoded one by the rest of this path. The lead covers the gates of the
* sense-enable path (detector, code-0 trim delay, SAE gate) and most of
* the replica discharge, so the wordline opens shortly before SAE.

xdm1  ICLK  DM1  VDD VSS inverter
xdm2  DM1   DM2  VDD VSS inverter
xdl1  DM2   DL1  VDD VSS delay_cell
xdl2  DL1   DL2  VDD VSS delay_cell
xdl3  DL2   DL3  VDD VSS delay_cell
xdl4  DL3   DL4  VDD VSS inverter
xdl5  DL4   DL5  VDD VSS inverter
xdl6  DL5   DL6  VDD VSS inverter
xdl7  DL6   DL7  VDD VSS inverter
xdl8  DL7   DL8  VDD VSS inverter
xdl9  DL8   DL9  VDD VSS inverter
xdl10 DL9   DL10 VDD VSS inverter
xdl11 DL10  DL11 VDD VSS inverter
xdl12 DL11  DMD  VDD VSS inverter
xdm3  DMD   VDD  DM3 VDD VSS nand2

xwle1 DM3   WLEN  VDD VSS inverter
xwle2 DM3   WLEN  VDD VSS inverter
xwle3 DM3   WLEN  VDD VSS inverter
cwlen WLEN  VSS 8f
xrwle DM1   RWLEN VDD VSS inverter

* Separate enable for the column select and write enable, so their
* inputs do not slow the wordlines. It closes on the write extension.
xwlc1 DM3   DEXT  WLENC VDD VSS nor2
xwlc2 DM3   DEXT  WLENC VDD VSS nor2
xwlc3 DM3   DEXT  WLENC VDD VSS nor2
cwlenc WLENC VSS 8f

* ------------------------------------------------------------------
* Column select
* ------------------------------------------------------------------
* SELB drives the wide mux pfets of four groups, so six NAND3 share it.
* In a read RSTRB turns the mux pfets off two gates after DONE0, with
* SAE, so the data lines hold the split that the sense amplifier sees.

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
xcs0n  C0 WLENC RSTRB SELB0 VDD VSS nand3
xcs0m  C0 WLENC RSTRB SELB0 VDD VSS nand3
xcs0o  C0 WLENC RSTRB SELB0 VDD VSS nand3
xcs0p  C0 WLENC RSTRB SELB0 VDD VSS nand3
xcs0q  C0 WLENC RSTRB SELB0 VDD VSS nand3
xcs0r  C0 WLENC RSTRB SELB0 VDD VSS nand3
xcs1n  C1 WLENC RSTRB SELB1 VDD VSS nand3
xcs1m  C1 WLENC RSTRB SELB1 VDD VSS nand3
xcs1o  C1 WLENC RSTRB SELB1 VDD VSS nand3
xcs1p  C1 WLENC RSTRB SELB1 VDD VSS nand3
xcs1q  C1 WLENC RSTRB SELB1 VDD VSS nand3
xcs1r  C1 WLENC RSTRB SELB1 VDD VSS nand3
xcs2n  C2 WLENC RSTRB SELB2 VDD VSS nand3
xcs2m  C2 WLENC RSTRB SELB2 VDD VSS nand3
xcs2o  C2 WLENC RSTRB SELB2 VDD VSS nand3
xcs2p  C2 WLENC RSTRB SELB2 VDD VSS nand3
xcs2q  C2 WLENC RSTRB SELB2 VDD VSS nand3
xcs2r  C2 WLENC RSTRB SELB2 VDD VSS nand3
xcs3n  C3 WLENC RSTRB SELB3 VDD VSS nand3
xcs3m  C3 WLENC RSTRB SELB3 VDD VSS nand3
xcs3o  C3 WLENC RSTRB SELB3 VDD VSS nand3
xcs3p  C3 WLENC RSTRB SELB3 VDD VSS nand3
xcs3q  C3 WLENC RSTRB SELB3 VDD VSS nand3
xcs3r  C3 WLENC RSTRB SELB3 VDD VSS nand3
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

xwen1  WEQ  WLENC WENB VDD VSS nand2
xwen2a WENB WEN  VDD VSS inverter
xwen2b WENB WEN  VDD VSS inverter
cwen   WEN  VSS  8f
xrd    WEQ  RD   VDD VSS inverter
crd    RD   VSS  8f

* ------------------------------------------------------------------
* ICLK reset and write extension
* ------------------------------------------------------------------
* The extension must exceed twice the flip time at fs_hot.

xext1  DONE0 E1   VDD VSS delay_cell
xext2  E1    E2   VDD VSS delay_cell
xext3  E2    E3   VDD VSS delay_cell
xext4  E3    DEXT VDD VSS inverter
xext5  DEXT  DEXTB VDD VSS inverter

* CLS closes the wordlines and resets ICLK, two gates after DONE0 in a
* read. It loads 17 drivers and two headers, so eight NAND2 drive it, and
* their own first stage is kept apart from the twelve select gates.
xrst1a DONE0 RD    RSTRB VDD VSS nand2
xrst1b DONE0 RD    RSTRB VDD VSS nand2
xrst1c DONE0 RD    RSTRB VDD VSS nand2
xrst1d DONE0 RD    RSTRB VDD VSS nand2
xrst1e DONE0 RD    RSTRB VDD VSS nand2
xrst1f DONE0 RD    RSTRB VDD VSS nand2
xrcl1a DONE0 RD    RCLB  VDD VSS nand2
xrcl1b DONE0 RD    RCLB  VDD VSS nand2
xrcl1c DONE0 RD    RCLB  VDD VSS nand2
xrst2a RCLB  DEXTB CLS   VDD VSS nand2
xrst2b RCLB  DEXTB CLS   VDD VSS nand2
xrst2c RCLB  DEXTB CLS   VDD VSS nand2
xrst2d RCLB  DEXTB CLS   VDD VSS nand2
xrst2e RCLB  DEXTB CLS   VDD VSS nand2
xrst2f RCLB  DEXTB CLS   VDD VSS nand2
xrst2g RCLB  DEXTB CLS   VDD VSS nand2
xrst2h RCLB  DEXTB CLS   VDD VSS nand2
ccls   CLS   VSS   8f

.ends control
