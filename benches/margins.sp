bitcell read and write margins

* ------------------------------------------------------------------
* margins.sp    bitcell static noise and write margins
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Cell and bias
* ------------------------------------------------------------------

vsupply  vdd      0        {vdd}
vwl      wl       0        {vdd}
xcell    bl       blb      wl       vdd      0        bitcell

* Bitlines follow phase, which holds 1 (both at vdd) in the DC sweeps
* and ramps from 0 to 4 in the write transient. The operating point
* of a transient takes the DC value, which is set to 0 before it.
bbl      bl       0        v = v(vdd) * min(1, abs(v(phase) - 2))
bblb     blb      0        v = v(vdd) * min(1, min(v(phase), 4 - v(phase)))
vphase   phase    0        dc 1 pwl(0 0 40u 4)
vskew    skew     0        0

* ------------------------------------------------------------------
* Half-cell forcing
* ------------------------------------------------------------------
* The butterfly is taken on the cell's own six devices. One storage
* node is forced at a time, so the other is the output of the half
* cell that it drives. The force holds q - qb = vdd * skew, so both
* sweeps land on the same 45-degree lines and the side of a square
* between the curves is the difference of their q at equal skew.
* A forcing resistor of 1e15 ohm leaves its node free.

bforceq  forceq   0        v = v(xcell.qb) + v(vdd) * v(skew)
bforceqb forceqb  0        v = v(xcell.q) - v(vdd) * v(skew)
rforceq  forceq   xcell.q  1e15
rforceqb forceqb  xcell.qb 1e15

.control
save v(xcell.q) v(xcell.qb) v(bl) v(blb) v(vdd) v(phase) v(skew)

* ------------------------------------------------------------------
* Read butterfly
* ------------------------------------------------------------------
* Wordline high and both bitlines at vdd. The sweep runs past
* q - qb = +/-vdd, so both stable crossings are inside it.

alter rforceq  = 1e-3
dc vskew -1.2 1.2 1e-3
let right_q = v(xcell.q)

alter rforceq  = 1e15
alter rforceqb = 1e-3
dc vskew -1.2 1.2 1e-3
let side = dc1.right_q - v(xcell.q)

* crossings of the two curves
let points    = length(side)
let index     = vector(points - 1)
let above     = side gt 0
let change    = abs(above[1, points - 1] - above[0, points - 2])
let crossings = mean(change) * length(change)

* Three crossings are two stable points and the metastable one between
* them. The lobes lie either side of the middle crossing.
if crossings = 3
  let first  = vecmin(change * index + (1 - change) * points)
  let last   = vecmax(change * index)
  let middle = mean(change * index) * length(change) - first - last
  let span   = vector(points)
  let lobe_a = vecmax(abs(side) * (span gt first) * (span le middle))
  let lobe_b = vecmax(abs(side) * (span gt middle) * (span le last))
  let read_lobe_a_mv = 1000 * lobe_a
  let read_lobe_b_mv = 1000 * lobe_b
  let smaller = lobe_a le lobe_b
  let read_margin_mv = 1000 * (lobe_a * smaller + lobe_b * (1 - smaller))
  print read_lobe_a_mv read_lobe_b_mv read_margin_mv
else
  echo "read_margin: the butterfly curves cross $&crossings times, not 3, so the cell does not hold two states in a read"
end

* ------------------------------------------------------------------
* Write trip
* ------------------------------------------------------------------
* The write margin is the highest low-side bitline voltage at which
* the cell still flips, with the wordline and the other bitline at
* vdd. Phase ramps over 40 us and drives the bitlines as follows:
*   0 to 1   BLB rises from 0 with BL at vdd, which writes q high
*   1 to 2   BL falls to 0, q must flip low
*   2 to 3   BL rises back to vdd
*   3 to 4   BLB falls to 0, q must flip high
* The trip is the highest bitline voltage among the flipped points of
* a falling phase, which is the first of them.

* The bitlines are ramped in a transient because a DC sweep of BLB
* from 0 left the held state for the metastable branch at 0.62 V (tt).
* The 10 ns step resolves 1.8 mV of bitline.

alter rforceqb = 1e15
alter vphase dc = 0
tran 10n 40u 0 10n
let state   = v(xcell.q) - v(xcell.qb)
let phase   = v(phase)
let holds   = vecmin((state gt 0) + (phase lt 0.9) + (phase gt 1)) gt 0
let cleared = vecmin((state lt 0) + (phase lt 2.9) + (phase gt 3)) gt 0

let falling_bl  = (phase gt 1) * (phase le 2)
let falling_blb = phase gt 3
let flips_low   = vecmax(falling_bl * (state lt 0) * (v(bl) gt 0))
let flips_high  = vecmax(falling_blb * (state gt 0) * (v(blb) gt 0))

if holds = 0
  echo "write_margin: writing q high from BLB at 0 left q low, so the cell cannot be written"
else
  if flips_low = 0
    echo "write_margin: q did not flip low before BL fell to 0"
  else
    if cleared = 0
      echo "write_margin: q did not stay low after BL returned to vdd"
    else
      if flips_high = 0
        echo "write_margin: q did not flip high before BLB fell to 0"
      else
        let write_low_mv    = 1000 * vecmax(falling_bl * (state lt 0) * v(bl))
        let write_high_mv   = 1000 * vecmax(falling_blb * (state gt 0) * v(blb))
        let lower           = write_low_mv le write_high_mv
        let write_margin_mv = write_low_mv * lower + write_high_mv * (1 - lower)
        print write_low_mv write_high_mv write_margin_mv
      end
    end
  end
end

* analysis CPU time, for the CI record
rusage time
.endc

.end
