# OTA1 current ratios drifted with drain voltage

With L = 0.5 um, the copy that biases OTA1's tail sat at 0.77 V of drain voltage against 0.35 V on its
reference diode and ran 19% high (28% at fast), while the folding sinks ran 10% low. The load current,
which is the sink current less half the tail, fell to 6 to 8 uA at fast.

Fix: L = 1 um on every ratioed device, a narrower copy (4.2 um instead of 5 um) for the tail bias, and
wider folding sinks.
