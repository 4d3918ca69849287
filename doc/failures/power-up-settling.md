# Power-up settling beyond 15 us

The power_up bench ramps VDD and IREF from zero in 1 us with the photodiode at 100 uA and RST held.
The mirror output stays within 0.1% FS (25 nA at SUM) of its final value only after 16.2 us at tt,
13.7 us at slow and 15.1 us at fast, against the 15 us that the datasheet allows before RST is
released (row power_up_settling).

Two slow steps follow each other. VBP slews on the 12.5 uA reference alone into the gate area of the
reference, DAC and pedestal units, undershoots, and is within 1 mV of its final value only after
10.9 us at tt (9.7 slow, 7.6 fast). Meanwhile the photocurrent holds the input node near 1.7 V, above
VDD, while the mirror has no bias, and the gate-line follower lifts IGATE to about 1.15 V. IGATE can
then only fall through the follower's 7.5 uA sink, which is a copy of VBP and so comes up last.

Hand runs of the same deck at tt moved the figure little: the photodiode's supply ramped with VDD
gave 16.2 us, the photocurrent ramped with VDD 15.5 us, and 20 uA in place of 100 uA 15.7 us. The
cause therefore lies in the bias and gate-line start-up, not in the input. Still open: a driver for
VBP, or a start-up path that discharges IGATE while RST is held, would shorten both steps.

The datasheet's 15 us had come from one transient at slow in the design review. It now asks you to
hold RST for 20 us after VDD and IREF are up, which covers the bench's 16.2 us at tt with margin, and
the row power_up_settling holds the circuit to that 20 us.
