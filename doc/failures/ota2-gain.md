# OTA2's gain is too low for the fast corner

The five-transistor OTA2 must be fast, so its input pair is small (8/0.6 um) and its tail 37.5 uA.
Its load is not the whole 140 kOhm feedback network but Rz2 in series with C2, returned to the
virtual ground S2, so at the loop's frequencies the output sees about 40 kOhm. An AC run of the
second integrator against an ideal amplifier with the same R2, Rz2 and C2 (scratch bench, OUT1
driven) gave these figures with Rz2 = 40 kOhm:

| Corner | Loaded gain at 2 MHz | Step of the zero, fraction of ideal at 8 MHz |
|---|---|---|
| fast | 5.1 | 0.76 |
| tt | 6.0 | 0.80 |
| slow | 7.3 | 0.83 |

The loop sees r = Rz2*C2/T times that fraction, about 1.0 at fast, where the time-stepped loop model
makes long runs, and at fast the circuit made runs of 6 and OUT1 swung from 0.35 to 0.85 V.

More gain is not available from a five-transistor OTA at this current. At fast and 18.75 uA a side,
gm/(gds + 1/Rz2) of the input device stays between 7 and 8 for 8/0.6, 8/1, 4/1 and 8/2 um, because
a longer or narrower device trades gm for gds and the input NMOS runs with only 0.2 to 0.3 V of
drain-source voltage above a 0.32 V tail. Twice the current raises gds as much as gm. A wider
40/1 or 10/1 pair left the margin near 50 degrees (its gate capacitance sits behind R2 parallel
Rz2 at S2), and a PMOS-input version was slower and fell into 00001111 tones.

Fix: OTA2 is unchanged and Rz2 is 60 kOhm, so that the effective r is about 1.6 at fast, 2.0 at tt
and 2.4 at slow. The higher Rz2 also lightens OTA2's load, which lifts the fraction to 0.79, 0.83 and
0.85. The loop filter's note gives the loop bench's figures.
