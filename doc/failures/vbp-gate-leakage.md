# Gate tunnelling current on VBP lowered the DAC current

The DAC charge per pulse was 1.4% low at tt, and the gain error under mismatch missed its row
(mean + 3 sigma of 1.61%). The DAC units carried 12.343 uA, exactly what the reference branch carried,
while the bench drew 12.500 uA out of IREF. The difference is the gate tunnelling current of every thin-
oxide PMOS on VBP (about 29,000 um^2), which flows into the gate line and out of the diode-connected
reference through the IREF pin: 158 nA at tt, 53 nA at slow and 450 nA at fast (1.3, 0.4 and 3.6%).

Fix: the test-source units (about two thirds of that area) sit on their own gate line, switched to VBP only in test
mode, where every current is a copy of the same line and the leakage cancels in the density. The OTA
bias copies keep the reference's W/L at 1/24 of its area. The gain error at tt fell from +0.95% to
+0.01% on the nominal run. About a third of the leakage remains, from the reference, DAC and pedestal
units themselves, which must keep their 1200 um^2.
