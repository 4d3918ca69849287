# PMOS select switches left the test units without headroom

The test units were moved to feed MI_X, near 0.2 V, so that their resistors could drop as much as the
DAC units'. Their select switches stayed PMOS with their gates at 0 V in test mode. The transfer bench
then read -1.07 %FS for the test current at 180 uA at slow, against the row's 0.2 %FS.

Cause: a PMOS switch with its gate at 0 V needs its source one threshold and an overdrive above ground,
about 0.7 V at slow for 160 uA through two switches in series, whatever the drain. That left the units'
resistor, device and cascode 0.38 V at slow.

Fix: the select switches are NMOS with their gates on TEST and TSEL, so the switched node sits near
MI_X. The TSEL inverter went with the PMOS switches.
