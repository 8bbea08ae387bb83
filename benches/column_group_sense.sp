column_group sense enable to DOUT with 100 mV on a bitline pair

* ------------------------------------------------------------------
* column_group_sense.sp    SAE to DOUT of one column group
* ------------------------------------------------------------------
* Three reads of column 0 at trim code 0: BL0 high, then BLB0 high,
* then BL0 high again, so DOUT falls in the second and rises in the
* third whatever state it powered up in.

.param tr = 100p
.param split = 0.1

* ------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------

vsup   vsource  0        {vdd}
rsup   vsource  vlead    1
lsup   vlead    vdd      1n
cdec   vdd      0        100p

* ------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------

.subckt bench_buffer in out vdd vss
xp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 mid in  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* precharge off, column 0 selected and the detector fired in each read
vpreb  src_preb  0 pulse(0 {vdd} 2n {tr} {tr} 4.5n 10n)
vsel   src_sel   0 pulse(0 {vdd} 2n {tr} {tr} 4n 10n)
vselb  src_selb  0 pulse({vdd} 0 2n {tr} {tr} 4n 10n)
vdet   src_det   0 pulse(0 {vdd} 3n {tr} {tr} 3n 10n)
vrd    src_rd    0 {vdd}

xbpreb src_preb preb    vdd 0 bench_buffer
xbsel  src_sel  sel0    vdd 0 bench_buffer
xbselb src_selb selb0   vdd 0 bench_buffer
xbdet  src_det  rbl_det vdd 0 bench_buffer
xbrd   src_rd   rd      vdd 0 bench_buffer

* ------------------------------------------------------------------
* Bitlines
* ------------------------------------------------------------------
* Column 0 is held by sources behind 2 kohm, which pull one line down
* by the split after the precharge lets go. The other columns float
* on their precharge, as unselected columns do.

vbl    bl_src   0 pwl(0 {vdd} 12.2n {vdd} {12.2n+tr} {vdd-split} 16.5n {vdd-split} {16.5n+tr} {vdd})
vblb   blb_src  0 pwl(0 {vdd} 2.2n {vdd} {2.2n+tr} {vdd-split} 6.5n {vdd-split} {6.5n+tr} {vdd}
+                     22.2n {vdd} {22.2n+tr} {vdd-split} 26.5n {vdd-split} {26.5n+tr} {vdd})
rbl    bl_src   bl0   2k
rblb   blb_src  blb0  2k
cbl0   bl0   0 15f
cblb0  blb0  0 15f
cbl1   bl1   0 15f
cblb1  blb1  0 15f
cbl2   bl2   0 15f
cblb2  blb2  0 15f
cbl3   bl3   0 15f
cblb3  blb3  0 15f

* ------------------------------------------------------------------
* Device under test and loads
* ------------------------------------------------------------------

xdut bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 preb sel0 0 0 0 selb0 vdd vdd vdd
+    0 0 rd rbl_det 0 0 0 done dout vdd 0 column_group

xloadp doutb dout vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xloadn doutb dout 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cout   dout  0 10f
cdone  done  0 5f

* ------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------

.tran 5p 30n
.save v(dout) v(xdut.sae) v(bl0) v(blb0)

.meas tran t_fall trig v(xdut.sae) val={vdd/2} td=12n rise=1 targ v(dout) val={vdd/2} td=12n fall=1
.meas tran t_rise trig v(xdut.sae) val={vdd/2} td=22n rise=1 targ v(dout) val={vdd/2} td=22n rise=1
.meas tran sae_to_dout_ns param='max(t_fall, t_rise) * 1e9'

* DOUT after the BL read must be low, after the BLB read high
.meas tran dout_after_bl  find v(dout) at=17n
.meas tran dout_after_blb find v(dout) at=27n
.meas tran wrong_reads param='(dout_after_bl > vdd / 2 ? 1 : 0) + (dout_after_blb < vdd / 2 ? 1 : 0)'

* prints the analysis CPU time, for the CI record
.option acct

.end
