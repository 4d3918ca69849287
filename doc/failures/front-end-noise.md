# The front end's in-band noise is above its 4.5 nA row

The noise bench (.noise at half scale, the DAC's share weighted by its 0.25 on-time) gave 8.1 nA rms
from 150 Hz to 39 kHz at tt and 9.9 nA at fast for the first circuit. A breakdown of the .noise run by
device showed where it comes from. With the DAC on SUM, the two devices of the reference unit's stack
give 72% of the noise power, because the five DAC units copy the noise of their common gate line
coherently, five times in current. With the DAC on the dump node, the mirror's output unit gives 55%,
because its noise reaches the input multiplied by eight.

Attempt 1: the PMOS units (reference, DAC, pedestal) at 0.35 V of overdrive instead of 0.25 V at the
same gate area, two 42/14 um devices in series, with a weaker VBPC diode (1/8 um) to keep the stack
saturated. The noise at tt fell only from 8.0 to 7.1 nA, because the white noise falls as the square
root of the overdrive and the flicker part is the smaller share in band. Not adopted: the test units
and every bias copy would have to follow for that gain.

Attempt 2: source degeneration of the eight PMOS units of the core (reference, DAC, pedestal), a
16 kOhm rppd (0.2 V) above two 60/6.5 um devices in series, which divides a unit's flicker noise by
(1 + gm*R)^2 and its white noise by about 1.8 at the same headroom. With the gate-line driver in place
the noise at tt fell from 8.0 to 5.9 nA, the DAC's weighted share from 6.8 to 4.1 nA. The mirror and its
pedestal path (4.2 nA, mostly the output unit) now weigh as much. Not adopted yet: VBP sits 0.15 V lower
with the degenerated reference, so every undegenerated copy of VBP (the bias cell's OTA and cascode
biases, the equalizer tails, the test units) ran far from its current, and VBPC fell to 0.2 V. Every copy
must be degenerated in proportion, which is a change of the bias scheme and needs its own review.

Still open, listed with its best figure. The next step is the degenerated PMOS units with every copy of
VBP degenerated alike (which also lets the units' gate area, and so VBP's gate tunnelling, shrink),
and more overdrive in the mirror's output unit, whose noise reaches the input eight times over.

Attempt 3: every PMOS copy of VBP degenerated alike. Each unit was a 10.4 kOhm rppd (0.13 V at tt)
above a 120/6 PMOS in place of the two 60/10 devices, and every copy, in the core, the test source, the
support cell and the bias cell, scaled its resistor and device widths with its current, with VBPC and
the cascodes unchanged. On the schematic (without the follower's current shaping) the in-band noise fell
from 8.05, 7.89 and 8.24 nA to 6.84, 6.42 and 7.26 nA at tt, slow and fast. The DAC's white density at
39 kHz fell from 57.0 to 45.8 pA/sqrt(Hz) at tt, within 2% of the degenerated unit's equation. The
test-mode reading at 180 uA met its row at every corner (-0.076, -0.134 and -0.123 %FS), because the
units tunnel less, and a leaking gate switch of the test units was found (fixed on its own, see the
note on that switch).

The row is still missed, for two reasons. The resistor's drop sets the white noise (4kT/R for large
g_m R), and it cannot exceed about 0.13 V: at slow with 200 uA the input node sits at 0.72 V, and the
pedestal units' resistor, device and cascode share the remaining 0.36 V. A 0.15 V drop gave 6.58 nA at
tt but put the test units at their knee at slow. Second, the mirror's output unit (about 12.7 nA^2 of
the 46.8 nA^2 at tt) reaches the input eight times over, and more overdrive in the mirror would raise the
input node into the same 0.36 V. Meeting 4.5 nA needs about 0.3 V more headroom above the input node at
slow, or a pedestal and DAC that are not copies of one gate line.

Not adopted: the change of bias scheme needs its own review and the core drawn again, and with it the
gain error's spread over 30 samples at tt reached -0.90 %FS (past the 0.75 %FS stretch goal) and the
test reading at 180 uA still missed its mismatch row on its spread (-0.25 to +0.13 %FS). Sub-tries of
this attempt (a small 40/2 degenerated unit raised the flicker noise to 9.46 nA; the degenerated dump
hold tail and equalizer tail lost headroom at slow) were recorded with it. After three attempts the
row stays open with its best figure on the circuit as built, 8.05, 7.89 and 8.24 nA.
