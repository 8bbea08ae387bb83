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
at tt unless another corner is given. D1 was found later, and its
figure is from the extracted group in the run that Design failures,
section 14, names.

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
     - None is needed; signoff notes that the configuration's limits
       are its own.
     - signoff/column_group.toml, of kind analog, with the five locked
       corners and its own sense_time row.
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
     - Locked rows at those corners, and the crossings record (fs at
       -40 C, sf at 105 C and the others of the plan).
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
     - Replaced in the second round (R1 and R3 below): RWL comes from
       a tap of the dummy decode path, the inverters once added behind
       the detector are gone, and SAE rises as the mux isolates the
       data lines, so code 0 splits near the sense amplifier's offset.
     - split and access at every corner (CI).
   * - B2
     - high
     - A weak cell at ss_cold split 85 mV at code 1, and every sample
       chose one code.
     - The unit capacitors are now 6.0 um with transmission gate
       switches, and samples stop the search at codes 0 and 1 (R3).
     - bl_split and the first_code rows (CI); the trim range record.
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
     - The search stops at the first passing code and now runs on the
       column slice, and the pattern bench sets minutes = 45.
     - The pattern run times in the CI record.
   * - B5
     - medium
     - A fault aimed at the checkerboard reran 75 minutes.
     - The planted fault (sense-amplifier inputs swapped in the layout
       script) is aimed at sense_errors, the drawn group's own sense
       bench on its extracted netlist, five runs of 30 ns (0.3
       CPU-minutes in all at the five corners in the CI run of
       2026-12-26).
     - The fault entries in signoff/column_group.toml.
   * - B6
     - low
     - A 3.0 um pitch fits a logic-rule cell only with shared p
       diffusion.
     - Wire loads use a 3.3 um column pitch.
     - The drawn column_group, 13.2 um wide (signoff/column_group.toml).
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
     - The slice is the macro's own netlist with most of the array
       left out: the real control (ICLK, dummy decode path, column
       select), row decoder, replica column and all four column
       groups, every cell of the two columns of words 63 and 60 in
       group 3, the far row in every other column, and the array's
       wire loads.
     - split at every corner and sample.
   * - D1
     - high
     - supply_current passes only on the hand-written group: the drawn
       group drew 0.452 mA at tt (Design failures, section 14).
     - None yet; the timing loop is to be reworked for the drawn loads.
     - None in CI; signoff/pending, drawn_loads.

3 Second round
--------------

The second review read the first whole-macro circuit and re-ran its
split and access benches (the specification's design review, second
round). Its nine cases, R1 to R9, are kept in the following table with
the circuit or bench change made for each and the run that covers it.
Figures marked CI come from the CI run of 2026-12-25 (clean clone of
commit 47eac79), on the schematic array with the extracted column
group in the access bench, and on the schematic elsewhere.

