# yelmon datasheet

yelmon converts the current of a laser driver's monitor photodiode, 0 to 200 uA, into a 1-bit stream
at the clock rate, with a second-order continuous-time delta-sigma loop on IHP SG13G2. The bit density
d follows

    d = 0.1 + 0.8 * Iin / 200 uA

so 0 uA gives 0.1 and 200 uA gives 0.9. You recover the current as Iin = (d - 0.1) / 0.8 * 200 uA
from the mean of the stream over a window of your choice, or with a decimation filter. A 512-clock
mean resolves one count in 0.24% of full scale. Offset and gain are the intercept and slope of the
line through 10% and 90% of full scale, in % of full scale, and are untrimmed.

A test mode replaces the photodiode by 20 or 180 uA derived from the reference, and a test counter
sums the stream over 4096 clocks and compares the sum with limits on its pins, so that a production
tester can check offset and gain without capturing the stream.

## Using the converter

1. Supply VDD (1.08 to 1.32 V) and draw 12.5 uA out of IREF. Every bias of the converter is mirrored
   from that current.
2. Run CLK at 20 MHz with a duty cycle of 50 +- 0.1%. The DAC pulse is the high half of CLK, so the
   duty cycle sets the gain: 100 ps more high time lowers the gain by 0.40% of full scale.
3. Hold RST high for at least 20 us after VDD and IREF are up, and release it while CLK is high. The
   comparator makes its first decision at the next falling edge.
4. Sink the photodiode current into IIN, with the photodiode returned to its own supply.
5. Read BIT on the rising edge of CLK. It changes just after each falling edge.

A mean taken right after the release of RST carries the reset state. OUT1 is held at VCM1 plus the
drop of the reset switch, which carries the current sunk from SUM, so the state is worth between
about -1.25 DAC pulses (low input, -0.3% FS in a 512-clock mean) and +2.4 pulses (180 uA at slow).
A window that starts a few clocks after the release, as the test counter's does after its 64-clock
wait, sees the loop's own state at both ends instead, which is worth about one count.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | converter, 1.08 to 1.32 V |
| DVDD, DVSS | supply | counter: the standard cells' rails (VDD and VSS of the counter's layout), 1.08 to 1.32 V |
| IIN | input | photodiode current, 0 to 200 uA sunk into the pin; 0.62 V at 200 uA (tt), 0.73 V (slow), 0.49 V (fast) |
| IREF | input | 12.5 uA drawn out of the pin; the pin sits at 0.54 V (tt), 0.38 V (slow), 0.72 V (fast) |
| CLK | input | 20 MHz, duty cycle 50 +- 0.1% |
| RST | input | high holds both integrators reset and the bit at 0 |
| TEST | input | high replaces IIN by the test current and shunts the IIN pin to VSS |
| TSEL | input | test current 20 uA when low, 180 uA when high |
| BIT | output | bit stream, held from each falling CLK edge to the next |
| START | input | counter: starts a measurement at each rising CLK edge at which it is high |
| RST_N | input | counter: asynchronous reset, active low |
| LIM_LO[12:0], LIM_HI[12:0] | input | counter: lowest and highest count that passes |
| COUNT[12:0] | output | counter: ones in the window, 0 to 4096 |
| DONE | output | counter: high when the window is complete |
| PASS | output | counter: high with DONE when LIM_LO <= COUNT <= LIM_HI |

The counter is a synthesized block (yelmon_counter) clocked by CLK, with BIT as its bit-stream input.
It runs from its own supply, DVDD and DVSS, and not from VDD. Its flip-flops are clocked in normal
mode too, so its current is kept out of the converter's supply current.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V on VDD and on DVDD |
| Temperature | -40 to 105 C |
| Clock | 20 MHz, 50 +- 0.1% duty cycle |
| Reference | 12.5 uA from a source with at least 1 GOhm of shunt resistance |
| Photodiode capacitance | at most 7 pF for the second harmonic below -80 dBc; the input loop is stable up to 20 pF |
| Power-up | RST held for at least 20 us after VDD and IREF are up |

After a 1 us ramp of VDD and IREF the mirror output is within 0.1% of full scale of its final value
after 16.4 us at tt, because VBP slews on the 12.5 uA reference alone and the gate line then falls
through its follower's sink.

The photodiode's own capacitance draws a current that follows the input node, and that current adds
to the second harmonic of the mirror output. Keep the photodiode at or below 7 pF if you need the
harmonic of a -6 dBFS sine at 19 kHz below -80 dBc at every corner, which the 75 dB SNDR needs:

