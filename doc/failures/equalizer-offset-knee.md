# The Vds equalizer's offset gave a static harmonic near the mirror's knee

With the gate line driven, a slow sine (1.9 kHz) still showed -76.5 dBc of second harmonic at tt, so
the rest was static. The mirror equalizer holds MO_X about 6 mV below MI_X (its loop gain is only about
27 dB), and that offset moved by 1 to 2 mV over the input range. With the bottoms at 0.16 to 0.22 V,
close to their knee, the output unit's current follows that offset.

Fix: a 1/4 diode for VBNC instead of 1/2 lifts MI_X by about 50 mV, and a 40/2 output cascode in place
of the 20/2 lowers MO_G. The static harmonic at fast fell to -86 dBc, and the ratio is flat to 0.02% at
tt and slow. The equalizer's low gain itself is not mended.
