.. ------------------------------------------------------------------
.. failures.rst    design failures met while building the macro
.. ------------------------------------------------------------------

Design failures
===============

Each failure below was seen in a simulation of this project, and the
circuit was changed at its cause.

1 Trim steps too small with nfet switches
-----------------------------------------

The first trim_delay switched its gate capacitors onto the delay node
with nfet switches. The steps came out far below the planned 40 ps at
tt. An nfet passes a high level only to about VDD less its threshold,
so each capacitor rested near the 50 % point of the falling delay node
and loaded it only over the end of its swing. The switches are now
1.0/0.15 um pfets, which let the capacitor follow the node from VDD
down, and the measured steps at tt are 109, 141, 179, 219, 262, 304,
347 and 391 ps for codes 0 to 7 (trim_delay alone with the bench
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
