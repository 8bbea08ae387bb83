* ------------------------------------------------------------------
* ideal_bitcell.sp    behavioural bitcell with known margins
* ------------------------------------------------------------------
* Each inverter is a clamped straight line of slope -gain through
* (threshold, vdd/2), with its own threshold and high level, driving
* its node through 10k. An access device only pulls its node down
* towards the bitline, with conductance access.

* A glitch adds a narrow bump of that height to the right inverter's
* output at q = 1.5 V, which folds its curve back. A leak loads q to
* VSS. Both are off at their defaults.

.subckt bitcell BL BLB WL VDD VSS
bleft   left   VSS  v = min({left_high}, max(0, {vdd} / 2 - {gain} * (v(qb) - {left_threshold})))
rleft   left   q    10k
bright  right  VSS  v = min({vdd}, max(0, {vdd} / 2 - {gain} * (v(q) - {right_threshold})))
+                       + {glitch} * exp(-pow((v(q) - 1.5) / 0.01, 2))
rright  right  qb   10k
baccl   q      BL   i = {access} * v(WL) / {vdd} * max(0, v(q) - v(BL))
baccr   qb     BLB  i = {access} * v(WL) / {vdd} * max(0, v(qb) - v(BLB))
rleak   q      VSS  {leak}
cq      q      VSS  1f
cqb     qb     VSS  1f
.ends
