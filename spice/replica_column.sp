* ------------------------------------------------------------------
* replica_column.sp    replica bitline, wordline driver and detector
* ------------------------------------------------------------------
* The replica wordline is driven through the same NAND3 and driver as a
* decoded wordline, so it leads the wordline by the dummy decode path.

.subckt replica_column ICLK PREB RBL_DET VDD VSS

* replica wordline driver
xrwn ICLK VDD VDD RWLB VDD VSS nand3
xrwa RWLB RWL VDD VSS inverter
xrwb RWLB RWL VDD VSS inverter
crwl RWL VSS 8f

* replica bitline, 2 discharging cells and 14 idle cells
xpre RBL RBLB PREB VDD precharge
xrc0  RBL RBLB RWL VDD VSS replica_cell
xrc1  RBL RBLB RWL VDD VSS replica_cell
xrd2  RBL RBLB VSS VDD VSS bitcell
xrd3  RBL RBLB VSS VDD VSS bitcell
xrd4  RBL RBLB VSS VDD VSS bitcell
xrd5  RBL RBLB VSS VDD VSS bitcell
xrd6  RBL RBLB VSS VDD VSS bitcell
xrd7  RBL RBLB VSS VDD VSS bitcell
xrd8  RBL RBLB VSS VDD VSS bitcell
xrd9  RBL RBLB VSS VDD VSS bitcell
xrd10 RBL RBLB VSS VDD VSS bitcell
xrd11 RBL RBLB VSS VDD VSS bitcell
xrd12 RBL RBLB VSS VDD VSS bitcell
xrd13 RBL RBLB VSS VDD VSS bitcell
xrd14 RBL RBLB VSS VDD VSS bitcell
xrd15 RBL RBLB VSS VDD VSS bitcell
crbl  RBL  VSS 5f
crblb RBLB VSS 5f

* detector, then two inverters of delay so code 1 splits over 100 mV
* at ss_cold, and two in parallel to drive the four trim delays
xdet1 RBL  DET1    VDD VSS inverter
xdet2 DET1 DET2    VDD VSS inverter
xdeta DET2 RBL_DET VDD VSS inverter
xdetb DET2 RBL_DET VDD VSS inverter
cdet RBL_DET VSS 8f

.ends replica_column
