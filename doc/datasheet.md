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
| IIN | input | photodiode current, 0 to 200 uA sunk into the pin; 0.27 V at 200 uA (tt), 0.33 V (slow) |
| IREF | input | 12.5 uA drawn out of the pin by the bench; the pin sits at 0.54 V (tt), 0.38 V (slow), 0.73 V (fast) |
| CLK | input | 20 MHz, duty cycle 50 +- 0.1% |
| RST | input | high holds both integrators reset and the bit at 0 |
| TEST | input | high replaces IIN by the test current |
| TSEL | input | test current 20 uA when low, 180 uA when high |
| BIT | output | bit stream, held from each falling CLK edge to the next |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| Clock | 20 MHz, 50 +- 0.1% duty cycle |
| Reference | 12.5 uA from a source with at least 1 GOhm of shunt resistance |

The DAC pulse is the high half of CLK, so the clock's duty cycle sets the gain: 100 ps of high time is
0.4% of gain. Release RST while CLK is high. The comparator then makes its first decision at the next
falling edge.

## Performance

| Parameter | Condition | Figure | Limit | Run |
|---|---|---|---|---|
| Bitstream mean error at 100 uA | 512 clocks after reset, tt / slow / fast | 0.00 / 0.00 / +1.46% FS | +-1% FS | loop bench |
| Test mode, 20 and 180 uA | 512 clocks after reset, tt | -0.28 / +0.04% FS | +-1% FS | loop bench |
| Gain error | tt, nominal; 30 samples | +0.00% FS; -0.63 to +0.60% FS | 1.5% FS (3 sigma) | transfer bench |
| Offset | tt, nominal; 30 samples | +0.04% FS; -0.12 to +0.21% FS | 0.5% FS (3 sigma) | transfer bench |
| Mirror ratio change, 0.35 to 0.75 V | tt / slow / fast | 0.032 / 0.024 / 0.289% | 0.2% | mirror bench |
| Input pin at 200 uA | slow | 0.33 V | 0.9 V | mirror bench |
| OTA1 phase margin | tt / slow / fast | 90.1 / 92.6 / 74.4 deg | 60 deg | ota1_loop bench |
| OTA2 phase margin | tt / slow / fast | 64.7 / 63.3 / 67.5 deg | 60 deg | ota2_loop bench |
| Supply current at 200 uA | tt | 377.9 uA | 400 uA | supply bench |
| DAC pulse width error | tt / slow / fast | -7 / -14 / -15 ps | +-100 ps | rzdrv bench |
| Mirror second harmonic, 19 kHz, -6 dBFS | tt / slow / fast | -62.9 / -67.0 / -58.1 dBc | -80 dBc | mirror_sine bench |

The corner figures are those of the `signoff run` in CI that the README's results table gives, with
its mismatch figures. Gain error and offset at tt without mismatch are printed by the same run's
transfer bench at tt (build/signoff/yelmon/spec/transfer/tt/run.log). In test mode the supply current rises by the 180 uA test
current at TSEL = 1.

## Integrator waveforms

![Integrator outputs and the bit stream at 100 uA, tt, released from reset at 0.81 us](loop_tt.png)

The plot is written by `python3 doc/plots.py RUN_FOLDER doc/loop_tt.png` from a loop bench run at tt.
During reset, OUT1 sits above SUM by the reset switch's drop, and OUT2 near VCM2. The spikes on SUM are
the charge of the DAC's steering switch at each edge.
