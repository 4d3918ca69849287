# A higher input node at fast did not come from a narrower follower

In a hand deck with an ideal level shift in place of the follower (diagnosis only), the mirror's
second harmonic at fast was -79.8 dBc with the follower's 0.225 V shift and -89.5 dBc with 0.30 V.
About a third of the harmonic at fast therefore comes from the input cascodes near triode, which pass
the input node's swing into their sources.

A 5/10 follower lifted the input node at fast from 0.39 to 0.64 V, but its Vgs bent more with IGATE and
the harmonic only reached -74.2 dBc. It was not run at slow, where it would also lift the input node past the 0.70 V at which
the PMOS units that feed it leave saturation. Not kept. The follower current shaping raises the input
node at fast at low input current instead, where the cascodes need it.
