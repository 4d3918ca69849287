# Long load mirror in the dump hold amplifier

The design review's case 6.4 suggested a 2/2 um load in place of 2/0.5 um to cut the amplifier's
offset. Alone, the longer load lowered the pulse-state phase margin of the dump_hold_loop bench from
54.8 to 46.3 degrees at tt and from 57.9 to 49.7 at slow, because its gate capacitance brings the
mirror pole at the first stage's load down near the unity-gain frequency.

Fix: the load stays 2/2, and a resistor in series with the Miller capacitor gives the phase back
(65.8 degrees at tt, the worst corner, with 30 kOhm, and 70.5 degrees with the 40 kOhm finally used).
