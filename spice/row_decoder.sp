* ------------------------------------------------------------------
* row_decoder.sp    predecoded 4-to-16 row decoder and drivers
* ------------------------------------------------------------------

.subckt row_decoder A2 A3 A4 A5 WLEN CLS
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

* Shared driver supply. CLS turns the header off and pulls the open row
* low in one gate, so no driver fights the close.
xhead CLS SUP VDD wl_header

* row gates and wordline drivers
xr0n  L0 H0 WLEN WLB0  VDD VSS nand3
xr0d WLB0  CLS SUP WL0  VDD VSS wl_driver
xr1n  L1 H0 WLEN WLB1  VDD VSS nand3
xr1d WLB1  CLS SUP WL1  VDD VSS wl_driver
xr2n  L2 H0 WLEN WLB2  VDD VSS nand3
xr2d WLB2  CLS SUP WL2  VDD VSS wl_driver
xr3n  L3 H0 WLEN WLB3  VDD VSS nand3
xr3d WLB3  CLS SUP WL3  VDD VSS wl_driver
xr4n  L0 H1 WLEN WLB4  VDD VSS nand3
xr4d WLB4  CLS SUP WL4  VDD VSS wl_driver
xr5n  L1 H1 WLEN WLB5  VDD VSS nand3
xr5d WLB5  CLS SUP WL5  VDD VSS wl_driver
xr6n  L2 H1 WLEN WLB6  VDD VSS nand3
xr6d WLB6  CLS SUP WL6  VDD VSS wl_driver
xr7n  L3 H1 WLEN WLB7  VDD VSS nand3
xr7d WLB7  CLS SUP WL7  VDD VSS wl_driver
xr8n  L0 H2 WLEN WLB8  VDD VSS nand3
xr8d WLB8  CLS SUP WL8  VDD VSS wl_driver
xr9n  L1 H2 WLEN WLB9  VDD VSS nand3
xr9d WLB9  CLS SUP WL9  VDD VSS wl_driver
xr10n L2 H2 WLEN WLB10 VDD VSS nand3
xr10d WLB10 CLS SUP WL10 VDD VSS wl_driver
xr11n L3 H2 WLEN WLB11 VDD VSS nand3
xr11d WLB11 CLS SUP WL11 VDD VSS wl_driver
xr12n L0 H3 WLEN WLB12 VDD VSS nand3
xr12d WLB12 CLS SUP WL12 VDD VSS wl_driver
xr13n L1 H3 WLEN WLB13 VDD VSS nand3
xr13d WLB13 CLS SUP WL13 VDD VSS wl_driver
xr14n L2 H3 WLEN WLB14 VDD VSS nand3
xr14d WLB14 CLS SUP WL14 VDD VSS wl_driver
xr15n L3 H3 WLEN WLB15 VDD VSS nand3
xr15d WLB15 CLS SUP WL15 VDD VSS wl_driver

.ends row_decoder
