# draintimer

draintimer is a 64-word by 4-bit SRAM hard macro for SKY130, built from the kit's nfet_01v8 and pfet_01v8 only, for the L0 scratchpad of a small accelerator tile. It runs from one supply of 1.62 to 1.98 V over -40 to 105 C. The array holds 16 wordlines by 16 columns of a 6T bitcell, read and written through a 4:1 column mux, so each data bit owns a group of four columns.

Reads are self-timed. A replica wordline, tapped from the dummy decode path and driven like a wordline, rises after the precharge is off and ahead of the decoded wordline. It opens one replica cell on a replica bitline loaded like a bitline and its data line, and a detector that trips below mid-supply fires as that bitline falls. A 3-bit trimmed delay in each column group then raises sense enable (SAE), and DONE of group 0 closes the wordline and the column select within two gates. A tester search picks each die's trim code.

The macro has no linear feedback amplifier and no self-biased block: every circuit is a logic gate, a latch (the input flip-flops, the bitcells and the sense amplifier's StrongARM and SR latches) or a switch. The power_up row shows the start-up of its latches: after a supply ramp, with CLK low or high and the ICLK and WE flip-flops forced to either state, every wordline, RWL and ICLK is low within one write period.

## 1 Block diagram

The macro is built from the following blocks.

```
   CLK EN WE A[5:0] DIN[3:0] TRIM[2:0]
                 |
        +------------------+  RWLEN    +----------------------------+
        |     control      |---------->| replica_column             |
        | input flip-flops |   CLS     | RWL: NAND3 + wordline      |
        | ICLK set/reset   |---------->| driver, 16 access gates;   |
        | dummy decode     |           | 1 replica + 15 idle cells; |
        | column select    |           | detector -> RBL_DET        |
        | CLS, write ext.  |<-- DONE0 -+----------------------------+
        +------------------+                         | RBL_DET
          | A[5:2] WLEN CLS | SEL WEN RD DIN TRIM    |
          v                 v                        v
 +-------------+   +-----------+   +--------------------------------+
 | row_decoder |-->|   array   |<->| column_group 0..3 (one per bit)|
 | 2x 2-to-4,  | WL| 16 x 16   | BL| precharge, 4:1 mux, write      |
 | 16 drivers  |   | bitcells  |   | driver, trim_delay, SAE driver,|
 | and header  |   |           |   | sense_amp; drawn in Magic      |
 +-------------+   +-----------+   +--------------------------------+
                                                  |
                                               DOUT[3:0]
```

## 2 Ports

Every input is captured in a flip-flop on the rising edge of CLK. The ports are given in the following table.

| Port | Direction | Description |
|---|---|---|
| CLK | input | rising edge starts an access |
| EN | input | access enable; low leaves the array and DOUT untouched |
| WE | input | 1 writes, 0 reads |
| A[5:0] | input | A[5:2] selects the wordline, A[1:0] the column in each group |
| DIN[3:0] | input | write data |
| TRIM[2:0] | input | SAE delay code, 0 is the fastest |
| DOUT[3:0] | output | read data, held through writes and idle cycles |
| VDD, VSS | supply | single supply |

The inputs have the following timing against the rising edge of CLK at the macro's pins, at every corner.

| Parameter | Value | Note |
|---|---|---|
| setup | 0.5 ns | every input |
| hold | 0.1 ns | below the 0.166 ns fastest clock-to-Q of sky130_fd_sc_hd__dfxtp_1 in the kit's ff_n40C_1v95 Liberty |
| cycle | 10 ns | 100 MHz |

## 3 Operation

A rising CLK with EN high sets the internal clock ICLK, which is the output of the EN flip-flop. ICLK starts a dummy decode path (long-channel delay cells and inverters) that ends in the wordline enable WLEN, the column select and the write-driver enable, so they open only after the new address has settled. The precharge lets go as ICLK rises, and the replica wordline enable RWLEN is tapped from the first stage of that path, so the replica wordline rises after the precharge is off and about one SAE path's gate delay ahead of the decoded wordline.

In a read, the selected cell splits its bitlines while the replica bitline falls. The detector starts the trimmed delay of each column group; its DONE raises SAE through a NAND2 with the read select and five inverters, so SAE rises as the column mux isolates the data lines and the split is frozen. DONE of group 0 drops the column select through one gate and raises CLS through two: CLS closes the wordline through the drivers' close transistors and header, and resets ICLK. The precharge returns only after the wordline, the column select and the write enable are low. The StrongARM latch and its SR latch drive DOUT.

In a write, SAE stays low and DOUT keeps the last read. DONE of group 0 passes the write extension (three delay cells and two inverters) before it raises CLS, so the wordline stays open at least twice the far cell's flip time (the write_pulse_ratio row). There is no reset pin, and DOUT is undefined until the first read.

## 4 Trim procedure

The benches search the trim code of each die on the column slice, at the corner's process and the sample's mismatch, at 1.80 V and 27 C.

1. From code 0 upward, read word 63, which holds 1 in a column whose other cells hold 0, then word 60, which holds 0 in a column whose other cells hold 1. Both are in the far row and in group 3, and each read flips DOUT.
2. Stop at the first code at which both reads return the right data and both cells keep it.
3. Store that code plus one, at most 7, and apply it on TRIM in every later access.

A die that passes no code is rejected. The near word is not searched, because its wordline rises first. The search writes nothing; each bench's own run writes the far cell at the stored code. The trim sequencer of the specification, which writes and reads a checkerboard over all 64 words at each code, is not built yet.

## 5 Results

The figures below come from one CI run on a clean clone of commit c7c1ab6, started on 2026-12-27 (`bash .ci/run`, which runs `signoff run` on both configurations). The access bench's rows (read_access, write_time, read_access_stretch, access_code7, wl_close, precharge_gap, replica_share) ran with the column group's extracted netlist (Magic, capacitance only) inside the schematic array; so did rw_typical, whose smoke deck takes the drawn group too. Every other row ran on schematics: the split, pattern and power benches keep the hand-written group. The macro has no model yet. Timing is after the trim search at the stored code. Rows with samples give the worst sample, or the statistic that the row names over 40 samples at tt. doc/results_table.py printed the table from that run's spec/values.csv; the words after the supply_current figure were added to it afterwards. The run ended SIGNOFF OPEN, because every row that failed stands in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|---|
| rw_typical (bits) | at most 0 | 0 |  |  |  |  |
| checkerboard (bits) | at most 0 | 0 | 0 | 0 | 0 | 0 |
| checkerboard_inverse (bits) | at most 0 | 0 |  |  |  |  |
| read_access (ns) | at most 4 | 2.504 | 3.883 | 1.917 | 3.232 | 2.091 |
| write_time (ns) | at most 1 | 0.4264 | 0.6568 | 0.3267 | 0.6234 | 0.3363 |
| bl_split (mV) | at least 100 | 151.2 | 92.18 (missed) | 257.2 | 103.2 | 291.8 |
| sa_offset_sigma (mV) | at most 12 | 7.351 |  |  |  |  |
| supply_current (mA) | at most 0.4 | 0.3719 (hand-written group, fails with the drawn group) |  |  |  |  |
| read_access_stretch (ns) | at most 2.5 | 2.504 (stretch, missed) |  |  |  |  |
| checkerboard_150 (bits) | at most 0 | 0 |  |  |  |  |
| access_code7 (ns) | at most 4 | 3.24 | 4.841 (missed) | 2.648 | 4.133 (missed) | 2.872 |
| wl_close (ns) | at most 0.25 | -0.08875 | -0.1598 | -0.05555 | -0.09483 | -0.09121 |
| precharge_gap (ns) | at least 0 | 0.8 | 1.212 | 0.6212 | 1.018 | 0.6495 |
| replica_share (ratio) | at least 0.333 | 0.2871 (missed) | 0.2529 (missed) | 0.3177 (missed) | 0.3361 | 0.248 (missed) |
| write_pulse_ratio (ratio) | at least 2 | 2.604 | 2.307 | 2.819 | 2.032 | 2.701 |
| first_code_reserve (code) | at most 4 | 1 | 1 | 2 | 1 | 2 |
| first_code_spread (code) | at least 0.2 | 0.483 |  |  |  |  |
| power_up (ns) | at most 10 | 0 | 0 | 0 | 0 | 0 |
| input_window (bits) | at most 0 | 0 | 0 | 0 | 0 | 0 |
| read_margin (mV) | at least 40 | 334.9 | 338.7 | 303.2 | 335.4 | 334.7 |
| write_margin (mV) | at least 90 | 444.7 | 315.5 | 552.1 | 186.8 | 725 |

checkerboard (64 words at 100 MHz, pattern bench) gave 0 wrong bits at every corner, and its longest run, at sf_cold, took 2164 CPU-seconds against the bench's limit of 60 minutes. The power bench averaged 0.372 mA at tt (limit 0.4 mA) with the hand-written column group, and with the drawn group's loads it fails that row (signoff/pending, drawn_loads). The power_up and input_window rows were met at every corner, the sense-amplifier offset sigma was 7.35 mV over 40 samples at tt, and the margin rows gave 303 to 339 mV (read) and 187 to 725 mV (write) as mean minus 3 sigma at the five corners. Not met: access_code7 at ss_cold and fs_hot, replica_share at four corners and bl_split at ss_cold sample 27; they stand in signoff/pending with their figures and the attempts made. The data lines' lift after SAE falls (the second review's case R8) peaked at 2.03 V at tt and 2.24 V at ff_hot (r8_dl_peak_v of the access bench). The trim search's first passing codes and their fit over 40 samples at five corners are in doc/trim_range.rst, made from the split folders of the CI run of 2026-12-25; the crossings of the operating ranges are in doc/crossings.rst.

