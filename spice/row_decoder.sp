* ------------------------------------------------------------------
* row_decoder.sp    predecoded 4-to-16 row decoder and drivers
* ------------------------------------------------------------------

.subckt row_decoder A2 A3 A4 A5 WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD VSS

* address complements
xi2 A2 A2B VDD VSS inverter
xi3 A3 A3B VDD VSS inverter
xi4 A4 A4B VDD VSS inverter
xi5 A5 A5B VDD VSS inverter

* low predecoder, A3 A2
xl0n A2B A3B L0B VDD VSS nand2
xl1n A2  A3B L1B VDD VSS nand2
xl2n A2B A3  L2B VDD VSS nand2
xl3n A2  A3  L3B VDD VSS nand2
xl0i L0B L0 VDD VSS inverter
xl1i L1B L1 VDD VSS inverter
xl2i L2B L2 VDD VSS inverter
xl3i L3B L3 VDD VSS inverter

* high predecoder, A5 A4
xh0n A4B A5B H0B VDD VSS nand2
xh1n A4  A5B H1B VDD VSS nand2
xh2n A4B A5  H2B VDD VSS nand2
xh3n A4  A5  H3B VDD VSS nand2
xh0i H0B H0 VDD VSS inverter
xh1i H1B H1 VDD VSS inverter
xh2i H2B H2 VDD VSS inverter
xh3i H3B H3 VDD VSS inverter

* predecode lines run the height of the array, 42 um
cl0 L0 VSS 6f
cl1 L1 VSS 6f
cl2 L2 VSS 6f
cl3 L3 VSS 6f
ch0 H0 VSS 6f
ch1 H1 VSS 6f
ch2 H2 VSS 6f
ch3 H3 VSS 6f

* row gates and wordline drivers, two inverters in parallel each
xr0n  L0 H0 WLEN WLB0  VDD VSS nand3
xr0a  WLB0  WL0  VDD VSS inverter
xr0b  WLB0  WL0  VDD VSS inverter
xr1n  L1 H0 WLEN WLB1  VDD VSS nand3
xr1a  WLB1  WL1  VDD VSS inverter
xr1b  WLB1  WL1  VDD VSS inverter
xr2n  L2 H0 WLEN WLB2  VDD VSS nand3
xr2a  WLB2  WL2  VDD VSS inverter
xr2b  WLB2  WL2  VDD VSS inverter
xr3n  L3 H0 WLEN WLB3  VDD VSS nand3
xr3a  WLB3  WL3  VDD VSS inverter
xr3b  WLB3  WL3  VDD VSS inverter
xr4n  L0 H1 WLEN WLB4  VDD VSS nand3
xr4a  WLB4  WL4  VDD VSS inverter
xr4b  WLB4  WL4  VDD VSS inverter
xr5n  L1 H1 WLEN WLB5  VDD VSS nand3
xr5a  WLB5  WL5  VDD VSS inverter
xr5b  WLB5  WL5  VDD VSS inverter
xr6n  L2 H1 WLEN WLB6  VDD VSS nand3
xr6a  WLB6  WL6  VDD VSS inverter
xr6b  WLB6  WL6  VDD VSS inverter
xr7n  L3 H1 WLEN WLB7  VDD VSS nand3
xr7a  WLB7  WL7  VDD VSS inverter
xr7b  WLB7  WL7  VDD VSS inverter
xr8n  L0 H2 WLEN WLB8  VDD VSS nand3
xr8a  WLB8  WL8  VDD VSS inverter
xr8b  WLB8  WL8  VDD VSS inverter
xr9n  L1 H2 WLEN WLB9  VDD VSS nand3
xr9a  WLB9  WL9  VDD VSS inverter
xr9b  WLB9  WL9  VDD VSS inverter
xr10n L2 H2 WLEN WLB10 VDD VSS nand3
xr10a WLB10 WL10 VDD VSS inverter
xr10b WLB10 WL10 VDD VSS inverter
xr11n L3 H2 WLEN WLB11 VDD VSS nand3
xr11a WLB11 WL11 VDD VSS inverter
xr11b WLB11 WL11 VDD VSS inverter
xr12n L0 H3 WLEN WLB12 VDD VSS nand3
xr12a WLB12 WL12 VDD VSS inverter
xr12b WLB12 WL12 VDD VSS inverter
xr13n L1 H3 WLEN WLB13 VDD VSS nand3
xr13a WLB13 WL13 VDD VSS inverter
xr13b WLB13 WL13 VDD VSS inverter
xr14n L2 H3 WLEN WLB14 VDD VSS nand3
xr14a WLB14 WL14 VDD VSS inverter
xr14b WLB14 WL14 VDD VSS inverter
xr15n L3 H3 WLEN WLB15 VDD VSS nand3
xr15a WLB15 WL15 VDD VSS inverter
xr15b WLB15 WL15 VDD VSS inverter

.ends row_decoder
