# OUT1 left its range at the start of the 180 uA cases

The transfer bench on the first integrator first started every case with six fixed clocks ahead of the
measured pattern. Under reset the summing node's sink current flows from OUT1 through the reset
switch, so OUT1 starts above SUM by that current times the switch's resistance: 0.06 V at tt but
0.30 V at slow with 180 uA in (OUT1 at 0.68 V). The 180 uA pattern then carried OUT1 to 0.91 V at
slow and 0.85 V at fast, and the bench printed no figures.

Fix: the bench reads OUT1 at the reset operating point and chooses how many of ten lead-in clocks carry
a pulse, aiming OUT1 at mid-range before the measured groups. At 180 uA each lead-in pulse moves OUT1
down by only about 17 mV, so ten clocks are needed to cover slow.
