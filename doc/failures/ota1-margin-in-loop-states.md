# OTA1's margin was judged at a point the loop never holds

The ota1_loop bench balanced SUM with a bench source at the mirror current, so C1 carried no current
and OTA1's output sink sat at the output source's 63 uA. The loop never holds that point. Between
pulses OUT1 sources the mirror current, (Iin + 25 uA)/8, into C1, which leaves the sink 35 uA at
200 uA in and tt. During a pulse OUT1 sinks the DAC's excess over the mirror current, and the sink
carries 97 to 122 uA. With the bench set to each of these states, the margin was 47.9 degrees at
fast and 59.0 at tt in the gap at 200 uA, against 65.0 and 79.0 from the single point. At 35 to
41 uA the sink's 1/gm exceeds the 2.34 kOhm zero resistor, so the Miller branch's zero had moved into
the right half plane. A larger resistor alone traded the gap at fast against the pulse at slow
(2.86 kOhm: 57.0 and 61.8 degrees).

Fix: the bench now runs the gap and pulse states at 0, 100 and 200 uA in and reports the worst margin.
OTA1's output source takes 15 uA from the tail (79 uA against 65 uA), so the sink keeps 41 uA or more
in every state, and the zero resistor became 2.9 kOhm of rppd. The worst state then gave 83.1, 71.0
and 70.9 degrees at tt, slow and fast. The resistor is now salicided poly (note on OTA1's margin with
slow transistors, cold, at 1.32 V).

The tries, in degrees from the six-state bench with OTA1 edited (rppd zero resistor):

| Source, tail | Rz | fast, gap 200 uA | tt, worst | slow, pulse 0 uA | Note |
|---|---|---|---|---|---|
| 63 uA, 80 uA | 2.34 kOhm | 47.9 | 59.0 | 86.2 | earlier circuit |
| 63 uA, 80 uA | 2.86 kOhm | 57.0 | 69.3 | 61.8 | |
| 63 uA, 80 uA | 3.51 kOhm | 66.7 | 59.8 | 37.7 | |
| 79 uA, 65 uA | 2.34 kOhm | 62.8 | 74.5 | 96.3 | |
| 79 uA, 65 uA | 2.86 kOhm | 70.9 | 83.1 | 71.0 | used |

The new currents and resistor moved the whole-circuit rows as below. Each figure is one nominal run
of `signoff sim signoff/yelmon.toml BENCH --corner CORNER --samples 0`, before the change (OTA1 with
the 63 uA source, 80 uA tail and 2.34 kOhm) and after it. The loop bench runs 512 clocks at half
scale. The before figures come from the last CI run, except those of the transfer bench at fast,
which was run again with the earlier OTA1.

| Figure | tt before / after | slow before / after | fast before / after |
|---|---|---|---|
| transfer gain_error_pct | -0.12 / -0.10 | -0.37 / -0.37 | +0.668 / +0.888 |
| transfer offset_pct | -0.05 / -0.05 | -0.08 / -0.08 | +0.021 / +0.012 |
| transfer test_current_hi_pct | -0.277 / -0.275 | -0.220 / -0.220 | -0.755 / -0.750 |
| loop mean_error_pct | -0.24 / -0.24 | 0.00 / 0.00 | +0.24 / +0.49 |
| loop longest_run | 3 / 3 | 4 / 4 | 4 / 4 |
| loop sum_min_v | 0.401 / 0.407 | 0.365 / 0.369 | 0.432 / 0.442 |
| loop sum_max_v | | 0.427 / 0.423 | |
| supply idd_ua | 397.7 / 395.5 | | |
| noise inband_na | 8.05 / 8.05 | 7.89 / 7.89 | 8.18 / 8.19 |

The gain at fast rises by 0.22% FS, at 180 uA alone (d90 0.8250 before, 0.8265 after). Of the two
parts of the change, the source current alone gives +0.857% FS and the resistor alone +0.765% FS in
the same bench, so both add to it through OTA1's response while it sources the mirror current. The
transfer_duty bench at fast now gives +1.30 and +0.48% FS at 24.9 and 25.1 ns of clock high time
(limit 1.5), and -0.406% FS per 100 ps. The loop's mean error at fast is one count of 512 higher
(258 ones against 257).
