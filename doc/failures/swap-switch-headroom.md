# The NMOS swap switch could not pass full scale once the gate line had a driver

With the source follower in place, the input node sits 0.2 to 0.36 V above the mirror's gate line,
at 0.6 to 0.7 V at slow. The 200/1 NMOS swap switch, its gate at VDD (1.08 V), then had less than its
threshold of gate drive, and at 200 uA the mirror bench printed an input pin at 4.4 V and a ratio of
10.0 at slow.

Fix: the swap switch is a transmission gate. A 100/0.13 PMOS with its gate at VSS carries the current
at slow and tt, and a 10/0.5 NMOS with its gate at VDD carries the low-current end at fast. The pin
sits at 0.72 V at 200 uA at slow. The NMOS has 5 um^2 of gate instead of 200 um^2, so its tunnelling
current into the input and the pin fell from 310 nA to 18 nA at fast with both sides held at 0.25 V,
and from 650 nA to 29 nA at 0.1 V.
