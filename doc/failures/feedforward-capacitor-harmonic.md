# The gate-line driver's feedforward capacitor carries a harmonic current

With 100 pF from the input node to the gate line, the mirror's second harmonic improved only from
-62.9 to -68.4 dBc at tt. The capacitor carries Cff times the rate of change of the follower's Vgs, and
that Vgs is not constant: the body effect ties it to the gate line (about 0.2 V per volt at tt, more at
fast where the gate line sits at 0.07 to 0.2 V), and a 3/2 sink on VBNC, in triode at fast, added a
current that followed the gate line. The capacitor therefore took about a fifth of what the gate line
itself used to take from the input.

Fix, in part: 25 pF (phase margin still 66 degrees or more), a wide 120/10 sink of 7.5 uA on its own
diode, and a higher cascode bias (below). The harmonic is -80.6 dBc at tt and -82.8 at slow, but
-72.2 dBc at fast, which is still open. A larger follower current helps (10 uA gave -73.6 at fast, 5 uA
-69.8) but the supply row leaves 2 uA at tt. What would remove the cause is a follower without body
effect, which sg13_lv NMOS cannot give, or a local loop (a flipped voltage follower) that holds the
follower's current fixed.
