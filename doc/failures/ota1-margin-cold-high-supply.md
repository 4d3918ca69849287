# OTA1's margin with slow transistors, cold, at 1.32 V

OTA1's margin was judged at tt, slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 105 C) alone. At
ss, 1.32 V, -40 C with wcs passives, a crossing of the specification's ranges that no bench ran, the
ota1_loop bench gave 57.5 degrees in the pulse state at 0 uA, with the crossing at 191 MHz. At tt,
1.32 V, -40 C it gave 63.3 degrees.

Cause: the Miller branch's plateau, beta gm1 (Rz - 1/gm12), was highest there. The zero resistor
was rppd, nearly flat with temperature, while the pair's gm rises by about 40% from 105 C to -40 C.
At 1.32 V the tail and the output source also carry about 18% more than at 1.08 V (63.5 against
53.5 uA in the tail at ss, -40 C), because their drains sit further from VDD. The plateau reached
2.00, against 1.73 at slow, and the crossing moved up to where the higher poles take the margin.

| Corner | Rz, kOhm | gm1, uS | 1/gm12 pulse, kOhm | Plateau | Crossing pulse, MHz | PM pulse, deg |
|---|---|---|---|---|---|---|
| slow | 3.17 | 753 | 0.67 | 1.73 | 154 | 73.6 |
| ss, 1.32 V, -40 C | 3.17 | 858 | 0.64 | 2.00 | 191 | 57.5 |
| tt, 1.32 V, -40 C | 2.89 | 901 | 0.62 | 1.88 | 183 | 63.3 |

Fix: the zero resistor is 1.27 kOhm of salicided poly (rsil 0.5/91.2 um, +3100 ppm/K) in series
with 1.43 kOhm of rppd (1/5.26 um). It is 2.70 kOhm at ss, -40 C with wcs passives, where the
plateau is now 1.63 and the margin 79.8 degrees, and 2.67 kOhm at fast, as before. A configuration
of its own, signoff/ota1_crossings.toml, runs the bench at the ten crossings that the locked corners
leave out, and the worst of all thirteen corners is 69.1 degrees (ff, 1.08 V, 105 C, the gap at
200 uA, 69.3 with the earlier resistor).

The attempts, worst state in degrees from the same bench with OTA1 edited (schematic, core
extracted). At 186 um of rsil the slow run found no operating point and gave no figure.

| Zero resistor | tt | slow | fast | ss, 1.32 V, -40 C | ss, 1.32 V, 105 C | ff, 1.08 V, -40 C | Worst of 13 corners |
|---|---|---|---|---|---|---|---|
| rppd 1/11 | 83.3 | 73.6 | 72.2 | 57.5 | 81.2 | 82.1 | 57.5 |
| rsil 0.5/186 | 77.1 | none | 72.8 | 80.9 | 85.5 | 65.8 | 65.8 or less |
| rsil 0.5/207 | 81.7 | 80.1 | 77.2 | 84.8 | 81.6 | 70.2 | 70.2 |
| rsil 0.5/210 | 82.2 | 80.7 | 77.8 | 83.3 | 79.7 | 70.8 | 70.8 |
| rsil 0.5/229 | 84.2 | 84.4 | 80.9 | 71.7 | 68.1 | 74.5 | 68.1 |
| rsil 0.5/105 and rppd 1/5.37 | 83.1 | 85.8 | 75.5 | 70.0 | 86.4 | 77.9 | 70.0 |
| rsil 0.5/91.2 and rppd 1/5.26 | 79.8 | 82.8 | 72.0 | 79.8 | 82.8 | 75.1 | 69.1 (used) |

The resistor of rsil alone (0.5/210 um) had the best margins and went through a whole `.ci/run` on
a clean clone. Every row held where it held before, but for model_transitions at fast and 10% of
full scale: 14.71% against 10%, with the model's bits changing state 156 times in 512 clocks and the
circuit's 136, where the earlier circuit gave 159 and 153. The circuit's stream at that input
switches between two patterns, single ones about five clocks apart and pairs of ones about eleven
clocks apart, and the resistor's 3.11 kOhm at fast (2.66 kOhm before) left it longer in the pairs.
The count is that sensitive to the input as well: at 9.8% and 10.2% of full scale the same circuit
gave 142 and 151 transitions against the model's 136 and 138 (agreement bench at fast, outside CI).
The 50/50 split (2.87 kOhm at fast) gave 138 against 159, 15.22%. The split that is used holds Rz at
fast at 2.67 kOhm, and the agreement bench then gave every count within 7.24% of the circuit's at tt,
slow and fast (`signoff sim` at the three corners, outside CI).
