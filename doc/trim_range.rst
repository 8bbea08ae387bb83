.. ------------------------------------------------------------------
.. trim_range.rst    written by benches/trim_range.py
.. ------------------------------------------------------------------

Trim range
==========

1 Sizing rule
-------------

The tester stores the first passing trim code plus one. The eight codes must
cover 4 sigma of the first passing codes, fitted as a normal distribution at
each corner, with 2 codes to spare under code 7. The 4-sigma point must
therefore lie at or below code 4. Each sample is one mismatch draw of the
split bench on the column slice (schematic transistors, the kit's
statistical models), whose trim search runs at the corner's process and the
sample's mismatch but at 1.80 V and 27 C, and reads the far row's word 63
holding 1 and word 60 holding 0.

2 Fit
-----

The fit at each corner is given in the following table. The smallest split
is the lowest dv_mv of the corner's samples, each at its stored code and the
worse of word 63 holding 1 and word 60 holding 0.

.. list-table::
   :header-rows: 1
   :widths: 10 8 8 8 10 10 10 24

   * - Corner
     - Samples
     - Mean
     - Sigma
     - 4-sigma point
     - At most 4
     - Highest code
     - Smallest split (mV)
   * - tt
     - 40
     - 0.650
     - 0.483
     - 2.58
     - yes
     - 1
     - 152.1 (sample 30, code 1)
   * - ss_cold
     - 40
     - 0.325
     - 0.474
     - 2.22
     - yes
     - 1
     - 112.0 (sample 4, code 1)
   * - ff_hot
     - 40
     - 0.975
     - 0.577
     - 3.28
     - yes
     - 2
     - 256.6 (sample 18, code 1)
   * - fs_hot
     - 40
     - 0.150
     - 0.362
     - 1.60
     - yes
     - 1
     - 105.3 (sample 26, code 1)
   * - sf_cold
     - 39
     - 1.282
     - 0.560
     - 3.52
     - yes
     - 2
     - 292.9 (sample 14, code 1)

3 First passing codes
---------------------

The first passing code of every sample is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 10 10 10 10 10

   * - Sample
     - tt
     - ss_cold
     - ff_hot
     - fs_hot
     - sf_cold
   * - 1
     - 0
     - 0
     - 1
     - 0
     - 1
   * - 2
     - 1
     - 1
     - 2
     - 0
     - 2
   * - 3
     - 1
     - 0
     - 1
     - 0
     - failed
   * - 4
     - 1
     - 0
     - 1
     - 0
     - 1
   * - 5
     - 0
     - 0
     - 1
     - 0
     - 1
   * - 6
     - 1
     - 1
     - 1
     - 0
     - 2
   * - 7
     - 1
     - 0
     - 1
     - 0
     - 1
   * - 8
     - 0
     - 0
     - 0
     - 0
     - 1
   * - 9
     - 1
     - 0
     - 1
     - 0
     - 1
   * - 10
     - 1
     - 0
     - 1
     - 0
     - 1
   * - 11
     - 1
     - 0
     - 1
     - 0
     - 1
   * - 12
     - 0
     - 0
     - 1
     - 0
     - 1
   * - 13
     - 1
     - 0
     - 1
     - 0
     - 1
   * - 14
     - 0
     - 0
     - 0
     - 0
     - 0
   * - 15
     - 0
     - 0
     - 1
     - 0
     - 1
   * - 16
     - 1
     - 0
     - 1
     - 0
     - 1
   * - 17
     - 0
     - 0
     - 1
     - 0
     - 1
   * - 18
     - 0
     - 0
     - 0
     - 0
     - 1
   * - 19
     - 1
     - 1
     - 2
     - 1
     - 2
   * - 20
     - 0
     - 0
     - 0
     - 0
     - 1
   * - 21
     - 1
     - 0
     - 1
     - 0
     - 1
   * - 22
     - 1
     - 1
     - 1
     - 0
     - 2
   * - 23
     - 0
     - 0
     - 1
     - 0
     - 1
   * - 24
     - 0
     - 0
     - 0
     - 0
     - 1
   * - 25
     - 1
     - 0
     - 1
     - 0
     - 1
   * - 26
     - 1
     - 1
     - 1
     - 0
     - 2
   * - 27
     - 1
     - 1
     - 1
     - 0
     - 2
   * - 28
     - 0
     - 0
     - 0
     - 0
     - 1
   * - 29
     - 1
     - 1
     - 1
     - 1
     - 2
   * - 30
     - 0
     - 0
     - 1
     - 0
     - 1
   * - 31
     - 0
     - 0
     - 0
     - 0
     - 0
   * - 32
     - 1
     - 1
     - 2
     - 1
     - 2
   * - 33
     - 1
     - 1
     - 2
     - 1
     - 2
   * - 34
     - 1
     - 1
     - 2
     - 1
     - 2
   * - 35
     - 1
     - 1
     - 2
     - 1
     - 2
   * - 36
     - 1
     - 1
     - 1
     - 0
     - 2
   * - 37
     - 1
     - 0
     - 1
     - 0
     - 1
   * - 38
     - 1
     - 0
     - 1
     - 0
     - 1
   * - 39
     - 1
     - 0
     - 1
     - 0
     - 1
   * - 40
     - 1
     - 1
     - 1
     - 0
     - 2

4 Failed samples and rows
-------------------------

The following samples printed no complete result and are left out of the
fit.

- sf_cold sample 3: dv_mv is printed 0 times, not once; the log ends with: cpu_s = 352.6

5 Run
-----

The runs are the split bench's of ``signoff run signoff/draintimer.toml``,
run by the project's CI script on a clean clone at commit 47eac79 on
2026-12-25, in 468.3 CPU-minutes. ``benches/trim_range.py --from-run`` wrote
this record from their run folders, without running them again. The CI
script's command was:

::

   bash .ci/run
