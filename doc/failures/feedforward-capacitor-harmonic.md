# The gate-line driver's feedforward capacitor carries a harmonic current

With 100 pF from the input node to the gate line, the mirror's second harmonic improved only from
-62.9 to -68.4 dBc at tt. The capacitor carries Cff times the rate of change of the follower's Vgs, and
that Vgs is not constant: the body effect ties it to the gate line (about 0.2 V per volt at tt, more at
fast where the gate line sits at 0.07 to 0.2 V), and a 3/2 sink on VBNC, in triode at fast, added a
current that followed the gate line. The capacitor therefore took about a fifth of what the gate line
itself used to take from the input.

A first fix used 25 pF (phase margin still 66 degrees or more), a 120/10 sink of 7.5 uA on its own
diode, and a higher cascode bias. The harmonic was -80.6 dBc at tt and -82.8 at slow, but -72.2 dBc at
fast. A larger follower current helped only a little (10 uA gave -73.6 at fast, 5 uA -69.8).

A split of the input current at fast (hand deck, 0 V sources in series with each path) showed three
parts of about the same size: Cff (4.1 nA of the 11.6 nA input-referred second harmonic), the
photodiode and input-node capacitance (2.7 nA), and the input cascodes near triode (4.4 nA, see the
note on the follower's shift at fast). Removing Cff's share alone could not reach -80 dBc.

Fix: the follower current now falls as the gate line rises (follower current shaping in the input
mirror's notes), so the gate line moves more than the input node and Cff's harmonic current cancels the
other two parts. The bench gives -84.6 dBc at tt, -90.5 at slow and -82.1 at fast.