### Simulator settings

The split, access, power and search runs use a truncation error tolerance (trtol) of 0.5 and a 100 ps cap on the time step. In runs of one measurement deck of the split bench at tt (sample 1, this circuit, the bench's earlier form of three cycles at 6 ns), the splits at SAE read 388 and 369 mV against 394 and 374 mV with a 10 ps step; at the default trtol they read 406 and 357 mV, at trtol 1 367 and 321 mV, and at trtol 2 322 and 284 mV, because the split is still growing by about 100 mV while SAE rises. The pattern run keeps the default trtol with the 100 ps cap. Its comparison against a 10 ps step at tt and ss_cold changed no decision: in `signoff sim` runs of the pattern bench with words = 5 (22 cycles) on this circuit, before the supply bleed below (2026-12-26), all four runs gave 0 wrong bits and 0 wrong cells, in 1011 and 992 CPU-seconds at the 10 ps step against 301 and 319 at the 100 ps cap. A 1 ns cap, tried on this circuit to shorten the pattern runs, gave 18 wrong bits at ss_cold in a 22-cycle run against none at the 100 ps cap (`signoff sim` runs of the pattern bench with words = 5), so the cap stays at 100 ps.

Every whole-macro and slice bench but power_up, whose ramp has its own supply, puts 100 kOhm from the macro's supply pin to ground. At sf_cold the macro leaks only about 3 nA, and ngspice's convergence test on the supply branch current (its relative tolerance times that current, plus 1 pA) then failed the operating point of split sample 3 at sf_cold and drew out the operating point of the pattern run there (773 s of a 1125 s run of its 22-cycle deck, against about 100 s with the bleed, ngspice runs of 2026-12-26). The bleed draws a known 16 to 20 uA, which the power bench subtracts; in five samples at tt and sf_cold compared with and without it, split figures moved by at most 1.2 % and no trim decision changed, but in the CI run of 2026-12-26 ss_cold sample 27 stored a code that splits only 93 mV, most likely a marginal code-0 decision that the bleed tipped (Design failures, section 13).

Every run of the command benches (split, search, access, power and pattern) sets ngspice's device bypass, which skips the model evaluation of a device whose terminal voltages moved less than the tolerances. It was compared with the same benches without bypass in `signoff sim` runs on this circuit (2026-12-27). The split bench's 40 samples at tt took 5179 CPU-seconds against 6712, the 22-cycle pattern runs (words = 5) 257 against 351 at tt and 250 against 292 at ss_cold, and the access and power benches at tt 458 against 585 and 505 against 584. In ngspice's own accounting of that pattern deck at tt, the transient took 178 s against 231 and the operating point 32 s against 66. In 39 of the 40 split samples the first passing code stayed the same, the splits moved by -7.2 to +4.5 mV (mean -1.7 mV) and the write pulse ratio by at most 0.4 %. Sample 21 passed code 0 without bypass and failed it with bypass, so it stored code 2 and split 459 mV instead of 199 mV. Both pattern runs gave 0 wrong bits and 0 wrong cells either way. At tt the read access moved from 2.5028 to 2.5036 ns, the replica share from 0.2869 to 0.2871 and the supply current from 0.3723 to 0.3719 mA. A 200 ps cap on the step of the same pattern deck took only 7 % more off, so the cap stays at 100 ps.

### CPU time

The CI run named above took 94 minutes of wall time on 8 cores (23:36 to 01:11 UTC), against CI's 120. Its last step printed the CPU time of each bench, 659 CPU-minutes in all, against the budget of 240 CPU-minutes, which is not met (signoff/pending). The figures come from cpu_s of each command bench run and ngspice's analysis time of each deck run:

```
---- CPU time of each bench ----
CPU time of each bench in build/signoff/column_group
  faults/swapped_sense_inputs sense    5 runs       0.6 CPU-min
  sense                               5 runs       0.5 CPU-min
  all benches                        10 runs       1.1 CPU-min
CPU time of each bench in build/signoff/draintimer
  access                              5 runs      40.4 CPU-min
  input_window                        5 runs       0.4 CPU-min
  margins                           200 runs       2.4 CPU-min
  offset                             40 runs       0.5 CPU-min
  pattern                             7 runs     165.4 CPU-min
  power                               1 runs       8.5 CPU-min
  power_up                            5 runs      33.7 CPU-min
  smoke                               1 runs       6.7 CPU-min
  split                             200 runs     399.9 CPU-min
  all benches                       464 runs     657.8 CPU-min
CPU time of every bench: 658.9 CPU-min
---- signoff/pending ----
```

The split bench's 200 samples took 400 CPU-minutes, about 120 CPU-seconds a sample (96 at fs_hot to 165 at sf_cold, as means over each corner's 40 samples) against the 30 that the second review asks. A sample makes one to three search runs of two reads and one measuring run of four cycles. In ngspice's own accounting of the measuring run of sample 1 at tt, run again by itself with device bypass while other simulations shared the machine, parsing took 8 s, the operating point 6 s and the transient 52 s. The pattern runs took 19 to 36 CPU-minutes each, the longest at sf_cold. The wall time is set by the order of the locked rows: the last run to start, checkerboard_150 at tt, began 75 minutes into the run, after the split samples, and took 19 CPU-minutes. A second CI run on the same machine, of commit c79ab45 (documents only after c7c1ab6), gave the same figures but took 107 minutes and 756 CPU-minutes, so the machine's speed alone moved the wall time by 14 %, and 120 minutes is not a safe bound.

