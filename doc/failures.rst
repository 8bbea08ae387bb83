.. ------------------------------------------------------------------
.. failures.rst    design failures met while building the macro
.. ------------------------------------------------------------------

Design failures
===============

Each failure below was seen in a simulation of this project, and the
circuit was changed at its cause, except where a note says otherwise.

1 Trim steps too small with nfet switches
-----------------------------------------

The first trim_delay switched its gate capacitors onto the delay node
with nfet switches. The steps came out far below the planned 40 ps at
tt. An nfet passes a high level only to about VDD less its threshold,
so each capacitor rested near the 50 % point of the falling delay node
and loaded it only over the end of its swing. The switches are now
1.0/0.15 um pfets, which let the capacitor follow the node from VDD
down. With the 1.0/1.0 um capacitors of that time the delays at tt were
109, 141, 179, 219, 262, 304, 347 and 391 ps for codes 0 to 7 (trim_delay alone with the bench
buffer, schematic).

2 Flip-flop set again after its reset
-------------------------------------

In the first flip-flop the reset acted on the master's forward NOR
gate. With CLK high the master holds through its keeper, so a reset
drove the master's inverted node low and the keeper then stored a 1.
When the reset fell while CLK was still high, Q returned to 1. In the
EN flip-flop that is ICLK, which would have started a second access
after DONE of group 0 had ended the first. The reset now acts on the
master's keeper, a NOR of the inverted node and the reset, so the
master stores a 0 while the reset is high. A transient of the
flip-flop at tt with the reset pulsed and released while CLK is high
leaves Q at 0 until the next rising edge, which captures D again.

3 Input hold race at ss
-----------------------

With every input held only from 0.5 ns before to 0.1 ns after the CLK
edge, the first whole-macro search at ss, 1.80 V and 27 C never set
ICLK, so the macro did nothing. The inputs reached the flip-flops
straight from the pins, while CLK passed the clock tree and the
flip-flop's own clock inverter before the master closed, so EN had
already fallen to its complement when the master shut. A run of the
control block alone with the bench's input buffers failed the same way
at tt and ss. Every input now passes four inverters before its
flip-flop. The control block then captures every input at 0.5 ns setup
with 0.1 ns and 0.05 ns hold, and at 0.3 ns setup with 0.1 ns hold, at
tt, ss (1.80 V 27 C, 1.62 V -40 C, 1.62 V 105 C), ff (1.98 V 105 C,
1.62 V -40 C), fs (1.62 V 105 C) and sf (1.98 V -40 C). With zero hold
it still captures the later value at every one of them, so the hold
margin is between 50 and 100 ps. The input_window row keeps the case.

4 Split at the stored code below 100 mV
---------------------------------------

Every die passed code 0 in the trim search, so the stored code was 1,
and the whole macro split 111 to 142 mV at code 1 at tt and 95 to
100 mV at ss_cold, which leaves nothing for mismatch. The column slice
of the split bench gave 45 to 82 mV at tt in its first two mismatch
samples. Three causes were found in the waveforms and mended.

- The column mux pfet of 0.84 um and the data line of about 40 fF
  (sense-amplifier gates included) formed a time constant of some
  200 ps, so at ss_cold the data lines split 91 mV when the bitlines
  had split 330 mV. The mux pfets are now 2.0/0.15 um, and three NAND2
  share each SELB line.
- One code step was about 40 ps, too short for 100 mV. The trim
  delay's unit capacitors are now 3.0/1.0 um instead of 1.0/1.0 um.
- The column select and write enable loaded WLEN, which delayed the
  wordlines by 40 ps once the select NANDs were tripled. They now
  take a copy of WLEN from their own two inverters.

Two inverters were then added behind the replica detector, because
the mismatch of the decode path, replica and trim delay, estimated at
about 37 mV of split at ss_cold, would have taken the weakest of 40
samples below 100 mV. The whole macro at nominal process now splits
280 to 302 mV at code 1 at ss_cold and 437 to 454 mV at fs_hot, and
227 to 245 mV already at code 0 at tt.

5 Replica measured the precharge edge
-------------------------------------

