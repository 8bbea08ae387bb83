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

* Bitlines follow phase, which ramps from 0 to 4 in the write
* transient and holds 1 (both at vdd) in the DC sweeps.
bbl      bl       0        v = v(vdd) * min(1, abs(v(phase) - 2))
bblb     blb      0        v = v(vdd) * min(1, min(v(phase), 4 - v(phase)))
vphase   phase    0        dc 0 pwl(0 0 40u 4)

* The write transient starts from the state that its bitlines hold
* (BLB low), because from an unset cell its operating point needed
* gmin stepping at ss_cold. The DC sweeps ignore it.
.ic v(xcell.q)={vdd} v(xcell.qb)=0

* ------------------------------------------------------------------
* Storage node forcing
* ------------------------------------------------------------------
* The butterfly is taken on the cell's own six devices. One storage
* node is held at a time and the other is read as the output of the
* half cell that it drives. The force follows level and the supply
* only. A force that followed the other storage node closed a loop in
* which Newton settled on false points with a storage node far below
* ground at ss_cold, and the curves then crossed many times.
* A forcing resistor of 1e15 ohm leaves its node free.

vlevel   level    0        0
bforce   force    0        v = v(vdd) * v(level)
rforceq  force    xcell.q  1e15
rforceqb force    xcell.qb 1e15

.control
save v(xcell.q) v(xcell.qb) v(bl) v(blb) v(vdd) v(phase) v(force)
set polydegree = 1

* butterfly sweep, fractions of vdd
let low         = -0.05
let high        = 1.05
let step        = 5e-4
let down        = -step
let expected    = floor((high - low) / step + 1.5)
let grid_points = 4001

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

* ------------------------------------------------------------------
* Read butterfly
* ------------------------------------------------------------------
* Wordline high and both bitlines at vdd. The read margin is the side
* of the largest square between the two curves, as in "Static-noise
* margin analysis of MOS SRAM cells" (Seevinck, List and Lohstroh,
* IEEE JSSC, 1987). The square's diagonal lies on a line of constant
* q - qb, so each curve is put on a scale of q - qb and the side is
* the difference of their q at equal q - qb. The force runs 5 % past
* both rails, so both stable crossings are inside the common scale.

* The free node of a sweep settles only to within reltol, about 1 mV
* at the default, which is as large as a step and can fold q - qb
* back. The sweeps therefore run at a tighter reltol, after the write
* transient so that it keeps the default.
alter vphase dc = 1
option reltol = 1e-6

* right half, q held
alter rforceq  = 1e-3
dc vlevel $&low $&high $&step
let right_u     = v(xcell.q) - v(xcell.qb)
let right_q     = v(xcell.q)
let right_error = vecmax(abs(v(xcell.q) - v(force)))
let right_rise  = vecmin(right_u[1, length(right_u) - 1] - right_u[0, length(right_u) - 2])
let right_count = length(right_u)
setscale right_u

* left half, qb held, swept down so that its q - qb rises too
alter rforceq  = 1e15
alter rforceqb = 1e-3
dc vlevel $&high $&low $&down
let left_u     = v(xcell.q) - v(xcell.qb)
let left_q     = v(xcell.q)
let left_error = vecmax(abs(v(xcell.qb) - v(force)))
let left_rise  = vecmin(left_u[1, length(left_u) - 1] - left_u[0, length(left_u) - 2])
let left_count = length(left_u)
setscale left_u

* sweep checks
let complete  = (dc1.right_count = expected) * (dc2.left_count = expected)
let held      = (dc1.right_error lt 1e-4) * (dc2.left_error lt 1e-4)
let monotonic = (dc1.right_rise gt 0) * (dc2.left_rise gt 0)

if complete = 0
  echo "read_margin: a butterfly sweep stopped short of $&expected points"
else
  if held = 0
    echo "read_margin: a forced storage node strayed more than 0.1 mV from its force"
  else
    if monotonic = 0
      echo "read_margin: q - qb does not rise monotonically along a butterfly sweep, so the curves cannot be compared"
    else
      * common scale of q - qb
      let left_lowest   = dc2.left_u[0]
      let right_lowest  = dc1.right_u[0]
      let left_highest  = dc2.left_u[dc2.left_count - 1]
      let right_highest = dc1.right_u[dc1.right_count - 1]
      let lowest  = left_lowest * (left_lowest ge right_lowest) + right_lowest * (left_lowest lt right_lowest)
      let highest = left_highest * (left_highest le right_highest) + right_highest * (left_highest gt right_highest)
      setplot new
      let grid = dc2.lowest + (dc2.highest - dc2.lowest) * vector(grid_points) / (grid_points - 1)
      setscale grid
      let side = interpolate(dc1.right_q) - interpolate(dc2.left_q)

      * crossings of the two curves
      let points    = length(side)
      let index     = vector(points - 1)
      let above     = side gt 0
      let change    = abs(above[1, points - 1] - above[0, points - 2])
      let crossings = mean(change) * length(change)

      * Three crossings are two stable points and the metastable one
      * between them. The lobes lie either side of the middle crossing.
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
    end
  end
end

* analysis CPU time, for the CI record
rusage time
.endc

.end
