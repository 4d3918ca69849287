# The VBP driver was designed, reviewed and left out

The gate tunnelling current of every device on VBP (about 41 nA at tt and 153 nA at fast) flows out of
the reference unit's drain, so the DAC reads 0.28% low at tt and 1.1% low at fast against IREF. A
driver was designed to take that current instead: an 80/10 NMOS source follower from IREF, a 1.5 MOhm
rhigh sink, a 1.2 MOhm rhigh in series to VBP, a 30 pF feedforward capacitor from IREF to VBP and a 2/1
PMOS start-up pull-down. On its own benches it held the reference unit's drain current within 0.016%
of IREF at every corner, with 83 to 87 degrees of loop margin, and the transfer bench at fast gave a
gain error of +1.94% instead of +3.12% before the steering fix.

It was not built in, for four reasons found after its design:

- In test mode at ff, 1.08 V and 105 C the line's leakage across the series and sink resistors cuts
  the follower off, and IREF falls to 0.20 V (bcs resistors) or 0.11 to 0.15 V (wcs), at or below the
  reference source's 0.2 V compliance.
- When TEST rises at slow, the test units' gate line, parked at VDD, dumps its charge onto VBP, IREF is
  pinned near ground, and every copy of VBP stays 20 to 80% low for about 0.5 ms (1% after 672 us),
  against 17.6 us with the plain diode connection. A counter window that follows TEST would fall
  inside it.
- The driver makes the reference self-biased through its resistors and needs a start-up device, and no
  bench in CI showed its start-up. With a reference source that respects its compliance, power-up at
  slow took 510 us to settle within 0.05%.
- In the whole-circuit loop bench at slow, ngspice stopped at 18.9 us with "timestep too small" at the
  IREF node, which the driver leaves nearly floating between the pin's current source, the reference
  cascode's drain and the feedforward capacitor.

The reference unit stays diode-connected through the small rppd, and the DAC's shortfall against IREF
stays in the gain figures. The test-mode reading at 180 uA, which tracks the DAC while the external
input does not, carries it as well. Still open. The leakage can be cut at its cause by giving every PMOS
unit less gate area, which source degeneration allows without losing noise (see the note on the
front end's noise).