The first replica wordline rose straight from ICLK, before the
precharge let go, on a replica bitline of about a third of a real
bitline's load, and two inverters were added behind the detector to
make up time. The replica bitline fell as soon as the precharge
released it, so the detector fired 60 to 150 ps before the wordline
rose, and the window from wordline to SAE was the difference of two
gate chains. The replica wordline is now tapped from the dummy decode
path after one inverter and driven by the same NAND3 and driver as a
wordline, through its own header, and it rises only after the
precharge is off. The replica bitline carries 16 cells, the bitline
wire, a precharge and an open mux onto a copy of the data line with
its own precharge, write driver, sense-amplifier inputs and three
closed muxes. Nothing follows the detector but the trim delay.

6 Wordline open long after SAE
------------------------------

The first circuit closed the wordline through the ICLK reset and the
whole decode path, 0.4 to 0.8 ns after SAE, and the precharge returned
while the row was still open. A first fix closed WLEN with an
AND-OR-invert gate, but the wordline then fell 262 ps after SAE at tt
and 407 ps at ss_cold in a whole-macro run at nominal process, because
WLEN drives 16 NAND3 gates. The wordline drivers now run from a shared
header whose gate is CLS, and each driver has a pull-down on CLS, so
the open row falls one device after CLS and no driver fights it. CLS
comes two NAND2 stages after DONE of group 0. The precharge returns
only when ICLK, the replica wordline, the end of the dummy decode path
and WEN are all low.

7 Column select that never opened
---------------------------------

The AND-OR-invert gate that first closed the column select had three
pfets in series. It took about 300 ps to raise WLENC, so in a
whole-macro run at tt the mux opened after SAE. The bitlines split
371 mV at SAE while the data lines split 0 mV. WLENC is now a NOR2
of the dummy decode path and the write extension, and the select
NAND3 gates take RSTRB, the NAND2 of DONE of group 0 and the read
select, as their third input.

8 DONE late at slow codes
-------------------------

With the trim capacitors on the input of the output inverter, the
delay node ramped slowly at high codes, and the heavily loaded DONE
of group 0 rose 416 ps after DONE of the other groups at ss_cold and
code 7. CLS followed 519 ps later, and the wordline closed 842 ps
after SAE. The trim delay now buffers its delay node through three
inverters of rising size, so DONE has a sharp edge at every code.

9 Trim step small at the weak-pfet corner
-----------------------------------------

The pfet switches of the trim capacitors lost their grip at sf_cold,
where the step from code 0 to code 1 added only 80 mV of split at
nominal process. The switches are now transmission gates, with an
nfet driven by the code bit beside each pfet.

10 Sense amplifier still integrating after SAE
----------------------------------------------

With the wordline rising 34 ps after SAE, so that the data lines had
not split at all when SAE rose, both reads of a whole-macro run at tt
still returned the right data. The StrongARM latch goes on
integrating its inputs for tens of picoseconds after SAE, so a pass
at DOUT did not show the split at SAE, and code 0 could never fail.
SAE now passes four more inverters after its gate, so it rises as the mux pfets
turn off and freeze the split on the data lines, and the wordline
leads by the rest. The split at SAE is then the split that the latch
resolves.

11 Read lost after a write in the split bench at ss_cold
--------------------------------------------------------

With the split bench's clock at 6 ns, the read that followed a write
at ss_cold never started: ICLK did not rise at its edge. After a
write, CLS holds the ICLK flip-flop in reset until the write
extension lets go, which comes after the precharge has recharged the
replica bitline and DONE of group 0 has fallen through the trim delay
and the three long-channel delay cells. In a `signoff sim` run of the
split bench at ss_cold (sample 1, schematic) CLS fell 6.8 ns after the
write's edge, 0.8 ns after the next edge. The macro's own cycle is
10 ns, so the circuit was left as it is, and the split bench now runs
at 8 ns.

12 Replica share raised at the cost of the trim
-----------------------------------------------

On the extracted group the replica discharge was 0.25 of the time from
RWL to SAE at ss_cold. In whole-macro ngspice runs at nominal process
and code 1 (2026-12-26), the drawn group took 1.67 ns from the
replica's trip to SAE at ss_cold, where the hand-written group took
1.11 ns. Its minimum-size inverters each drive 2 to 5 fF of wire, the
trim delay's node N1 carries 15 fF, and DL and DLB about 20 fF each
against the 3 fF estimate.

