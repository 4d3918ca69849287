# OTA1's output sink left the first stage's cascode in triode

With a 20/0.5 um output sink, the first stage's output sat at 0.24 V at fast and left its output-side
cascode 58 mV of drain voltage. The loop gain fell to 58 dB and the offset grew to 3.4 mV, and 5.8 mV
with a 40/0.5 um sink, which fails the bench's operating-point check.

Fix: a 16/0.7 um sink holds that node at 0.28 V at fast.
