# Larger Miller capacitor in the dump hold amplifier

With the 2/2 load, a 0.15 pF Miller capacitor and a 20 kOhm series resistor gave the most phase margin
of the tries (70.8, 78.9 and 80.9 degrees at tt, slow and fast in the dump_hold_loop bench). The loop
then crosses unity near 19 MHz against 25 MHz, and the held node is still a few millivolts above SUM
at the end of each dump phase. In the dac_charge bench the steering node's step grew from -1.37 to
-5.41 mV at fast, and the charge error from +0.059% to +0.217% (+0.191% to +0.269% at tt).

Fix: the capacitor stays at 0.1 pF. With 30 kOhm in series the charge error at fast was +0.063%,
and with the 40 kOhm finally used it is +0.104% (bench dac_charge).
