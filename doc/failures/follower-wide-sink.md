# A wide follower sink alone left the fast harmonic at -75 dBc

The 120/10 follower sink ran near triode at fast, where IGATE sits at 0.13 to 0.19 V during the sine,
and its current followed IGATE into the follower's Vgs. A 960/10 sink on a 160/10 diode keeps the same
6:1 ratio deep in weak inversion. It raised the mirror's second harmonic at fast from -71.8 to
-75.3 dBc on the bench (tt -80.3, slow -82.7) and added 0.45 uA at tt. A 480/10 sink gave -75.2 dBc
and a 384/4 sink -76.3 dBc in a hand deck.

Even then the sink current moved by about 0.2 uA with IGATE, and at fast the input cascodes still ran
near triode. The wide sink is kept as part of the current shaping described in the input mirror's
notes. Four times the sink current (about 50 uA) made it worse (-71.2 dBc), because the sink sat deeper
in triode.
