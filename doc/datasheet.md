# yelmon datasheet

yelmon converts a photodiode current of 0 to 200 uA into a 1-bit stream at the clock rate. The bit
density d follows

    d = 0.1 + 0.8 * Iin / 200 uA

so that 0 uA gives 0.1 and 200 uA gives 0.9. You average the stream over a window of your choice: a
512-clock mean resolves one count in 0.24% of full scale. Offset and gain are the intercept and slope of
the line through 10% and 90% of full scale, in % of full scale, and are untrimmed.

Every figure below comes from a simulation of the whole circuit at the corner given: the core's matched
arrays from their extracted layout, and the other blocks from their schematics (transistors, kit models,
junction areas and estimated wire loads).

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
| Power-up | hold RST for at least 20 us after VDD and IREF are up |

The DAC pulse is the high half of CLK, so the clock's duty cycle sets the gain: the transfer bench
prints -0.40% of gain per 100 ps of high time at tt and fast. Release RST while CLK is high. The
comparator then makes its first decision at the next falling edge. After a 1 us ramp of VDD and IREF the
mirror output is within 0.1% FS of its final value after 16.3 us at tt (power_up bench), because VBP
slews on the 12.5 uA reference alone and the gate line then falls through its follower's sink.

With a 20 pF photodiode the second harmonic of a -6 dBFS sine at 19 kHz rises to about -71 dBc at fast
(-76 dBc at tt), because the photodiode's own capacitance draws a current that follows the input node.

## Performance

| Parameter | Condition | Figure | Limit | Run |
|---|---|---|---|---|
| Bitstream mean error at 100 uA | 512 clocks after reset, tt / slow / fast | -0.24 / 0.00 / +0.24% FS | +-1% FS | loop bench |
| Longest run of equal bits at 100 uA | tt / slow / fast | 3 / 4 / 4 | 5 | loop bench |
| Test mode, 20 and 180 uA | 512 clocks after reset, tt | -0.28 / -0.45% FS | +-1% FS | loop bench |
| Gain error | 30 samples at tt; slow and fast nominal | -0.46 to +0.34% FS; -0.37 and +0.67% FS | 1.5% FS | transfer bench |
| Offset | 30 samples at tt; slow and fast nominal | -0.15 to +0.09% FS; -0.08 and +0.02% FS | 0.5% FS | transfer bench |
| Gain error, CLK high 24.9 and 25.1 ns | tt / fast | +0.28, -0.52 / +1.08, +0.26% FS | 1.5% FS | transfer_duty bench |
| Mirror ratio change, 0.35 to 0.75 V | tt / slow / fast | 0.020 / 0.020 / 0.047% | 0.2% | mirror bench |
| Input pin at 200 uA | slow | 0.73 V | 0.9 V | mirror bench |
| OTA1 phase margin | tt / slow / fast | 79.0 / 87.7 / 65.0 deg | 60 deg | ota1_loop bench |
| OTA2 phase margin | tt / slow / fast | 66.8 / 64.8 / 69.8 deg | 60 deg | ota2_loop bench |
| Gate-line driver phase margin | 0 to 200 uA, 2 and 20 pF, -40 to 105 C: tt / slow / fast | 64.5 / 66.3 / 62.1 deg | 60 deg | gate_loop bench |
| Mirror equalizer phase margin | tt / slow / fast | 80.7 / 82.6 / 78.7 deg | 60 deg | mirror_eq_loop bench |
| Dump hold amplifier phase margin | tt / slow / fast | 70.5 / 78.3 / 80.7 deg | 60 deg | dump_hold_loop bench |
| Supply current at 200 uA | tt | 397.7 uA | 400 uA | supply bench |
| DAC pulse width error | tt / slow / fast | -6.8 / -13.3 / -16.5 ps | +-100 ps | rzdrv bench |
| Power-up, mirror output within 0.1% FS | tt / slow / fast | 16.3 / 14.8 / 11.1 us | 20 us | power_up bench |
| Test current against the external input, 20 uA | tt / slow / fast | -0.031 / -0.014 / -0.047% FS | 0.1% FS | transfer bench |
| Test current against the external input, 180 uA | tt / slow / fast | -0.28 / -0.22 / -0.75% FS | 0.2% FS | transfer bench |
| Mirror second harmonic, 19 kHz, -6 dBFS | tt / slow / fast | -84.2 / -89.8 / -86.4 dBc | -80 dBc | mirror_sine bench |
| In-band input noise, 150 Hz to 39 kHz | tt / slow / fast | 8.05 / 7.89 / 8.18 nA rms | 4.5 nA | noise bench, an estimate from .noise |

Every figure in this table comes from the `.ci/run` that the README's results table gives, with the
core from its extracted layout and the other blocks from their schematics. The test-mode reading at
180 uA differs from the external input because VBP's gate tunnelling lowers the DAC below IREF in
normal mode, which the external input does not share. The noise is an estimate from .noise, because
ngspice has no periodic noise analysis: the DAC's share is weighted by its on-time at mid-scale, 0.25.
In test mode the supply current rises by the 180 uA test current at TSEL = 1.

## Integrator waveforms

![Integrator outputs and the bit stream at 100 uA, tt, released from reset at 0.81 us](loop_tt.png)

The plot is written by `python3 doc/plots.py RUN_FOLDER doc/loop_tt.png` from the loop bench run at tt of
the same `.ci/run`, with the core from its extracted layout.
During reset, OUT1 sits above SUM by the reset switch's drop, and OUT2 near VCM2. The spikes on SUM are
the charge of the DAC's steering switch at each edge.

## Drawn core

![Core layout](core_layout.png)

The core's matched arrays are drawn: the input mirror's eight input units and its output unit at their
centroid, and the reference, five DAC and two pedestal PMOS units, each split into two halves placed
point-symmetric about the array's centre. Dummies close every array edge. The cell is 200 um by 356 um
(71,300 um^2), passes the kit's DRC and matches its schematic in LVS (doc/blocks/core-layout.md). The
support circuits, the bias, the OTAs, the loop filter, the latch and the clock driver are not drawn.