| Photodiode capacitance | tt | slow | fast |
|---|---|---|---|
| 2 pF | -84.7 | -86.7 | -87.8 dBc |
| 5 pF | -85.9 | -95.2 | -82.3 dBc |
| 6 pF | -86.5 | -97.1 | -81.4 dBc |
| 7 pF | -86.9 | -96.9 | -80.5 dBc |
| 8 pF | -86.7 | -94.9 | -79.6 dBc |
| 10 pF | -85.4 | -90.5 | -77.9 dBc |
| 15 pF | -80.7 | -83.7 | -74.5 dBc |
| 20 pF | -77.1 | -79.8 | -71.9 dBc |

Fast sets the limit. Beyond 7 pF the harmonic at fast rises past -80 dBc (-79.6 dBc at 8 pF) and
reaches -71.9 dBc at 20 pF, where tt and slow miss too (-77.1 and -79.8 dBc). At tt and slow the
photodiode's share first cancels part of the harmonic left at 2 pF, which has the opposite sign
there. The figures come from the mirror_sine bench (`signoff sim signoff/yelmon.toml mirror_sine
--corner CORNER --samples 0 --at cpd=...`) at commit 0988e6e, outside CI, with the drawn core from
its extracted layout and the test source, support and bias cells from their schematics.

## Transfer

| Figure | Condition | Value | Limit |
|---|---|---|---|
| Gain error | 30 mismatch samples at tt, mean +- 3 sigma | -0.85 to +0.21% FS | 1.5% FS |
| Gain error | nominal at tt, slow, fast | -0.32, -0.54, +0.18% FS | 1.5% FS |
| Offset | 30 mismatch samples at tt, mean +- 3 sigma | -0.15 to +0.15% FS | 0.5% FS |
| Offset | nominal at tt, slow, fast | -0.00, -0.01, +0.06% FS | 0.5% FS |
| Bitstream mean error at 100 uA | 512 clocks after reset, tt, slow, fast | -0.24, 0.00, 0.00% FS | +-1% FS |

These come from the transfer and loop benches: transistors, with the core's matched arrays from their
extracted layout and the other blocks from their schematics.

![Transfer error against input current](transfer.png)

The curves are the loop model with each corner's block parameters, 8192 clocks at each of 21 input
currents after 1024 clocks of settling. The squares are the whole circuit's 512-clock means after
reset from the agreement runs, at 10, 50 and 90% of full scale at each corner, which include the
reset state's -0.3% FS. The plot is written by `python3 doc/plots.py transfer` from the model and agreement runs of the `.ci/run` on a clean clone of commit 1a86692 (2026-12-26): the curves and circles come from the model, the squares from transistors with the core's extracted layout.

The model agrees with the transistors over the same 512 clocks from the same reset state:

| Input | tt | slow | fast | Limit |
|---|---|---|---|---|
| 10% (20 uA) | 0.00 | 0.00 | 0.00 | 0.5% FS |
| 50% (100 uA) | 0.00 | 0.00 | 0.00 | 0.5% FS |
| 90% (180 uA) | 0.24 | 0.24 | 0.24 | 0.5% FS |

The gap is in % of full scale, and one count in 512 clocks is 0.24%. The model's changes of state lie within 2.3% of the circuit's at tt, 1.4% at slow and 8.9% at fast (at 50%).

## Noise and SNDR

![Spectrum of the loop model, -6 dBFS near 19 kHz, tt](spectrum.png)

The spectrum is the loop model's bit stream at tt with noise, 2^17 clocks, Hann window, for a
-6 dBFS sine at 19.07 kHz about mid-scale. The plot is written by `python3 doc/plots.py spectrum` from the model bench's run at tt of the `.ci/run` on a clean clone of commit 1a86692 (2026-12-26). The dotted line is the band edge, 39 kHz
(OSR 256).

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| SNDR, -6 dBFS at 19.07 kHz, seed 7 (model, noise from .noise) | 76.48 | 75.74 | 74.80 dB | 75 dB, missed at fast |
| SNDR, the same, seeds 8 and 9 (model) | 74.93, 75.08 | 75.95, 75.46 | 75.52, 75.77 dB | 75 dB on the worst, missed at tt and fast |
| SNDR, -6 dBFS at 1.98 kHz, seed 7 (model, noise from .noise) | 75.64 | 75.70 | 74.76 dB | 75 dB, missed at fast |
| SNDR without noise sources, 19.07 kHz (model) | 87.62 | 88.26 | 87.57 dB | 85 dB |
| In-band input noise, 150 Hz to 39 kHz, at 100 uA, DAC share weighted by 0.25 (transistors, .noise) | 6.16 | 5.86 | 6.48 nA rms | 4.5 nA, missed |

The noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices
are silent in transient. The block runs fit the input path's noise referred to the photodiode, and
the DAC's noise referred to SUM from 150 Hz to 100 MHz as a floor, flicker noise, a one-pole part
(the reference unit's noise on VBP, which the five DAC units copy) and a rise near the clock's
harmonics. The model steps each part through its own generator and gates their sum with the DAC
pulse, so the noise near 20 and 40 MHz folds into the band as it does in the circuit. The last row is
the conservative bound, which weights every part of the DAC's noise with the 0.25 on-time.

Each figure is one realization from a fixed seed. The nine figures at 19 kHz lie between 74.80 and
76.48 dB, and the worst misses 75 dB by 0.07 dB at tt and 0.20 dB at fast. Without its noise sources
the model reaches 87.6 to 88.3 dB, so the front end's noise sets the figure: at fast, the DAC's
in-band noise (mostly the reference unit's noise, which the five DAC units copy), the mirror's output
unit, whose noise reaches the input eight times over, and the DAC's current noise above 10 MHz, which
the pulse folds into the band. The current-source units are degenerated by 0.18 V of resistor drop
for this, and the in-band noise fell from about 8 nA to about 6 nA with them.

## Test mode and the test counter

With TEST high, the swap switch opens, an NMOS shunts the IIN pin to VSS, and the test source feeds
20 uA (TSEL low) or 180 uA (TSEL high), copied from the reference, into the drains of the mirror's
input devices (MI_X) through NMOS switches. The densities are 0.18 and 0.82.

You can leave the laser running during the test. With 200 uA still driven into IIN through the
photodiode's 2 pF, the shunt holds the pin at 0.47 V at slow and 0.16 V at fast, and the 512-clock
means after reset stay within 0.3% FS of the test densities (the row with 200 uA at IIN below, from
the loop bench's test_mode_driven runs of the `.ci/run` on a clean clone of commit 1a86692 (2026-12-26)).

To test a part, set TEST and TSEL, release RST as above, and assert START for one clock. The counter
ignores 64 clocks while the loop settles, sums BIT over the next 4096 clocks, and raises DONE 4160
clocks (208 us) after START, with PASS high when LIM_LO <= COUNT <= LIM_HI. DONE, PASS and COUNT hold
until the next START or reset, and a START during a measurement begins a new one. The expected counts
are 737.28 (TSEL low) and 3358.72 (TSEL high), and one percent of full scale is 32.77 counts, so
limits of 705 to 770 and 3326 to 3391 accept a converter within 1% of full scale. The tester reads
offset and gain from the two counts as from the 10% and 90% points of the transfer.

After the test, pull TEST low, hold RST high for at least 20 us as at power-up, and release it while
CLK is high before you read the stream again, because the input path and the loop take longer than an
overload's 64 clocks to leave the test state.

| Figure | Condition | Value | Limit |
|---|---|---|---|
| Bitstream mean error in test mode | TSEL low and high, 512 clocks after reset, tt (transistors) | -0.28 and -0.45% FS | +-1% FS |
| Bitstream mean error in test mode, 200 uA at IIN | TSEL low and high, 512 clocks after reset, slow and fast (transistors) | slow -0.28 and +0.04% FS, fast -0.28 and +0.04% FS | +-1% FS |
| Test current against the external input, 20 uA | tt, slow, fast (transistors) | -0.015, -0.011, -0.023% FS | 0.1% FS |
| Test current against the external input, 180 uA | tt, slow, fast (transistors) | -0.149, -0.153, -0.183% FS | 0.2% FS |
| Counter bench failures | test mode through the loop model, limits around, at and one count off the count, streams of known count | 0 | 0 |
| Unknown counter outputs after reset | Icarus | 0 | 0 |
| Counter routed by the stock flow | violations | 0 | 0 |
| Counter setup and hold slack | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, 5% derate | setup 18.20 and 20.26 ns, hold 0.543 and 0.198 ns | 0 ns |

The nominal test reading at 180 uA meets its own budget at every corner. Under mismatch its spread
at tt reaches -0.35% of full scale (mean - 3 sigma), so a tester should allow for about -0.35% in the
high reading. The counter is placed and routed by the
kit's stock OpenROAD flow (29 flip-flops, 416 cells and a die of 23,838 um^2 in the run that the counter's note describes). See doc/blocks/counter.md for its timing.

## Overload

An input above full scale asks for a density above one. The bit stays at 1, and both integrators run
to their rails within about 60 clocks. When the input returns into range, OUT1 must first slew back
from its rail, so the bit stays at 1 for 26 to 29 more clocks before the loop finds its state again.
A mean that starts after the test counter's 64-clock wait is within one count of the ideal at every
corner. After an overload, discard at least 64 clocks before you average.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Bitstream mean error, 256 clocks from 64 clocks after the step | 0.00 | -0.49 | +0.49% FS | +-1% FS |
| Ones in a row after the step | 27 | 29 | 26 | |
| OUT1, lowest and highest | 0.077, 1.230 | 0.022, 1.115 | 0.146, 1.345 V | |
| OUT2, lowest and highest | 0.198, 0.859 | 0.086, 0.784 | 0.318, 0.959 V | |

The loop is held at 250 uA (125% of full scale) for 100 clocks from the release of reset, by which
both integrators sit at their rails (runs with 300 clocks gave the same recovery), and the input then
steps to 100 uA through the same photodiode capacitance. One count in 256 clocks is 0.49% FS. The
figures come from the whole circuit on transistors, with the drawn core from its extracted layout and
the other blocks from their schematics, in the overload bench's runs of the `.ci/run` on a clean clone of commit 1a86692 (2026-12-26).

![OUT1, OUT2, the running density and the bits around the step from 250 to 100 uA, tt](overload_tt.png)

The plot is written by `python3 doc/plots.py overload` from the overload bench's run at tt named
above. The dashed line is the step, and the shaded span is the 256-clock window. The middle trace is
the mean of the last 32 bits, against the ideal density of 0.5.

## Performance

| Parameter | Condition | Figure | Limit | Run |
|---|---|---|---|---|
| Bitstream mean error at 100 uA | 512 clocks after reset, tt / slow / fast | -0.24 / 0.00 / 0.00% FS | +-1% FS | loop bench |
| Longest run of equal bits at 100 uA | tt / slow / fast | 3 / 4 / 4 | 5 | loop bench |
| Test mode, 20 and 180 uA | 512 clocks after reset, tt | -0.28 / -0.45% FS | +-1% FS | loop bench |
| Test mode with 200 uA at IIN, 20 and 180 uA | 512 clocks after reset, slow / fast | -0.28, +0.04 / -0.28, +0.04% FS | +-1% FS | loop bench |
| Recovery from 250 uA to 100 uA | 256 clocks from 64 clocks after the step, tt / slow / fast | 0.00 / -0.49 / +0.49% FS | +-1% FS | overload bench |
| Gain error | 30 samples at tt; slow and fast nominal | -0.85 to +0.21% FS; -0.54 and +0.18% FS | 1.5% FS | transfer bench |
| Offset | 30 samples at tt; slow and fast nominal | -0.15 to +0.15% FS; -0.01 and +0.06% FS | 0.5% FS | transfer bench |
| Gain error, CLK high 24.9 and 25.1 ns | tt / fast | +0.08, -0.71 / +0.58, -0.22% FS | 1.5% FS | transfer_duty bench |
| Mirror ratio change, 0.35 to 0.75 V | tt / slow / fast | 0.021 / 0.020 / 0.033% | 0.2% | mirror bench |
| Input pin at 200 uA | slow | 0.72 V | 0.9 V | mirror bench |
| OTA1 phase margin, worst of the gap and pulse states at 0, 100 and 200 uA | tt / slow / fast | 83.3 / 73.6 / 72.2 deg | 60 deg | ota1_loop bench |
| OTA2 phase margin, worst of OUT1 at VCM2 and 0.25 V either side | tt / slow / fast | 66.8 / 65.2 / 69.5 deg | 60 deg | ota2_loop bench |
| Gate-line driver phase margin | 0 to 200 uA, 2 and 20 pF, -40 to 105 C: tt / slow / fast | 64.5 / 66.6 / 61.7 deg | 60 deg | gate_loop bench |
| Mirror equalizer phase margin | tt / slow / fast | 80.9 / 82.7 / 79.0 deg | 60 deg | mirror_eq_loop bench |
| Dump hold amplifier phase margin, dump and pulse states at 0, 100 and 200 uA | tt / slow / fast | 70.3 / 61.5 / 80.7 deg | 60 deg | dump_hold_loop bench |
| Supply current at 200 uA | tt, VDD alone, the counter's DVDD current not included | 399.7 uA | 400 uA | supply bench |
| DAC pulse width error | tt / slow / fast | -7.0 / -13.6 / -16.6 ps | +-100 ps | rzdrv bench |
| Power-up, mirror output within 0.1% FS | tt / slow / fast | 16.4 / 14.5 / 11.2 us | 20 us | power_up bench |
| Test current against the external input, 20 uA | tt / slow / fast | -0.015 / -0.011 / -0.023% FS | 0.1% FS | transfer bench |
| Test current against the external input, 180 uA | tt / slow / fast | -0.149 / -0.153 / -0.183% FS | 0.2% FS | transfer bench |
| Test current against the external input, 180 uA, 30 samples | tt | -0.35 to +0.07% FS (missed) | 0.2% FS | transfer bench |
| Mirror second harmonic, 19 kHz, -6 dBFS | tt / slow / fast | -83.7 / -90.1 / -83.9 dBc | -80 dBc | mirror_sine bench |
| In-band input noise, 150 Hz to 39 kHz, DAC share weighted by 0.25 | tt / slow / fast | 6.16 / 5.86 / 6.48 nA rms | 4.5 nA | noise bench, an estimate from .noise |
| SNDR, -6 dBFS at 19.07 kHz, OSR 256, seed 7 | tt / slow / fast | 76.48 / 75.74 / 74.80 dB | 75 dB | model bench, noise an estimate from .noise |
| SNDR, the same, worst of the seeds 7, 8 and 9 | tt / slow / fast | 74.93 / 75.46 / 74.80 dB | 75 dB | model bench, noise an estimate from .noise |
| SNDR, -6 dBFS at 1.98 kHz, OSR 256, seed 7 | tt / slow / fast | 75.64 / 75.70 / 74.76 dB | 75 dB | model bench, noise an estimate from .noise |
| SNDR without noise sources, 19.07 kHz | tt / slow / fast | 87.62 / 88.26 / 87.57 dB | 85 dB | model bench |
| Model against transistors, 512 clocks after reset | 10, 50, 90% at tt / slow / fast | 0.24 / 0.24 / 0.24% FS at most | 0.5% FS | agreement bench |
| Model's changes of state against the circuit's, 512 clocks | 10, 50, 90% at tt / slow / fast | 2.3 / 1.4 / 8.9% at most | 10% | agreement bench |
| Counter bench failures, unknown outputs after reset | Icarus | 0, 0 | 0 | counter bench |
| Counter route violations, setup and hold slack | stock flow, slow and fast Liberty, 5% derate | 0; 18.20 / 20.26 ns; 0.543 / 0.198 ns | 0; 0 ns | flow bench |

Every figure in this table comes from the `.ci/run` on a clean clone of commit 1a86692 (2026-12-26). The transistor
figures use the core's extracted layout and the other blocks' schematics; the model figures come from
the loop model with block parameters measured at each corner in the same run.

## Integrator waveforms

![Integrator outputs and the bit stream at 100 uA, tt, released from reset at 0.81 us](loop_tt.png)

The plot is written by `python3 doc/plots.py loop` from the loop bench's run at tt of the `.ci/run` on a clean clone of commit 1a86692 (2026-12-26), with the core from its extracted layout. During reset, OUT1 sits above SUM by the reset switch's drop, and OUT2 near VCM2. The spikes
on SUM are the charge of the DAC's steering switch at each edge.

## Drawn core

![Core layout](core_layout.png)

The core's matched arrays are drawn: the input mirror's eight input units and its output unit at their
centroid, and the reference, five DAC and two pedestal PMOS units, each split into two halves placed
point-symmetric about the array's centre. Above them, the PMOS units' source resistors stand in one
common-centroid row, each resistor split into two series halves placed mirror-symmetric about the
row's centre. Dummies close every transistor array's edge and both ends of the resistor row. The
cell is 206 um by 422 um (86,983 um^2), passes the kit's DRC and matches its schematic in LVS (Core
layout, Checks). The support
circuits, the bias, the OTAs, the loop filter, the latch and the clock driver are not drawn.
