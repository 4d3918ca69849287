# The worst of three noise seeds misses the 75 dB SNDR row

The model bench now runs the tone near 19 kHz with the noise seeds 7, 8 and 9 and reports the worst.
With the DAC noise fitted to 100 MHz and gated as the circuit gates it, the seeds spread by up to
1.2 dB, and the worst misses the 75 dB row at every corner:

| Corner | Seed 7 | Seed 8 | Seed 9 | Worst | Without noise |
|---|---|---|---|---|---|
| tt | 75.14 | 74.66 | 74.74 | 74.66 | 88.63 |
| slow | 74.06 | 74.63 | 74.84 | 74.06 | 85.28 |
| fast | 74.56 | 73.81 | 74.99 | 73.81 | 87.46 |

The figures are in dB and come from
`signoff sim signoff/yelmon.toml model --corner CORNER --samples 0 -j 1` on commit 2e0c4c1. The tone
near 2 kHz (seed 7) gave 75.21, 74.53 and 73.66 dB. Without its noise sources the model reaches 85 dB
or more, so the front end's noise sets the figure. At tt the input path's noise (4.1 nA rms in band at
the input, from its fit) and the DAC's gated share (7.9 pA^2/Hz at SUM, about 4.5 nA referred to the
input) are of the same size.

Not fixed. The attempts on the front end's noise apply (see the note on the front end's noise), and
the row stays open with the worst seed's figure.
