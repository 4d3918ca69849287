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