Figure 1 shows a read of word 63, a write of the opposite data and a second read at tt with the stored code 1. doc/plot_access.py drew it from the waveform of the access bench at tt in the CI run of 2026-12-26 (clean clone of 4a4c693, schematic array with the extracted column group), before the benches set device bypass.

![Read, write and read of word 63 at tt](doc/access_tt.png)

Figure 2 shows the drawn column group, 13.2 um wide, as `make layout` writes it; doc/plot_column_group.py draws it with KLayout's Python module. It is DRC and LVS clean in signoff/column_group.toml, whose own rows time SAE to DOUT on the extracted group with 100 mV on a bitline pair and count the reads whose DOUT disagrees with the sign of that split. Two planted layout faults, a missing via on DLB and the sense amplifier's inputs taken to the wrong data lines, are caught there by LVS and by the second row.

![Drawn column group](doc/column_group.png)

## 6 Building and testing

The project needs the following tools on PATH: ngspice, xschem, Magic, Netgen, KLayout (its Python module under PYTHON_EXE), GNU make, Python 3 with NumPy and pytest, and `signoff`, the sign-off command that judges the benches, the drawn group's DRC, LVS and extraction, and the locked rows. The kit is sky130A under PDK_ROOT (default /opt/pdk). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

Build the leaf netlists and write and read the whole macro at typical:

```
make smoke
```

Draw the column group (the GDS goes to build/layout/, never into the repository):

```
make layout
```

Run the unit tests and every sign-off configuration, as CI does; the last step prints the CPU time of each bench:

```
bash .ci/run
```

Records made outside CI: `make crossings` (doc/crossings.rst) and `make trim_range` (doc/trim_range.rst).

## 7 Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols; `make netlist` writes build/spice/ |
| spice/ | hand-written levels above the leaves; array.sp is written by gen_array.py |
| layout/ | Magic Tcl scripts of the drawn column group (column_group.tcl, draw.tcl) and the GDS shape check |
| benches/ | ngspice decks and command benches; smoke.sp, power_up.sp and input_window.sp are written by their gen_*.py |
| draintimer/ | measurement, search, stimulus, netlist and run code of the benches |
| crossings/ | the sign-off configuration of the crossing corners |
| tests/ | pytest tests, their cases and the planted faults |
| signoff/ | sign-off configurations, locked limits and the pending list |
| doc/ | design review, design failures, crossings and trim records, plots and their scripts |
