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
sample's mismatch but at 1.80 V and 27 C.

This record covers 2 samples at tt only. The full record of 40 samples at
tt, ss_cold, ff_hot, fs_hot, sf_cold has not been run.

2 Fit
-----

The fit at each corner is given in the following table. The smallest split
is the lowest dv_mv of the corner's samples, each at its stored code with
the far cell holding the worse of 1 and 0.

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
     -
     -
     -
     -
     - no fit
     -
     - 0 samples printed a code, too few to fit

3 First passing codes
---------------------

The first passing code of every sample is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 10

   * - Sample
     - tt
   * - 1
     - failed
   * - 2
     - failed

4 Failed samples and rows
-------------------------

The following samples printed no complete result and are left out of the
fit.

- tt sample 1: first_code is printed 0 times, not once; the log ends with: split: ngspice run search_code0 failed: Error: incomplete or empty netlist

- tt sample 2: first_code is printed 0 times, not once; the log ends with: split: ngspice run search_code0 failed: Error: incomplete or empty netlist

signoff judged the split row as follows.

- ``row bl_split, not measured: 2 of 2 runs gave no value: at tt sample 1, the command of bench split exited with 1: split: ngspice run search_code0 failed: Error: incomplete or empty netlist; see build/trim_range/tt/spec/split/tt_sample_1/command.log``

- ``signoff sim ended with status 1 at tt``

5 Run
-----

The runs were made by ``benches/trim_range.py`` on 2026-12-25, at commit
f103020, in 0.1 CPU-minutes, with the following commands.

::

   signoff sim signoff/draintimer.toml split --corner tt --samples 2 -j 2 --out build/trim_range/tt
