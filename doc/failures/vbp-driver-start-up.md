# The VBP driver took half a millisecond to start at slow

With VDD and IREF ramped over 1 us at slow, the pin's current dragged IREF to -0.53 V before the
reference unit conducted, which cut the follower off. VBP then came within 1 mV of its final value,
held there by the feedforward capacitor, and the reference unit carried only 0.6% more than IREF, so
IREF rose at about 2 V/ms. It would have needed about 0.5 ms to reach its operating point.

Fix: a 2/1 PMOS from VBP to VSS with its gate on IREF. It conducts only while IREF sits well below VBP
and pulls VBP down, so the reference unit charges IREF at its full current. IREF now reaches 0.36 V
within 13 us. A tail with a time constant near 100 us remains from the low zero of the loop, so the
reference unit is within 0.05% of IREF after 224 us at slow and 127 us at fast. This is still open if
a faster power-up is needed.
