# The first DC servo of the phase-margin bench did not converge

The servo was a tanh-limited current into SUM, filtered by a 1 GF capacitor. The operating point failed
gmin and source stepping, yet ngspice still printed values, with SUM at -0.49 V held by junction diodes.

Fix: the servo is now a level-shifted copy of the integrator's output, fed back through a 1 GH inductor,
which is a unity-gain follower at DC and converges directly. Note that `<` inside an ngspice `let` is read
as a redirection, so comparisons are written with `lt`.