A second attempt cut the SAE gate to a NAND2 and one inverter of twice
the width, doubled the trim delay's first buffer and the detector, and
gave the replica's copy of the data line the drawn 21 fF. On the
extracted group at nominal process the share rose to 0.36 at ss_cold,
0.39 at sf_cold and 0.44 at tt, and the read access fell to 3.76 ns at
ss_cold and 2.43 ns at tt. The split bench then failed in two ways
(`signoff sim` runs of 2026-12-26, schematic, samples 1 to 4 at tt and
1 to 3 at ss_cold and fs_hot).

- SAE rose about 100 ps before the mux pfets turned off at tt, so the
  latch went on integrating a growing split (failure 10), and code 0
  passed in every sample, even in one whose wordline opened only 56 ps
  before SAE at code 1.
- The single replica cell's mismatch set most of the window. From the
  wordline to SAE it ranged from 66 to 514 ps over three samples at
  ss_cold, and the weakest split at the stored code was 10 mV.

A try with the drawn loads in the hand-written group as well showed
the same drift from tt to ss_cold. With the lead that made code 0
decide at tt, the wordline opened only 30 to 40 ps before SAE at
ss_cold at code 2. The circuit was returned to its earlier sizes.
Raising the share needs a loop in which SAE cannot rise before the mux
is off at any corner, and in which several replica cells, on a replica
bitline loaded in proportion, average their mismatch.

A third attempt kept the SAE gate's five inverters, so that SAE still
follows the mux, and doubled their width in the layout and in the
hand-written group, so the drawn wire loads them less. It also doubled
the trim delay's first buffer and the detector's nfet, which lowers
the trip point. On the extracted group at nominal process and code 1
(whole-macro ngspice runs, 2026-12-26) DONE to SAE fell from 548 to
413 ps at ss_cold, but the slower detector output took back part of
the gain, and the share reached only 0.30 at ss_cold, 0.31 at sf_cold
and 0.34 at tt. The circuit was returned to its earlier sizes.

13 Stored code short of 100 mV at ss_cold
-----------------------------------------

In the CI run of 2026-12-26 (clean clone of 4a4c693), ss_cold sample
27 of the split bench passed code 0 in the trim search at 1.80 V and
27 C, stored code 1, and then split 142 mV reading a one and 93 mV
reading a zero at ss_cold. The run of 2026-12-25, before the bench's
supply bleed, had 112 mV or more in every ss_cold sample, so the bleed
most likely tipped this die's marginal code-0 decision. One guard step
does not cover the drift from the trim conditions to ss_cold for a
die that only just passes. The circuit is not changed yet, and the
row stands in signoff/pending.

14 Supply current over the limit with the drawn column group
------------------------------------------------------------

The power bench keeps the hand-written column group, and in the CI
run of 2026-12-26 (clean clone of 4a4c693) it averaged 0.372 mA at tt
against the limit of 0.4 mA. A `signoff sim` run of the power bench at
tt on 2026-12-27, on commit eb52179 with column_group added to the
bench's cell list and nothing else changed, so that the schematic
array takes the Magic-extracted group as the access bench does,
passed code 0 in the trim search at 1.80 V and 27 C, stored code 1 and
averaged 0.452 mA (948 CPU-seconds). Runs of ngspice at tt made when
the fault was reported, whose date is not recorded here, had busier
data (eight words, each write flipping its four cells and each read
flipping DOUT, 1 ohm from the source and no decoupling) and drew
0.417 mA with the drawn groups and 0.332 mA with the hand-written
ones, so the column group decides the row, not the data pattern. The
cause given with those runs is the drawn group's wiring: its data
lines carry about 20 fF against the 3 fF estimate, and its slower SAE
path keeps the read wordline open about 400 ps, so every bitline of
the row swings about 1 V and is then restored; the run above did not
look at those waveforms. The circuit is not changed yet. The power
bench will take the drawn group when the timing loop is reworked for
the drawn loads, and until then the case stands in signoff/pending
under drawn_loads.
