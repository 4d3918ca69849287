# A plain follower on VBP left 46 degrees in test mode at fast

The first VBP driver was an 80/10 follower with its source on VBP, a 1.5 MOhm rhigh sink and a 30 pF
feedforward capacitor from IREF to VBP. In normal mode it kept 58 to 77 degrees, but test mode puts
the test units' gates on VBP, about three times the gate capacitance, and the loop crossed at 59 kHz,
just above the capacitor's zero at the follower's 10 uS over 30 pF. The margin fell to 46 degrees at
fast. A 40/10 follower with a 1 MOhm sink also gave only 52 degrees at fast in normal mode, and its
0.14 V of Vgs pushed the reference cascode into triode, so the DAC units read 0.07% above the
reference.

Fix: a series resistor between the follower and VBP, with the sink on the follower's side. The drive's
conductance falls to about 1 uS, which moves the zero below 10 kHz, and only the gate line's leakage
flows through the resistor, so its drop lowers IREF instead of raising it. The margin is now 83 to 86
degrees over the corners and both modes.

A 200 kOhm resistor in the follower's own current path (sink on VBP) was tried first. It gave the same
margin, but the follower's current raised IREF by a further 85 mV at fast and the DAC units read 0.18%
above the reference.
