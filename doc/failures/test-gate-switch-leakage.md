# The test units' gate switch leaked into VBP at fast

The PMOS that joins the test units' gate line to VBP was 10/0.13. In normal mode it is off with its
gate and the test line at VDD and VBP 0.5 V lower, and at fast its subthreshold current was 34 nA. That
current flows into VBP and out through the reference's diode connection, so it lowered every copy of
VBP by 0.27% against IREF, about a quarter of the shortfall that was put down to gate tunnelling.

Fix: a 2/1 device, which leaks 0.7 nA at fast. A 4/1 device served as well, but with it the mirror bench's
sweep at 200 uA and slow started from a wrong point (the input node at 0.678 V instead of 0.722 V,
ratio change 3.4%). That point converges with `itl2=500`, so it is the sweep's first step from 100 to
200 uA exceeding ngspice's iteration limit, and the bench stays sensitive to it.
