* ------------------------------------------------------------------
* replica_column.sp    replica bitline, wordline driver and detector
* ------------------------------------------------------------------

.subckt replica_column RWLEN CLS PREB RWL RBL_DET VDD VSS

* replica wordline, driven and loaded like a decoded wordline
xrwn  RWLEN VDD VDD RWLB VDD VSS nand3
xrwh  CLS   RSUP VDD wl_header
xrwd  RWLB  CLS  RSUP RWL VDD VSS wl_driver
crwl RWL VSS 8f


* replica bitline, 1 discharging cell and 15 idle cells
xpre RBL RBLB PREB VDD precharge
xrc0   RBL RBLB RWL VDD VSS replica_cell
xrd1   RBL RBLB VSS VDD VSS bitcell
xrd2   RBL RBLB VSS VDD VSS bitcell
xrd3   RBL RBLB VSS VDD VSS bitcell
xrd4   RBL RBLB VSS VDD VSS bitcell
xrd5   RBL RBLB VSS VDD VSS bitcell
xrd6   RBL RBLB VSS VDD VSS bitcell
xrd7   RBL RBLB VSS VDD VSS bitcell
xrd8   RBL RBLB VSS VDD VSS bitcell
xrd9   RBL RBLB VSS VDD VSS bitcell
xrd10  RBL RBLB VSS VDD VSS bitcell
xrd11  RBL RBLB VSS VDD VSS bitcell
xrd12  RBL RBLB VSS VDD VSS bitcell
xrd13  RBL RBLB VSS VDD VSS bitcell
xrd14  RBL RBLB VSS VDD VSS bitcell
xrd15  RBL RBLB VSS VDD VSS bitcell
crbl  RBL  VSS 4.8f
crblb RBLB VSS 4.8f

* The rest of the wordline load. These cells share one precharged dummy
* bitline pair, so they draw charge and not a steady current while RWL
* is high.
xrl1   DBL DBLB RWL VDD VSS bitcell
xrl2   DBL DBLB RWL VDD VSS bitcell
xrl3   DBL DBLB RWL VDD VSS bitcell
xrl4   DBL DBLB RWL VDD VSS bitcell
xrl5   DBL DBLB RWL VDD VSS bitcell
xrl6   DBL DBLB RWL VDD VSS bitcell
xrl7   DBL DBLB RWL VDD VSS bitcell
xrl8   DBL DBLB RWL VDD VSS bitcell
xrl9   DBL DBLB RWL VDD VSS bitcell
xrl10  DBL DBLB RWL VDD VSS bitcell
xrl11  DBL DBLB RWL VDD VSS bitcell
xrl12  DBL DBLB RWL VDD VSS bitcell
xrl13  DBL DBLB RWL VDD VSS bitcell
xrl14  DBL DBLB RWL VDD VSS bitcell
xrl15  DBL DBLB RWL VDD VSS bitcell

xdpre  DBL DBLB PREB VDD precharge

* replica data line behind an open mux, loaded like DL
xrmx0 RBL  RBLB RDL RDLB VDD VSS VDD VSS column_mux
xrmx1 VDD  VDD  RDL RDLB VSS VDD VDD VSS column_mux
xrmx2 VDD  VDD  RDL RDLB VSS VDD VDD VSS column_mux
xrmx3 VDD  VDD  RDL RDLB VSS VDD VDD VSS column_mux
xrpdl RDL  RDLB PREB VDD precharge
xrwr  RDL  RDLB VSS VSS VDD VSS write_driver
xrsa  RDL  RDLB VSS RSAO VDD VSS sense_amp
crdl  RDL  VSS 3f
crdlb RDLB VSS 3f

* detector, tripping below mid-supply so the replica discharge is a
* large share of the time from RWL to SAE
xdet  RBL RBL_DET VDD VSS detector
cdet  RBL_DET VSS 8f

.ends replica_column
