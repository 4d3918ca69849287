# Short input cascodes did not lower the harmonic at fast

At fast the second harmonic falls by about 9.5 dB for a sine three times slower (-72 dBc at 19 kHz,
-82 dBc at 6.3 kHz), and shrinking Cff toward zero leaves about -75.5 dBc, so a second capacitive
current on the input side remains. The eight 100/2 input cascodes hold about 1600 um^2 of gate whose
channel charge moves with the input node when they run near triode at fast. Cascodes of 25/0.5 (the
same W/L, 16 times less gate) with VBNC raised to keep MI_X gave -73.9 dBc at fast, -80.0 at tt and
-81.1 at slow, no better than the 100/2 devices, and were not kept. The source of the remaining
current at fast is still open.
