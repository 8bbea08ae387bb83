.. ------------------------------------------------------------------
.. design_review.rst    review cases of the plan and how they stand
.. ------------------------------------------------------------------

Design review
=============

1 Scope
-------

The plan was reviewed by reading and hand calculation before any
circuit was drawn, and a second review added two cases later (S1 and
S2 below). The table keeps each case as it applies to the circuit now
built. Figures are from the schematic runs named in the last column,
at tt unless another corner is given.

2 Cases
-------

The cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Test or run that covers it
   * - O1
     - high
     - Reading word 0 and then writing word 4 (same column, opposite
       data) wrote into word 0, because ICLK opened the wordline while
       the decoders still held the old address.
     - The wordline enable WLEN follows ICLK through a dummy decode
       path (two inverters, a NAND2 and the WLEN driver), and the
       column select and write enable are gated by WLEN.
     - smoke reads word 0, writes word 4 with the opposite data in
       the next cycle and reads word 0 back. pattern does the same.
   * - O2
     - high
     - A code-1 split of 130 mV passed code 0 in every sample and
       left 88 mV at ss_cold for a weak cell.
     - Handled with B1 and B2.
     - bl_split at five corners and 40 samples.
   * - O3
     - medium
     - Thresholds compared at two temperatures cannot tell a fresh
       mismatch draw from the same one.
     - Every ngspice run of a sample (search and measurement) prints
       the delvto of the farthest cell's left pull-down, and the bench
       fails when two runs differ.
     - access, pattern, power and split print every run's value.
   * - O4
     - rejected
     - The column_group configuration was said to need a locked
       limits file of its own name.
     - None is needed. That configuration is not built yet.
     - Pending with the drawn column_group.
   * - L1
     - high
     - A write left ICLK set, because the reset came from a gated SAE.
     - ICLK is reset by the ungated DONE of group 0, through the write
       extension in writes. Only SAE is gated by the read select RD.
     - smoke and the power_up row of the project's own.
   * - L2
     - high
     - Large code steps pushed access at code 7 past 4.0 ns.
     - Access is held at code 7 by a row of the project's own.
     - access_code7 row of the project's own.
   * - L3
     - medium
     - The skewed corners sat at their mild temperatures, and the
       kit's sf and fs sections are the reverse of their comments.
     - The locked corners fs_hot and sf_cold are used.
     - Locked rows at those corners. The crossing runs (fs at -40 C,
       sf at 105 C and the others of the plan) have not been run yet.
   * - L4
     - medium
     - A search of function alone never used a code above 1.
     - Handled with B1 and B2.
     - bl_split.
   * - L5
     - medium
     - A TRIM change on a launching edge gave a read at the new code
       or a runt SAE, and code 7 plus one wrapped to 0.
     - TRIM is captured in input flip-flops with the other inputs, and
       the stored code saturates at 7.
     - The saturation is tested in the search tests. The sequencer and
       its bench are not built yet.
   * - B1
     - high
     - A 1.1 ns wordline-to-SAE path discharged the bitline fully at
       every code.
     - RWL starts at ICLK and leads the decoded wordline by the dummy
       decode path, and the code steps are delays of known picoseconds.
       The code-0 split is still open. To hold 100 mV at the stored
       code in every sample, two inverters were added behind the
       replica detector (see the design failures), and code 0 now
       splits about 160 mV in the slice and 230 mV in the whole macro
       at tt, far above the 0 to 50 mV that the plan aims at.
     - split and access at every corner. bl_split is not met yet. One
       ss_cold sample split 86 mV, and one sf_cold sample read its far
       cell wrong, both at the stored code 1 (CI run of 2026-12-25).
   * - B2
     - high
     - A weak cell at ss_cold split 85 mV at code 1, and every sample
       chose one code.
     - Each code step now adds 64 to 106 ps at tt (3.0/1.0 um unit
       capacitors). This case is still open, because every sample run
       so far stops the search at code 0, so the first passing codes
       cannot size the range.
     - bl_split. The make target that records every sample's first
       passing code is not built yet (pending as trim_range).
   * - B3
     - high
     - An input pair sized from the bare matching constant gave 13.7 mV
       of offset alone.
     - Input pair 4/0.5 um and latch pairs 2/0.3 um.
     - sa_offset_sigma (7.34 mV at tt over 40 samples).
   * - B4
     - high
     - The search inside the pattern bench pushed the run past a
       30-minute time-out.
     - The search stops at the first passing code, and the pattern
       bench sets minutes = 45.
     - The pattern run times in the CI record.
   * - B5
     - medium
     - A fault aimed at the checkerboard reran 75 minutes.
     - The planted fault (sense-amplifier inputs swapped) is aimed at
       rw_typical, the 2-minute smoke run at tt.
     - The fault entry in signoff/draintimer.toml.
   * - B6
     - low
     - A 3.0 um pitch fits a logic-rule cell only with shared p
       diffusion.
     - Wire loads use a 3.3 um column pitch.
     - The drawn column_group's width, when it is drawn.
   * - S1
     - high
     - With no setup or hold given and every bench holding inputs for
       2 ns, a macro behind ordinary flip-flops could lose an access
       or capture the next address.
     - The port table gives 0.5 ns setup and 0.1 ns hold. EN is
       captured in a flip-flop whose output is ICLK, so nothing is
       gated by EN directly. The case did fail at first (a hold race
       at ss, see the design failures), and every input now passes
       four inverters before its flip-flop.
     - input_window row at every corner (control block), and smoke,
       pattern and access, which drive every input valid only from
       0.5 ns before to 0.1 ns after the CLK edge, with the complement
       outside that window.
   * - S2
     - high
     - A split bench of cells, column group and replica only, with WL
       and RWL driven by the bench, leaves out the decode path that
       sets the split.
     - The slice holds the real control (ICLK, dummy decode path,
       column select), row decoder, replica column, one full column
       group and its four columns of 16 cells, with equivalent loads
       for the parts of the macro that it leaves out.
     - split at every corner and sample.
