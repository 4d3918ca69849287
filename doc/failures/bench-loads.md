# Two benches left out loads that the circuit has

The transfer bench drove the DAC's steering gates, the clock, Q and the bias lines without the top
level's estimated wire loads, and loaded the second OTA's bias output with OTA1's diode. The
mirror_sine bench fed the photocurrent straight into the mirror, leaving out the test source's swap
switch and the junctions that it and the test units' select switches put on the gate line, and it
held SUM at 0.42 V at every corner instead of at that corner's VCM1.

Fix: both benches now carry the top level's wire loads on the nets that they keep and the OTAs' own
bias diodes; mirror_sine passes the input through yelmon_testsrc with TEST low and holds SUM at VCM1.
At tt the second harmonic moved from -63.2 to -62.9 dBc and the nominal gain error from +0.011 to
+0.003% FS (single `signoff sim` runs of each bench at tt).
