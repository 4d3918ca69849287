# Dump hold amplifier margin while the pulse is on

The dump_hold_loop bench opens the amplifier's loop between HOLD and HOLD_SENSE. With the first
amplifier (2/0.5 load, 0.1 pF Miller capacitor straight onto the held node) it gave 80.0, 81.3 and
73.5 degrees in the dump state at tt, slow and fast, but only 54.8 degrees at tt and 57.9 at slow
while the pulse is on (71.8 at fast), against the 60 degrees of the dump_hold_phase_margin row.

While the pulse is on, the dump switch is open and the sink carries only the standing 2.5 uA. Its
transconductance is then about twice the pair's, so the Miller capacitor's right-half-plane zero,
gm6/(2 pi Cc), lies near twice the unity-gain frequency and takes about 25 degrees. The hand .ac
deck of the review had found the same low end (56 degrees).

Fix: a 40 kOhm rppd in series with the capacitor, above 1/gm6 of the sink in both states, turns the
zero into a left-half-plane one. The tries on the way, in degrees from the same bench with the
circuit edited (2/0.5 load unless given):

| Change | tt, pulse | slow, pulse | Note |
|---|---|---|---|
| none | 54.8 | 57.9 | |
| Miller capacitor 0.2 pF | 64.5 | 67.0 | unity gain at 14 MHz |
| standing current 5 uA | 67.1 | 69.0 | 2.5 uA more supply current |
| tail 1.25 uA | 65.2 | 67.0 | half the slew current |
| series 5, 10 and 15 kOhm | 58.5, 61.9, 65.2 | 62.7, 67.3, 71.6 | |
| 2/2 load, series 30 kOhm | 65.8 | 74.6 | loop bench operating point failed in one case |
| 2/2 load, series 40 kOhm | 70.5 | 78.3 | used |
