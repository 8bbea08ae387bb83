# draintimer

draintimer is a 64-word by 4-bit SRAM hard macro for SKY130, built from the kit's nfet_01v8 and pfet_01v8 only, for the L0 scratchpad of a small accelerator tile. It runs from one supply of 1.62 to 1.98 V over -40 to 105 C. The array holds 16 wordlines by 16 columns of a 6T bitcell, read and written through a 4:1 column mux, so each data bit owns a group of four columns.

Reads are self-timed. A replica bitline, discharged by two replica cells from a replica wordline that rises ahead of the decoded one, fires a detector. A 3-bit trimmed delay in each column group then raises sense enable (SAE), and DONE of group 0 resets the internal clock, which closes the wordline and bounds the bitline swing. A tester search picks each die's trim code.

## 1 Block diagram

The macro is built from the following blocks.

```
   CLK EN WE A[5:0] DIN[3:0] TRIM[2:0]
                 |
        +------------------+   ICLK    +----------------------------+
        |     control      |---------->| replica_column             |
        | input flip-flops |           | RWL driver, 16-cell RBL,   |
        | ICLK set/reset   |<-- DONE0 -| detector -> RBL_DET        |
        | dummy decode     |           +----------------------------+
        | column select    |                         | RBL_DET
        +------------------+                         |
          | A[5:2] WLEN   | SEL WEN RD DIN TRIM      |
          v               v                          v
 +-------------+   +-----------+   +--------------------------------+
 | row_decoder |-->|   array   |<->| column_group 0..3 (one per bit)|
 | 2x 2-to-4,  | WL| 16 x 16   | BL| precharge, 4:1 mux, write      |
 | 16 drivers  |   | bitcells  |   | driver, trim_delay, sense_amp  |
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

A rising CLK with EN high sets the internal clock ICLK, which is the output of the EN flip-flop. ICLK releases the bitline precharge and raises the replica wordline at once. The wordline enable, the column select and the write-driver enable follow ICLK through a dummy decode path, so they open only after the new address has settled.

In a read, the selected cell splits its bitlines while the replica bitline falls. The detector then starts the trimmed delay of each column group, whose DONE raises SAE, and the StrongARM latch with its SR latch drives DOUT. In a write, SAE stays low and DOUT keeps the last read. DONE of group 0, ungated, resets ICLK in reads, and through a write extension of 17 inverters in writes (0.6 ns at tt in a run before the last changes to the column mux and trim delay). There is no reset pin, and DOUT is undefined until the first read.

## 4 Trim procedure

The trim code is chosen on the tester for each die, at 1.80 V and 27 C.

1. From code 0 upward, write all ones to word 63 and all zeros to word 0, read both, then write the opposite values and read both again.
2. Stop at the first code at which every read is correct.
3. Store that code plus one, at most 7, and apply it on TRIM in every later access.

A die that passes no code is rejected. The benches use the same search, on the same mismatch draw, before they measure at the corner's own supply and temperature.

## 5 Results

The figures below come from schematic transistor runs with the kit's combined models and estimated wire loads, made by `signoff run signoff/draintimer.toml` in a CI run on a clean clone on 2026-12-25. Nothing is drawn yet, so no figure is from an extracted layout, and the macro has no model yet. Timing figures are after the trim search, which stored code 1 at every corner and in every mismatch sample. Rows with samples give the worst sample.

| Row | Limit | tt | ss_cold | ff_hot | fs_hot | sf_cold | Bench |
|---|---|---|---|---|---|---|---|
| rw_typical, four words at code 7 | 0 errors | 0 | | | | | smoke |
| checkerboard, 64 words at 100 MHz | 0 errors | 0 | 0 | 0 | 0 | 0 | pattern |
| checkerboard_inverse | 0 errors | 0 | | | | | pattern |
| read_access after trim (ns) | at most 4.0 | 1.29 | 1.96 | 0.99 | 1.69 | 1.07 | access |
| write_time (ns) | at most 1.0 | 0.227 | 0.337 | 0.179 | 0.372 | 0.165 | access |
| access_code7, own row (ns) | at most 4.0 | 1.90 | 2.58 | 1.56 | 2.68 | 1.44 | access |
| bl_split, worst of 40 samples (mV) | at least 100 | 189 | 86 (missed) | 263 | 183 | 158 of 39, one sample read wrong data (missed) | split |
| power_up, own row (ns) | at most 10 | 0 | 0 | 0 | 0 | 0 | power_up |

The bl_split row is not met. At ss_cold one sample split 86 mV when its far cell held 0, and at sf_cold one sample read its far cell, just written to 1, as 0. Both stand in signoff/pending with their reason.

In the same run the sense-amplifier offset sigma was 7.3 mV over 40 samples at tt (limit 12 mV), the average supply current 0.344 mA at tt (limit 0.4 mA), and the input_window row of the project's own gave 0 errors at every corner.

The split and timing runs use a truncation error tolerance (trtol) of 0.5. At the default, a split taken in the first 100 ps after the wordline read about 40 mV high against a run with a 10 ps step at tt. The pattern, smoke, power and search runs only read DOUT or average the supply current, and they keep the default, which is faster.

Figure 1 shows a read of word 63, a write of the opposite data and a second read at tt with the stored code 1. It is drawn by doc/plot_access.py from the waveform of a `signoff sim` run of the access bench at tt (schematic), made with the final circuit before the access runs took the tighter truncation error.

![Read, write and read of word 63 at tt](doc/access_tt.png)

Rows that these runs did not reach, and those not met or not built, are judged by `signoff run signoff/draintimer.toml`, and what is still open is listed in signoff/pending.

## 6 Building and testing

The project needs the following tools on PATH: ngspice, xschem, GNU make, Python 3 with NumPy and pytest, and `signoff`, the sign-off command that judges the benches against the locked rows. The kit is sky130A under PDK_ROOT (default /opt/pdk). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Build the leaf netlists and write and read the whole macro at typical:

```
make smoke
```

Run the unit tests and every sign-off configuration, as CI does (77 minutes on 8 cores in the last run):

```
bash .ci/run
```

## 7 Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols; `make netlist` writes build/spice/ |
| spice/ | hand-written levels above the leaves; array.sp is written by gen_array.py |
| benches/ | ngspice decks and command benches; smoke.sp is written by gen_smoke.py |
| draintimer/ | measurement, search, stimulus and run code of the benches |
| tests/ | pytest tests, their cases and the planted faults |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review and design failures |
