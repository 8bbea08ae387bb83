.. ------------------------------------------------------------------
.. crossings.rst    written by benches/crossings.py
.. ------------------------------------------------------------------

Crossings of the operating ranges
=================================

1 Conditions
------------

The five sign-off corners pair each process with one end of the supply and
temperature ranges. Before the corners are closed, the shortest bench of
each block also runs once at the combinations that they leave out. The macro
holds no resistor or capacitor of the kit, so no crossing sets the passives
against the transistors. The crossings are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 14

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
   * - ss_hot_1v62
     - ss
     - 1.62
     - 105
   * - ff_cold_1v62
     - ff
     - 1.62
     - -40
   * - ff_hot_1v62
     - ff
     - 1.62
     - 105
   * - fs_cold_1v62
     - fs
     - 1.62
     - -40
   * - sf_hot_1v98
     - sf
     - 1.98
     - 105

2 Results
---------

Every figure below is from schematic transistors with the kit's combined
models and estimated wire loads. The offset bench ran two mismatch samples,
the fewest that signoff takes, and its cell gives the lower and the upper of
the two. Every other bench ran without mismatch. A run that gave no figure
is marked failed. The figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 12 18 12 12 12 12 12

   * - Block
     - Bench
     - Row
     - ss_hot_1v62
     - ff_cold_1v62
     - ff_hot_1v62
     - fs_cold_1v62
     - sf_hot_1v98
   * - control
     - input_window
     - input_window (bits)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - sense_amp
     - offset
     - sa_offset_samples (mV)
     - -8.301 to 10.06
     - -7.715 to 10.25
     - -11.04 to 9.473
     - -5.566 to 9.082
     - -7.324 to 12.01
   * - macro
     - smoke
     - rw_crossing (bits)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - power-up
     - power_up
     - power_up (ns)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - bitcell
     - margins
     - read_margin (mV)
     - 401.6
     - 377.7
     - 346.5
     - 448.3
     - 353.5
   * - bitcell
     - margins
     - write_margin (mV)
     - 456.4
     - 579.5
     - 561.9
     - 388.3
     - 860.6

3 Misses and failures
---------------------

Every block ran at every crossing and met every row of the crossing
configuration.

4 Run
-----

The runs were made by benches/crossings.py on 2026-12-26, at commits
6117902, 83d46f3 and e001153, in 108.8 CPU-minutes, with the following
commands.

::

   signoff sim crossings/draintimer.toml input_window --corner ss_hot_1v62,ff_cold_1v62,ff_hot_1v62,fs_cold_1v62,sf_hot_1v98 -j 3 --out build/crossings/input_window
   signoff sim crossings/draintimer.toml offset --corner ss_hot_1v62,ff_cold_1v62,ff_hot_1v62,fs_cold_1v62,sf_hot_1v98 -j 3 --out build/crossings/offset --samples 2
   signoff sim crossings/draintimer.toml smoke --corner ss_hot_1v62,ff_cold_1v62,ff_hot_1v62,fs_cold_1v62,sf_hot_1v98 -j 3 --out build/crossings/smoke
   signoff sim crossings/draintimer.toml power_up --corner ss_hot_1v62,ff_cold_1v62,ff_hot_1v62,fs_cold_1v62,sf_hot_1v98 -j 3 --out build/crossings/power_up
   signoff sim crossings/draintimer.toml margins --corner ss_hot_1v62,ff_cold_1v62,ff_hot_1v62,fs_cold_1v62,sf_hot_1v98 -j 3 --out build/crossings/margins
