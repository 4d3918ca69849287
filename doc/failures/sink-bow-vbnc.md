# The sink's bow cost the model 2 dB without noise

With the degenerated units built, the loop model without noise gave 85.67, 84.79 and 86.71 dB at tt,
slow and fast (CI run of commit 86a9d23), against 87.28, 86.71 and 85.43 dB before, so the own row's
85 dB was missed at slow, and the seed-7 SNDR fell to 74.78 dB at tt.

Cause: the input block run's parabola through the sink current at 20, 100 and 180 uA had a curvature
of 0.158 per A at tt (0.133 before). A hand run of that deck showed that VBNC, the input cascodes'
gate, sets it: the bottoms' drain voltage moves the equalizer's systematic offset with the current.
With the 2.5 uA branch that feeds the VBNC diode 10% low by a resistor slip (note on the units'
saturation at hot corners), the curvature had been 0.068. The pedestal units' missing cascodes add
only 0.019.

Fix: the VBNC diode and its twin are 1.15/4 um instead of 1/4, which lowers VBNC by a few mV at the
same current. The curvature is 0.056, 0.141 and -0.041 per A at tt, slow and fast (hand runs of the
input deck on the schematic), and the model bench gave 87.34 and 86.66 dB without noise at tt and
slow, with the harmonic row at -83.7, -90.1 and -83.9 dBc (runs outside CI on the same change).
