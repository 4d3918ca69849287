# The DAC pulse lost 1.7% of its charge at fast

At fast the DAC delivered 1521 fC per pulse, while five units at the reference unit's 12.375 uA for
25 ns would give 1547 fC. The units' own current does not change during the pulse, and the charge that
missed SUM went to the dump node.

The cause was the steering node. With the dump node at ground, the dump switch was saturated and the
node sat one source-gate drop above ground in the dump state. With the pulse on, the SUM switch's
drain is at VCM1. At fast VCM1 is above that drop, so the SUM switch ran in triode and the node had to
rise by about 50 mV to carry the current. The charge for that rise (about 0.5 pF on the five cascode
drains, both switch sources and the channel of the switch) was taken from the DAC current at the
leading edge. At the trailing edge the node fell back while the dump switch was already on, and that
charge went to the dump.

## Fix

The dump switch now drains into its own node inside the support cell, which a two-stage amplifier
holds at the level of SUM. A PMOS pair compares the node with SUM, and its output drives an NMOS sink
that returns the DAC current to the DUMP pin (still tied to VSS at the top level). A standing 2.5 uA
keeps the loop closed while the pulse is on, and a 0.1 pF Miller capacitor compensates it. Both
switches then see the same drain voltage, so the steering node sits at the same voltage in both states
at every corner. The amplifier adds 5 uA of supply current, which the supply bench at typical first
read as 403.2 uA against the 400 uA limit. OTA2's bias branch at half its current into one diode, and
the gate-line follower's sink from a smaller copy, brought it back to 396.9 uA (supply bench at tt).

| Corner | Unity gain, dump state | Phase margin | Unity gain, pulse on | Phase margin |
|---|---|---|---|---|
| tt | 26.7 MHz | 80 deg | 25.1 MHz | 57 deg |
| slow | 28.4 MHz | 82 deg | 27.3 MHz | 60 deg |
| fast | 24.2 MHz | 74 deg | 13.9 MHz | 72 deg |

The loop gain comes from an `.ac` run of the core, the support cell and the bias cell with the
steering gates held at their levels and the loop broken at the pair's input by a 1 MH inductor.

## Results

The dac_charge bench runs the core, the support, the bias and the DAC driver cells with the clock fed
through 50 Ohm and SUM held at VCM1 by a source. It compares four clocks with a pulse against four
without, and divides the pulse charge by the steady DAC current (the clock held high) times the clock
high time. VCM1 is the bias cell's tap (0.3625 VDD), so SUM is higher than in the first analysis.

| Corner | SUM (V) | Node, dump state (V) | Node step, pulse on (mV) | Charge per pulse (fC) | DAC current (uA) | Error | Error with the dump node at ground |
|---|---|---|---|---|---|---|---|
| tt | 0.435 | 0.5323 | -0.6 | 1561.0 | 62.33 | +0.18% | -0.23% |
| slow | 0.392 | 0.5789 | -0.1 | 1564.2 | 62.43 | +0.23% | -0.01% |
| fast | 0.479 | 0.5137 | -1.5 | 1550.8 | 62.01 | +0.04% | -2.13% |

The steering node now moves by 1.5 mV at most between the two states. What is left at tt and slow
comes from the edges of the two switches. The dump node at ground used to hide it, because the dump
switch then had 0.4 V more drain voltage and took more than its share at each edge. The rzdrv bench still
reads -7.6 ps (tt), -14.6 ps (slow) and -17.3 ps (fast) for the DACON pulse against the clock high
time, with 32.4, 52.1 and 23.3 ps of overlap. The last 0.2% at slow is still open (see the note on the
steering edges).

The transfer bench was run at every corner with the dump node at ground and with it held.

| Corner | gain_error_pct, dump node at ground | gain_error_pct, held | offset_pct, held | test_current_hi_pct, held |
|---|---|---|---|---|
| tt | +0.29 | -0.09 | -0.05 | -0.28 |
| slow | -0.14 | -0.36 | -0.08 | -0.20 |
| fast | no figures | +0.98 | +0.03 | -1.01 |

At fast with the dump node at ground, OUT1 reached 0.806 V and left the bench's range, so the bench gave
no figures. Most of the +0.98% at fast is the gate tunnelling of VBP. The test_current_high row was
missed at tt and slow before this change as well (-0.28 and -0.20), and at fast its -1.01 is the
external input's gain error, which the test mode does not share.
