# The dump hold amplifier without a standing current

The first amplifier that held the dump node at SUM had no current of its own into the node. While the
pulse was on, nothing flowed into the dump node, so the loop drove the sink's gate to ground and the
sink pulled the node to -0.26 V at slow (-0.24 V at fast), which forward-biases the sink's drain
junction slightly. The node then took about 20 ns after the trailing edge to settle back to SUM. The pulse
charge was the same as with the final circuit (1564.0 fC at slow, 1548.4 fC at fast), because the node
only has to be at SUM when the pulse starts. These figures come from a hand-deck transient like the
dac_charge bench.

Fix: a 2.5 uA PMOS copy of VBP feeds the node, so the loop stays closed while the pulse is on. The
node now dips to -0.05 V at fast for a moment at the leading edge and stays above 0.07 V at tt and
slow. The loop has 56 degrees of margin or more in both states.

The amplifier first had a 5 uA tail and a 5 uA standing current. It raised the supply bench's current
at typical from 398.0 to 408.2 uA, above the specification's 400 uA. Halving both currents, with the
Miller capacitor cut from 0.15 to 0.1 pF, gave the same pulse charge.

A 1 pF capacitor on the dump node was tried as well, to keep the dump switch's gate edge from kicking
the node. The charge per pulse at slow did not change (1564.4 fC), so the capacitor was dropped. The
0.2% left at slow comes from the edges of the two steering switches, not from the dump node.
