# The loop limit-cycled because the integrators lagged the DAC pulse

The first whole-circuit run at tt gave runs of 7 to 16 equal bits that grew, with OUT1 swinging from 0.15
to 0.96 V. OTA1 could not sink the 62.5 uA pulse: its input pair did not steer fully, its output sank
about 40 uA after 10 ns, SUM rose 60 to 80 mV and OUT1 first jumped up by 60 mV through C1 and the output
capacitor. OTA2's proportional step reached the latch attenuated by 40 to 60%. Because the latch decides
at the edge that ends the pulse, every lag past the pulse is excess loop delay. A time-stepped model of
the ideal loop reproduces the growing runs with a 15 to 20 ns lag of OUT1, or a 10 to 20 ns lag of OUT2,
and converts with lags of 5 ns (model/loop_lag.py).

Fix: OTA1 gained an output stage that sinks the pulse, and OTA2 was made faster (see the notes on
OTA1's sink and OTA2's gain). At tt the loop now settles into the same 0011 pattern as the circuit with
ideal OTAs. At fast it still made runs of 6 to 7, because OTA2's loaded gain delivers only about
0.76 of the zero's step. Rz2 of 60 kOhm makes up for it, and the runs at half scale are now at most
4 at every corner (see the note on OTA2's gain).
