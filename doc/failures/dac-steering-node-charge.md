# The DAC pulse loses 1.7% of its charge at fast

At fast the DAC delivers 1521 fC per pulse, while five units at the reference unit's 12.375 uA for
25 ns would give 1547 fC. The units' own current does not change during the pulse, and the charge that
misses SUM goes to the dump node. The pulse is only 15 ps short of the clock high time, which
accounts for 0.9 fC.

The cause is the steering node. In the dump state the dump switch is saturated with its drain at
ground, so the node sits one source-gate drop above ground. With the pulse on, the SUM switch's drain
is at VCM1. At fast VCM1 (0.462 V) is above that drop (0.450 V), so the SUM switch runs in triode and
the node must rise by 51 mV to carry the current. The charge for that rise, on the five cascode
drains, both switch sources and the channel of the switch, is taken from the DAC current at the
leading edge. At the trailing edge the node falls back while the dump switch is already on, and that
charge goes to the dump. The measured loss gives about 0.5 pF.

These figures come from a transient of the core with SUM held at VCM1 by a source, a hand deck for
this analysis alone, comparing a clock with a pulse against one without:

| Corner | SUM (V) | Node, dump state (V) | Node, SUM state (V) | Charge per pulse (fC) | 5 units for 25 ns (fC) | Error |
|---|---|---|---|---|---|---|
| tt | 0.420 | 0.520 | 0.530 | 1556.1 | 1558.5 | -0.16% |
| slow | 0.378 | 0.572 | 0.578 | 1561.0 | 1560.9 | +0.01% |
| fast | 0.462 | 0.450 | 0.501 | 1520.8 | 1546.9 | -1.69% |

At fast the leading edge delivers 100 fC less than an ideal step at the clock's 50% point and the
trailing edge 73 fC more. The DAC current crosses half its value 0.58 ns after the clock's rising edge
and 0.26 ns after its falling edge.

This is still open, because the fix belongs in the core and the top level. The steering node must
sit at the same voltage in both states: the dump node can be held at the level of SUM by a node that
sinks 62.5 uA (the top level ties DUMP to ground now), or both switch gates can swing to a low level
that keeps the two switches saturated. The transfer bench measures the loss with the rest of the
pulse charge, so its gain error includes it.
