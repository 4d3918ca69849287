# The VBP driver raised the in-band noise

With a 400 kOhm series resistor the noise bench gave 8.26 nA at tt against 8.05 nA before the driver.
The follower and the resistors contribute almost nothing. The reference unit's own noise reaches VBP
through the closed loop, and the loop's low pole and zero pair (below 10 kHz) lifts that transfer a
little above one near 39 kHz, where the old diode connection fell to 0.97.

A larger series resistor moves the pair lower: 1.2 MOhm gives 8.14 nA and 10 MOhm 8.06 nA. The gate
line's leakage (up to 274 nA at fast in test mode) flows through this resistor and the sink, so
1.2 MOhm is the largest value that keeps the follower conducting there. A 45 pF capacitor gave 8.20 nA
at 400 kOhm. The rest of the rise, about 0.15%, follows from the DAC current itself, which is now
0.29% higher at tt. This is still open.
