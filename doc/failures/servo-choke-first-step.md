# 1 GH servo chokes stopped a transient at slow

The deck that reads the DAC's charge with the first integrator in place closes both integrators at
DC through 1 GH chokes, as the noise and OTA benches do, and then runs a transient. At slow the
transient stopped at its first time point (time step too small, trouble with node IREF) and left
SUM at -28 V after 3e-17 s, although the operating point before it was right. The same chokes had
stopped the latch run of the front-end deck at slow once, after an alterparam and reset.

Fix: the chokes of that deck are 1 MH. Over the 700 ns transient their current changes by less than
0.1 pA, so they still hold the DC currents of the operating point, and the run completes at every
corner. The front-end deck keeps 1 GH, because its noise runs start at 150 Hz, and its latch run now
completes at every corner without a reset.
