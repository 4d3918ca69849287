# The pulse charge at tt and slow follows the steering edges

With the dump node held at SUM, the steering node no longer moves, but the pulse charge is still
+0.18% (tt) and +0.23% (slow) off the steady DAC current for the clock high time, against +0.04% at
fast (dac_charge bench). A hand-deck transient places the extra charge at the leading edge, within
5 ns of the clock edge. Both switches now see the same drain voltage, so they share the DAC current
while both gates are low, and the interval between the crossings of DACON and DACONB is 44 ps (tt),
70 ps (slow) and 22 ps (fast) longer than the clock high time. With the dump node at ground the dump
switch had 0.4 V more drain voltage and took more than its share at the edges.

A stronger skew in the DACONB driver (NMOS 4 um, PMOS 30 um) was tried in the hand deck at slow. It cut
the crossing interval from 70 to 40 ps, but the pulse charge moved by only 0.7 fC (-0.05%), so the
crossing interval explains only part of it and the driver was left as it was. The rest may be the
dump switch's channel charge at turn-off, which now reaches the steering node instead of ground, but
that was not isolated. This is still open.