.. list-table::
   :header-rows: 1
   :widths: 6 30 38 26

   * - Id
     - Failing case
     - Fix
     - Test or run that covers it
   * - R1
     - The replica did not replicate: RWL rose from ICLK before the
       precharge let go, and RBL_DET fired before the wordline rose,
       so the window from wordline to SAE was the difference of two
       long gate chains (86 mV in ss_cold sample 3).
     - RWLEN is tapped from the first stage of the dummy decode path
       and drives a NAND3, a header and a wordline driver like a
       decoded row, loaded by 15 access gates on a precharged dummy
       bitline pair and the wordline wire. The replica bitline holds
       one replica cell, 15 idle cells and the bitline wire, and its
       data line runs through an open mux and three closed ones to a
       precharge, a write driver and a sense amplifier, like DL. The
       detector (pfet 3.36 um, nfet 6.72 um) trips below mid-supply.
       The two inverters once added behind the detector are gone.
     - access prints rwl_to_sae_ns, replica_ns and replica_share at
       every corner, judged by the replica_share row (at least a
       third). That row is not met at every corner; see
       signoff/pending. A second attempt, with a shorter SAE gate and
       a larger detector, raised the share above a third but let SAE
       rise before the mux closed and widened the mismatch spread of
       the window, so it was not kept. A third, with the SAE
       inverters kept and widened, left the share under a third at
       ss_cold and sf_cold (Design failures, section 12).
   * - R2
     - SAE did not close the wordline, and the precharge returned
       before the wordline fell.
     - DONE of group 0 drops the column select through one NAND2 and
       raises CLS through two; CLS turns on each driver's close nfet
       and turns off the shared header, and resets ICLK. PREB is a
       NAND2 of NOR2(ICLK, RWL) and NOR2(end of the dummy path, WEN),
       so the precharge returns only after all of them are low.
     - rows wl_close (at most 0.25 ns) and precharge_gap (at least 0)
       of the access bench at every corner (CI).
   * - R3
     - The trim decided nothing: every sample passed code 0.
     - SAE now rises as the mux isolates the data lines, so the split is frozen at SAE and code 0 sits near the sense
       amplifier's offset (Design failures, section 10). The trim's
       first stage, its transmission gate switches and its 6.0 um
       unit capacitors set the step (Design failures, sections 8
       and 9).
     - rows first_code_reserve (at most 4) at every corner and
       first_code_spread (sigma at least 0.2) at tt, 40 samples each
       (CI); the trim range record.
   * - R4
     - A failed operating point left the EN flip-flop metastable; a
       lost write was reported as a split of -378 mV.
     - Every run starts from the cleared state by initial conditions
       on every flip-flop, sense amplifier latch and cell (on the
       extracted group's flat names where it is drawn), with gmin
       stepping at once. A run whose log shows failed gmin or source
       stepping, or an initial condition on a node that does not
       exist, fails. Every run checks that ICLK rose at each access
       edge and that each addressed cell holds its data afterwards.
     - unit tests of the runner; every bench of the whole macro and
       the slice.
   * - R5
     - The search and the functional runs used the default
       truncation error, which placed the wordline 50 ps late.
     - The search runs at the timing runs' trtol of 0.5. The pattern
       run keeps the default; a comparison against a 10 ps step at tt
       and ss_cold (22 cycles) changed no decision, also when repeated
       on this circuit. With device bypass the same runs gave 0 wrong
       bits again.
     - the comparisons in the README (Simulator settings).
   * - R6
     - No bench could see a destructive read.
     - The pattern bench checks every cell's storage nodes at its
       end. The split bench reads the far cell (word 63) twice after
       writing it.
     - pattern at every corner; split at every corner and sample.
   * - R7
     - CI took 77 minutes and 498 CPU-minutes.
     - The search reads two far-row words with no writes, on the
       column slice also for the whole-macro benches; the split bench
       measures both bits in one run of four cycles; the power run and
       the code-7 access run are shorter, and every run of the command
       benches sets device bypass. CI prints the CPU time of each
       bench.
     - the CPU record in the README. The budget of 240 CPU-minutes is
       not met (signoff/pending).
   * - R8
     - The data lines of group 0 stood at 2.03 V for about 300 ps
       after SAE fell at tt.
     - Path found: when SAE falls while the mux holds DL isolated, the
       sense amplifier's input pair (4/0.5 um) couples the rising tail
       and internal nodes into its gates through the gate-to-channel
       capacitance, and nothing holds DL until the precharge returns.
       SAE rising kicks DL down the same way. No circuit change: the
       lift ends when the precharge returns.
     - the access bench prints the peak, r8_dl_peak_v, at every corner
       (CI).
   * - R9
     - In a write the high data line is held only by a 0.42 um pfet,
       and the old 0 dragged the high bitline to about 0.88 V.
     - The high side was not changed. The write pulse is held at
       twice the far cell's flip time or more.
     - rows write_pulse_ratio (at least 2, 40 samples, every corner)
       and write_margin (40 samples, every corner) (CI).

In the CI run of 2026-12-25 (clean clone of commit 47eac79), the rows
of these cases gave the following.
R1: replica_share 0.287 at tt, 0.253 at ss_cold, 0.318 at ff_hot,
0.336 at fs_hot and 0.248 at sf_cold, so it is met at fs_hot only.
R2: wl_close -0.16 to -0.05 ns (the wordline falls before SAE has
risen, because CLS is two gates from DONE and SAE six) and
precharge_gap 0.62 to 1.21 ns, both met at every corner. R3:
first_code_reserve at most 2 and first_code_spread 0.48 at tt. R8: the
data lines peaked at 2.03 V at tt and 2.24 V at ff_hot. R9:
write_pulse_ratio 2.03 or more in 199 of 200 samples (fs_hot lowest),
and write_time 0.62 ns at fs_hot. R7: 106 minutes and 706 CPU-minutes.
