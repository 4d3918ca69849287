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

Each release of RST starts both integrators from the same state, which costs about 1.25 DAC pulses
(-0.3% of full scale) in a 512-clock mean taken right after the release.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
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

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| Clock | 20 MHz, 50 +- 0.1% duty cycle |
| Reference | 12.5 uA from a source with at least 1 GOhm of shunt resistance |
| Photodiode capacitance | 2 pF for the harmonic figure below; the input loop is stable up to 20 pF |
| Power-up | RST held for at least 20 us after VDD and IREF are up |

After a 1 us ramp of VDD and IREF the mirror output is within 0.1% of full scale of its final value
after 16.3 us at tt, because VBP slews on the 12.5 uA reference alone and the gate line then falls
through its follower's sink. With a 20 pF photodiode the second harmonic of a -6 dBFS sine at 19 kHz
rises to about -71 dBc at fast (-76 dBc at tt), because the photodiode's own capacitance draws a
current that follows the input node.

## Transfer

| Figure | Condition | Value | Limit |
|---|---|---|---|
| Gain error | 30 mismatch samples at tt, mean +- 3 sigma | GAIN_MC | 1.5% FS |
| Gain error | nominal at tt, slow, fast | GAIN_CORNERS | 1.5% FS |
| Offset | 30 mismatch samples at tt, mean +- 3 sigma | OFFSET_MC | 0.5% FS |
| Offset | nominal at tt, slow, fast | OFFSET_CORNERS | 0.5% FS |
| Bitstream mean error at 100 uA | 512 clocks after reset, tt, slow, fast | FUNCTION | +-1% FS |

These come from the transfer and loop benches: transistors, with the core's matched arrays from their
extracted layout and the other blocks from their schematics.

![Transfer error against input current](transfer.png)

The curves are the loop model with each corner's block parameters, 8192 clocks at each of 21 input
currents after 1024 clocks of settling. The squares are the whole circuit's 512-clock means after
reset from the agreement runs, at 10, 50 and 90% of full scale at each corner, which include the
reset state's -0.3% FS. TRANSFER_RUN

The model agrees with the transistors over the same 512 clocks from the same reset state:

| Input | tt | slow | fast | Limit |
|---|---|---|---|---|
AGREEMENT_ROWS

The gap is in % of full scale, and one count in 512 clocks is 0.24%.

## Noise and SNDR

![Spectrum of the loop model, -6 dBFS near 19 kHz, tt](spectrum.png)

The spectrum is the loop model's bit stream at tt with noise, 2^17 clocks, Hann window, for a
-6 dBFS sine at 19.07 kHz about mid-scale. SPECTRUM_RUN The dotted line is the band edge, 39 kHz
(OSR 256).

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
SNDR_ROWS

The noise is an estimate from .noise, because ngspice has no periodic noise analysis and its devices
are silent in transient. The block runs fit the input-referred density with the DAC on its dump node
and held on SUM, and the model gates the DAC's share with its pulse. The SNDR misses the
specification's 75 dB by 0.7 to 1.3 dB at 19 kHz: the in-band input noise is about 7.1 nA rms in
the model, where 75 dB allows 6.3 nA, and 60% of its power is the DAC's white noise, mostly the
reference unit's noise copied into the five DAC units. Without its noise sources the model reaches
86 to 88 dB, so the noise alone sets the figure.

## Test mode and the test counter

With TEST high, the swap switch opens, an NMOS shunts the IIN pin to VSS, and the test source feeds
20 uA (TSEL low) or 180 uA (TSEL high) into the mirror, copied from the reference. The densities are
0.18 and 0.82.

To test a part, set TEST and TSEL, release RST as above, and assert START for one clock. The counter
ignores 64 clocks while the loop settles, sums BIT over the next 4096 clocks, and raises DONE 4160
clocks (208 us) after START, with PASS high when LIM_LO <= COUNT <= LIM_HI. DONE, PASS and COUNT hold
until the next START or reset, and a START during a measurement begins a new one. The expected counts
are 737.28 (TSEL low) and 3358.72 (TSEL high), and one percent of full scale is 32.77 counts, so
limits of 705 to 770 and 3326 to 3391 accept a converter within 1% of full scale. The tester reads
offset and gain from the two counts as from the 10% and 90% points of the transfer.

| Figure | Condition | Value | Limit |
|---|---|---|---|
| Bitstream mean error in test mode | TSEL low and high, 512 clocks after reset, tt (transistors) | TEST_MODE | +-1% FS |
| Test current against the external input, 20 uA | tt, slow, fast (transistors) | TEST_LOW | 0.1% FS |
| Test current against the external input, 180 uA | tt, slow, fast (transistors) | TEST_HIGH | 0.2% FS |
| Counter bench failures | test mode through the loop model, limits around, at and one count off the count, streams of known count | COUNTER | 0 |
| Unknown counter outputs after reset | Icarus | RESET | 0 |
| Counter routed by the stock flow | violations | ROUTE | 0 |
| Counter setup and hold slack | slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, 5% derate | SLACK | 0 ns |

The test reading at 180 uA misses its own budget, because VBP's gate tunnelling lowers the DAC below
IREF in normal mode, which the external input does not share: a tester should allow for about -0.3%
of full scale at tt and -0.75% at fast in the high reading. The counter is placed and routed by the
kit's stock OpenROAD flow (FLOW_CELLS). See doc/blocks/counter.md for its timing.

## Performance

| Parameter | Condition | Figure | Limit | Run |
|---|---|---|---|---|
PERFORMANCE_ROWS

## Integrator waveforms

![Integrator outputs and the bit stream at 100 uA, tt, released from reset at 0.81 us](loop_tt.png)

LOOP_RUN During reset, OUT1 sits above SUM by the reset switch's drop, and OUT2 near VCM2. The spikes
on SUM are the charge of the DAC's steering switch at each edge.

## Drawn core

![Core layout](core_layout.png)

The core's matched arrays are drawn: the input mirror's eight input units and its output unit at their
centroid, and the reference, five DAC and two pedestal PMOS units, each split into two halves placed
point-symmetric about the array's centre. Dummies close every array edge. The cell is 200 um by 356 um
(71,300 um^2), passes the kit's DRC and matches its schematic in LVS (doc/blocks/core-layout.md). The
support circuits, the bias, the OTAs, the loop filter, the latch and the clock driver are not drawn.
