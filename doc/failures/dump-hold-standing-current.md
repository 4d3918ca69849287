# The dump hold amplifier without a standing current

The first amplifier that held the dump node at SUM had no current of its own into the node. While the
pulse was on, nothing flowed into the dump node, so the loop drove the sink's gate to ground and the
sink pulled the node to -0.26 V at slow (-0.24 V at fast), which forward-biases the sink's drain
junction slightly. The node then took about 20 ns after the trailing edge to settle back to SUM. The pulse
charge was the same as with the final circuit (1564.0 fC at slow, 1548.4 fC at fast), because the node
only has to be at SUM when the pulse starts. These figures come from a hand-deck transient like the
dac_charge bench.

Fix, in part: a 2.5 uA PMOS copy of VBP feeds the node, which now dips to -0.05 V at fast for a moment
at the leading edge and stays above 0.07 V at tt and slow. An .ac hand deck gives the loop 56 degrees
of margin or more at the operating points of both states. In the transient the loop does not stay
closed through the whole pulse at the crossing ff, 1.08 V, 105 C: the sink's gate sits near 30 mV from
5 ns into the pulse to its end, the node slews up on the 2.5 uA alone and is still 99 mV below SUM at
the trailing edge, and the steering node overshoots by 100 mV and settles within 25 ns, before the
next pulse can start. The charge per pulse is still within 0.14% there. No bench of the project
measures this loop's margin yet.

The amplifier first had a 5 uA tail and a 5 uA standing current. It raised the supply bench's current
at typical from 398.0 to 408.2 uA, above the specification's 400 uA. Halving both currents, with the
Miller capacitor cut from 0.15 to 0.1 pF, gave the same pulse charge.

A 1 pF capacitor on the dump node was tried as well, to keep the dump switch's gate edge from kicking
the node. The charge per pulse at slow did not change (1564.4 fC), so the capacitor was dropped. The
0.2% left at slow comes from the edges of the two steering switches, not from the dump node.
