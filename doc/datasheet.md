# yelmon datasheet

yelmon converts a photodiode current of 0 to 200 uA into a 1-bit stream at the clock rate. The bit
density d follows

    d = 0.1 + 0.8 * Iin / 200 uA

so that 0 uA gives 0.1 and 200 uA gives 0.9. You average the stream over a window of your choice: a
512-clock mean resolves one count in 0.24% of full scale. Offset and gain are the intercept and slope of
the line through 10% and 90% of full scale, in % of full scale, and are untrimmed.

Every figure below comes from a simulation of the schematic (transistors, kit models, junction areas and
estimated wire loads) at the corner given. No layout has been extracted yet.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IIN | input | photodiode current, 0 to 200 uA sunk into the pin; 0.62 V at 200 uA (tt), 0.72 V (slow), 0.49 V (fast) |
| IREF | input | 12.5 uA drawn out of the pin by the bench; the pin sits at 0.54 V (tt), 0.38 V (slow), 0.72 V (fast) |
| CLK | input | 20 MHz, duty cycle 50 +- 0.1% |
| RST | input | high holds both integrators reset and the bit at 0 |
| TEST | input | high replaces IIN by the test current and shunts the IIN pin to VSS |
| TSEL | input | test current 20 uA when low, 180 uA when high |
| BIT | output | bit stream, held from each falling CLK edge to the next |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| Clock | 20 MHz, 50 +- 0.1% duty cycle |
| Reference | 12.5 uA from a source with at least 1 GOhm of shunt resistance |
| Photodiode capacitance | 2 pF for the harmonic figure below; the input loop is stable up to 20 pF |
| Power-up | hold RST for at least 15 us after VDD and IREF are up |

The DAC pulse is the high half of CLK, so the clock's duty cycle sets the gain: the transfer bench
prints -0.40% of gain per 100 ps of high time at tt and fast. Release RST while CLK is high. The
comparator then makes its first decision at the next falling edge. After power-up the input mirror's
gate-line driver needs about 13 us at slow to settle within 0.1% FS, from a review's transient of the
schematic; no bench of the project repeats it.

With a 20 pF photodiode the second harmonic of a -6 dBFS sine at 19 kHz rises to about -65 dBc at fast
(-70 dBc at tt), because the input node still follows the mirror's gate line.

## Performance

| Parameter | Condition | Figure | Limit | Run |
|---|---|---|---|---|
| Bitstream mean error at 100 uA | 512 clocks after reset, tt / slow / fast | -0.24 / 0.00 / +0.24% FS | +-1% FS | loop bench |
| Longest run of equal bits at 100 uA | tt / slow / fast | 3 / 4 / 4 | 5 | loop bench |
| Test mode, 20 and 180 uA | 512 clocks after reset, tt | -0.28 / -0.45% FS | +-1% FS | loop bench |
| Gain error | 30 samples at tt; slow and fast nominal | -0.55 to +0.37% FS; -0.36 and +0.97% FS | 1.5% FS | transfer bench |
| Offset | 30 samples at tt; slow and fast nominal | -0.19 to +0.08% FS; -0.08 and +0.03% FS | 0.5% FS | transfer bench |
| Gain error, CLK high 24.9 and 25.1 ns | tt / fast | +0.30, -0.50 / +1.38, +0.57% FS | 1.5% FS | transfer_duty bench |
| Mirror ratio change, 0.35 to 0.75 V | tt / slow / fast | 0.020 / 0.020 / 0.037% | 0.2% | mirror bench |
| Input pin at 200 uA | slow | 0.72 V | 0.9 V | mirror bench |
| OTA1 phase margin | tt / slow / fast | 78.9 / 87.7 / 65.0 deg | 60 deg | ota1_loop bench |
| OTA2 phase margin | tt / slow / fast | 66.8 / 64.8 / 69.8 deg | 60 deg | ota2_loop bench |
| Gate-line driver phase margin, 2 and 20 pF | worst of tt, slow, fast | 66.1 and 71.3 deg | 60 deg | gate_loop bench |
| Mirror equalizer phase margin | tt / slow / fast | 80.6 / 82.6 / 78.8 deg | 60 deg | mirror_eq_loop bench |
| Supply current at 200 uA | tt | 395.6 uA | 400 uA | supply bench |
| DAC pulse width error | tt / slow / fast | -7.6 / -14.6 / -17.3 ps | +-100 ps | rzdrv bench |
| Test current against the external input, 20 uA | tt / slow / fast | -0.031 / -0.014 / -0.073% FS | 0.1% FS | transfer bench |
| Test current against the external input, 180 uA | tt / slow / fast | -0.27 / -0.20 / -1.00% FS | 0.2% FS | transfer bench |
| Mirror second harmonic, 19 kHz, -6 dBFS | tt / slow / fast | -80.6 / -83.0 / -71.8 dBc | -80 dBc | mirror_sine bench |
| In-band input noise, 150 Hz to 39 kHz | tt / slow / fast | 8.05 / 7.89 / 8.24 nA rms | 4.5 nA | noise bench, an estimate from .noise |

Every figure in this table comes from the schematic, from the `signoff run` that the README's results
table gives. The test-mode reading at 180 uA differs from the external input because VBP's gate
tunnelling lowers the DAC below IREF in normal mode by 0.28% at tt and 1.1% at fast, which the external
input does not share. The noise is an estimate from .noise, because ngspice has no periodic noise
analysis: the DAC's share is weighted by its on-time at mid-scale, 0.25. In test mode the supply
current rises by the 180 uA test current at TSEL = 1.

## Integrator waveforms

![Integrator outputs and the bit stream at 100 uA, tt, released from reset at 0.81 us](loop_tt.png)

The plot is written by `python3 doc/plots.py RUN_FOLDER doc/loop_tt.png` from a loop bench run at tt.
During reset, OUT1 sits above SUM by the reset switch's drop, and OUT2 near VCM2. The spikes on SUM are
the charge of the DAC's steering switch at each edge.
