# The loop model overstated the DAC's in-band noise

The model fitted the DAC's noise from 150 Hz to 39 kHz, referred to the photodiode, and drew it as
white noise up to its 2.5 ns step, which the pulse gated with its on-time of about 0.25 at mid-scale.
The circuit's DAC noise is not white: at tt its density at SUM falls from 7.3 pA/rtHz at 27 kHz to
3.0 pA/rtHz between 1 and 3 MHz and rises again to 6.6 pA/rtHz at 84 MHz. Most of the in-band part is
the reference unit's noise on VBP, copied by the five DAC units, and the 65 pF of gate on VBP limits it
to a pole near 140 kHz. The pulse passes the in-band part with the on-time squared (about 0.06) and
folds the part near the clock's harmonics into the band with the rest of the on-time's power. The model
therefore put about 12.6 pA^2/Hz of gated DAC noise into the band at tt, where the spectrum as it is gives 7.9.

Fix: the front end's .noise runs reach 100 MHz and refer the DAC's noise to a source on SUM. The fit
has a floor, flicker, one pole and a rise above 3 MHz, and the model steps a generator for each part at
every step and gates their sum with the pulse (see the loop model note). The gated in-band density
at tt fell to 7.9 pA^2/Hz. The model bench's SNDR with seed 7 went from 73.17, 73.56 and 73.80 dB in
the last CI run to 75.14, 74.06 and 74.56 dB at tt, slow and fast. At fast the gain is smaller,
because the rise is larger there and starts at 12 MHz. The SNDR rows are still open, see the note on
the SNDR over three seeds.
