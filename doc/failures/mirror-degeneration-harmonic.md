# Source resistors in the input mirror broke the harmonic row

The mirror's output unit sets most of the input path's noise, which is about half of the loop model's
error power. A 1.8 kOhm rppd (4/27.7 um) under each of the nine mirror units cut the noise bench's
figure with the DAC on the dump node from 4.30 to 3.39 nA at tt (4.47 to 3.28 nA at slow) on the
schematic, and the in-band figure to 5.29, 5.04 and 5.78 nA. It lifts the input node by 55 mV at slow
with 200 uA, which leaves the pedestal units 0.080 V.

The mirror_sine bench then gave -76.3, -59.6 and -78.0 dBc at tt, slow and fast, against -80 dBc.

Cause: the follower's current shaping compares IGATE with a replica unit's gate voltage. With the
resistors IGATE also carries the units' drop, so the shaping branch no longer follows the inverse of
the mirror current and its cancellation of the input node's bend is lost.

Not adopted. It needs the replica in the shaping branch degenerated in proportion and the feedforward
capacitor's balance found again, on its own review.
