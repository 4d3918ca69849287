# A 20/10 gate-line follower pushed the input node too high at slow

With a 20/10 follower the input node reached 0.75 V at 225 uA at slow. The PMOS units that feed it (the
test source's 180 uA and the two pedestal units) leave saturation above about 0.7 V there, and the
test-mode reading at 180 uA moved from +0.00 to -0.32 %FS at slow. A 30/10 follower keeps the node at
0.70 V and the reading at -0.09 %FS, at the cost of 1.4 dB of harmonic at fast.
