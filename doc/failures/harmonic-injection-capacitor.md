# A cancelling capacitor from a replica node did not work

A small capacitor from IIN_INT to a node driven by a replica of the gate line was to inject the
opposite of the input node's harmonic current. The replica was a narrow 10 um long NMOS with its gate
on IGATE, so its current is a copy of the mirror current.

- Into a 20/2 PMOS diode. 5 and 8 pF made fast worse (-69.6 and -68.3 dBc in a hand deck). The node
  bends against IGATE, so the injected current has the same sign as the error. The node must bend the
  same way as the input node and by more.
- Into two stacked 10/2 NMOS diodes. At fast each sat at 50 mV, below saturation, and the node bent no
  more than IGATE (-74.5 and -75.0 dBc with 12 and 8 pF).
- Into two stacked 3/10 diodes, at the units' current density. The node bent only 1.2 times as much as
  the input node, and its 200 kOhm against the capacitor shifted the phase (-77.2 dBc with 5 pF).

Not kept. The cancellation needs a low-impedance node with a larger bend. Cff already is such a path,
once IGATE moves more than the input node, which the follower current shaping does.
