# OTA2's gain is too low for the fast corner (open)

The five-transistor OTA2 must be fast, so its input pair is small (8/0.6 um) and its tail 37.5 uA.
With its 140 kOhm feedback network as load, its gain is only 7 to 10, because the NMOS output
conductance is 10 to 16 uS at every length from 0.6 to 2 um. The proportional step of the loop zero
comes out 10 to 14% short, and at fast the loop still makes runs of 6 to 7 equal bits at 100 uA. A
wider 40/1 or 10/1 pair left the margin near 50 degrees, because its gate capacitance sits behind
28.6 kOhm at S2, and wider rppd strips added their own phase lag (the strips are now 0.5 um wide).
A PMOS-input version was slower and fell into 00001111 tones. A higher-gain OTA2 is needed for the
fast corner.
