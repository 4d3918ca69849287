# A high-gain servo put OUT2 above the supply in the latch-offset run

The front-end deck of the loop model's characterisation walks OUT2 through VCM2 and reads the
latch's decisions. To start OUT2 a chosen step above VCM2 whatever OTA2's offset, the second
integrator's DC servo was given a gain of 30 (S2 = VCM2 + 30 (OUT2 - VCM2 - step)). At tt the
operating point came out with OUT2 at 1.87 V and S2 near 40 V, where OTA2's input gate tunnels
enough current to hold its output above the supply. The servo's loop has a second, latched solution
that the solver found first.

Fix: the servo keeps a gain of one, as in the noise bench, and a bench source in its path sets OUT2
above S2 by the step less OTA2's offset, which the first operating point gives. The first try also
changed the step with alterparam and reset, and at slow the transient that followed stopped with a
time step too small at its first point. Altering the source's value, with no reset, runs at every
corner.
