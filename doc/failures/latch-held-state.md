# The comparator ignored its input

The first SR latch was a NAND pair driven straight from the StrongARM's SETB and RESETB. Its gate load on
those nodes depended on the held state, an imbalance of a few fF on nodes of about 6 fF, which favoured
the held state by more than 5 mV, so Q stayed 0 for inputs of 5 mV.

Fix: identical inverters buffer SETB and RESETB, and the SR latch is rebuilt as NOR3 and AOI21 gates with
active-high inputs, with RST gating both sides.
