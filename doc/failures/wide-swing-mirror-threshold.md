# The wide-swing mirror with a fixed cascode bias fails at low input current

With a fixed VBNC, the 8:1 ratio varied by 1.5 to 5% over 20 to 200 uA at tt and was up to 35% off at
fast at 20 uA. The long sg13_lv NMOS threshold is only 0.16 V at tt and 0.08 V at fast (L = 10 um), so
at 2.5 uA a unit's gate, which is the input node, sits at 0.15 V (tt) or 0.07 V (fast). That leaves no
room for a saturated bottom device and a saturated input cascode below it. The classic cascode mirror
does no better: its diode is not saturated at fast and 2.5 uA, and its output needs 0.42 V at slow.

Fix: an amplifier (Vds equalizer) drives the output cascode's gate so that the output bottom device's
drain sits at the first input unit's drain voltage. It also raises the output resistance, which a plain
cascode with gm/gds of 30 to 60 cannot bring to the 0.2% of the ratio row. The pedestal has the same
equalizer. Still open at fast: the ratio is 9.70 at 20 uA and changes by 0.255% over the output range,
and the pedestal is 17% high.
