# OTA gain read at 1 Hz was corrupted by the servo's resonance

The front-end deck reads each OTA's own gain as its output over the difference of its input nodes
in the Tian probe's voltage run. OTA2's ratio read 19.06 at 1 Hz, 16.43 at 3.2 Hz and 19.92 at 10 Hz,
against a flat 19.82 from 100 Hz to 100 kHz. The 1 GH choke of the bench-only DC servo resonates with
C2 near 3.6 Hz (and with C1 near 1.3 Hz), where the two paths to S2 cancel and the input difference
becomes a small remainder of large terms.

Fix: the gain is read at 100 Hz, well above both resonances and below the OTAs' first poles (about
12 kHz for OTA1 at tt, where its gain at 100 Hz is 0.003% below that at 30 Hz).
