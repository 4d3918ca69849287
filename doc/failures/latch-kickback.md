# Comparator kickback

A 2/0.5 um input pair drew 3.9 fC from each input at every strobe. With 100 Ohm on one input and
100 kOhm on the other, that became a differential error large enough to hold Q at 1 against -40 mV.

Fix (partial): a 1/0.4 um pair draws 1.6 fC, and VCM2 carries 2 pF of decoupling in the bias block. A
static offset of 5 to 10 mV remains when the two inputs see different impedances. It shifts only the mean
of OUT2 in the loop.
