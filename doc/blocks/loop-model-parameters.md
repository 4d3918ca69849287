# Loop model parameters

The loop model reads its parameters from a plain text file, one `name value` pair a line in SI
units, when you give it `+loop_params=FILE`. `model/characterise.py` writes that file for one corner
from six short ngspice runs of the blocks, with the kit's models at that corner and the drawn core
as extracted. It runs as a command bench of signoff, which hands it the corner's header and the
cells' netlist, so every parameter belongs to exactly the corner that signoff names.

## Running it

The model and agreement benches call it first at each corner, and leave the file in their run
folders, for example `build/signoff/yelmon/spec/model/tt/loop_params.txt`, with each block run's
deck, data and log under `blocks/` beside it. The model bench also prints every parameter, as
`model.NAME_UNIT` (for example `model.dac_charge_fc`), so `make model CORNER=slow` shows them for
one corner. By hand, inside a command bench's environment, `python3 model/characterise.py OUTFILE`
writes the file and prints the same figures.

From Python, `characterise(out_path, work_dir)` runs the same decks with `SIGNOFF_HEADER` and
`SIGNOFF_NETLIST` from the environment (or the `header` and `netlist` arguments) and returns the
values in SI units. Pass a dict as `details` to receive the check figures as well. The script
stops with a non-zero exit, and writes no file, when a run fails, ngspice reports an error or a
failed measure, a figure or data file is missing or garbled, a value is not finite, a bench servo missed
its operating point, a capacitance, resistance or DAC charge is not positive, the late charge lies
outside zero to the whole pulse's charge, or S2's share of OUT1's swing lies outside 0 to 1. Values far from the
design are passed on, so that a circuit fault shows in the model's figures. The first five runs took 96 to 108 s of ngspice CPU
time at each corner on one core.

## Block runs

Every deck includes the corner header and the cells' netlist, feeds the photodiode as a current
source with 2 pF, IREF as 12.5 uA with 1 GOhm and 1 pF, and the logic through 50 Ohm with 100 ps
edges, and carries the top level's estimated wire loads. The decks are in `model/decks/`.

| Deck | Blocks | Bench conditions | Gives |
|---|---|---|---|
| input | testsrc, core, support, bias, the OTAs' bias diodes | SUM held at VCM1 by the bench, DAC on the dump node, operating points at 0, 20, 100 and 180 uA, SUM 10 mV either side of VCM1, test mode with TSEL low and high, DAC on SUM for its steady current, AC input current at 100 uA | vdd, vcm1, vcm2, sink line and bow, SUM conductance, test currents, mirror pole |
| dac | core, support, bias, rzdrv, latch on the strobe | SUM held at VCM1, 100 uA in, Q low for six clocks and then high | dac_charge; the late charge with SUM held (check only) |
| dac_loop | the whole front end with OTA1 integrating | 100 uA in, a pulse every other clock, DC servos with 1 MH chokes | dac_late_charge; DAC charge in the integrator (check only) |
| filter | loop filter | every node held by the bench, AC on OUT1 and then on OUT2 | c1, r2, c2, rz2 |
| reset | front end, OTA1, loop filter and OTA2 | RST held high, DAC on the dump node, operating points at 20, 100 and 180 uA | reset_offset, reset_gain, reset_curvature: OUT1's reset level above VCM1 |
| frontend | the whole front end, the latch's decision on its own nets | DC servos with 1 GH chokes, Tian probes at both OTA outputs, noise from 150 Hz to 100 MHz with the DAC on the dump node (referred to the photodiode and to SUM) and on SUM (referred to SUM), a 14 nA ramp into S2 for the latch | OTA gains and crossings, s2_follow, noise, latch offset |

## How each parameter is read

`sink_offset`, `sink_gain` and `sink_curvature` are the coefficients of the parabola through the
currents sunk from SUM at 20, 100 and 180 uA in normal mode.
`sum_conductance` is the change of that current over the change of V(SUM) for SUM moved 10 mV
either side of VCM1 at 100 uA. `mirror_pole_hz` is where the sunk current falls 3 dB below its
value at 1 kHz for an AC input current at 100 uA. Note that the response first rises by about
0.7 dB near 1 MHz (the gate-line driver's loop) before it falls.

The test currents are the normal-mode inputs that give test mode's density, not its sink current.
In test mode the test units hang on VBP, and their gate current lowers every copy of VBP, the DAC
included (62.32 uA in normal mode, 61.77 and 62.02 uA in test mode with TSEL low and high at tt).
The script refers the test-mode sink to normal mode's DAC current before it inverts the parabola,
so the model, which has one DAC charge, gives test mode's density. The input at the same sink
current is printed beside it (`test_current_low_same_sink_ua`, `test_current_high_same_sink_ua`).

`dac_charge` is the charge of four clocks without pulses less that of four clocks with pulses,
divided by four, with SUM held at VCM1 and the clock and Q through the real rzdrv. The same figure
read with OTA1 in place is lower (see the density check below), and the script prints it as
`dac_charge_loop_fc` without using it.

`dac_late_charge` is the part of each pulse that reaches C1 after the decision. The dac_loop deck
reads the voltage across C1 (SUM - OUT1) from CLK's falling edge to the next rising edge, in three
clocks that end a pulse and three that do not, and the difference times C1 is the late charge. It is
88 fC at tt, 95 fC at slow and 97 fC at fast. Two other figures are printed beside it. The current
into SUM over the same span, with SUM held at VCM1 in the dac deck and the strobe read on CLKS,
gives 60.3, 61.5 and 69.1 fC at tt, slow and fast (`dac_late_charge_held_fc`), which is the steering
switch's tail after DACON falls. The same current in the loop gives 71.7, 78.2 and 78.2 fC
(`dac_late_charge_sum_fc`), because SUM falls by about 30 mV at the pulse's end. The rest is the
charge that SUM's capacitance of about 1.4 pF holds while OTA1 sinks the pulse, with SUM about 12 mV
above VCM1. The model integrates into C1 and lets OTA1's lag stand for SUM's excursion, so it takes
the charge on C1. With the held figure the model's OUT1 kept about 2 mV more of each pulse before
the decision than the circuit's.

The span starts where CLK falls at the pin, because that is where the model decides. The latch
strobes 0.22 ns later at tt (`strobe_delay_ns`), and from that strobe the same run gives 77 fC (a
hand run of the deck at tt). The charge of those 0.22 ns cannot pass OTA1's and OTA2's lags of about
3 ns before the strobe, so it counts as late. With 77 fC the model's response to a pulse, fitted
against the four latest bits over the circuit's bit sequence at 50% and tt, lay further from the
circuit's than with 88 fC (-86.9 and -16.9 mV on OUT1 against the circuit's -86.4 and -17.4 mV read
at the strobe, -86.3 and -17.5 mV with 88 fC).

`s2_follow` is S2's share of OUT1's swing, 1/(1 + gm2 R2). In the run of the Tian probe that drives
OUT1, the swings of OUT1, S2 and OUT2 against VCM2 are read at 1 MHz, and gm2 R2 is (OUT1 - S2)/(S2
+ OUT2/A2), which follows from the node equation at OUT2 with OTA2's output resistance A2/gm2. The
figure stays within 5% from 0.3 to 2 MHz at every corner (0.0408 to 0.0392 at tt), and rises above 4
MHz, where OTA2's own poles set in.

The loop filter's elements are read from currents into held nodes: C1 from the current into SUM
at 100 kHz for AC on OUT1, R2 from the current into S2 in the same run, and Rz2 and C2 from the
impedance between OUT2 and S2 at 1 MHz.

Each OTA's gain is its output over the difference of its own input nodes in the voltage run of
the Tian probe, read at 100 Hz. That is above the servo chokes' resonance with C1 and C2 (1.3 and
3.6 Hz) and below OTA1's first pole (about 12 kHz at tt). It is the gain with the loop's own loads
at DC. At 8 MHz the same ratio is 7.5 for OTA1 and 14.3 for OTA2 at tt (`ota1_gain_8mhz`,
`ota2_gain_8mhz`), so the model's OTA2 needs a pole near 8 MHz as well as its DC gain. The unity-gain frequencies are the last fall of the Tian loop gain through 0 dB,
interpolated on log frequency. OTA2's agrees at tt with the out1_mid state of the ota2_loop bench
within 0.1%. OTA1's is read in the gap state at half scale: a DC copy of the mirror current,
15.625 uA, is drawn from OUT1 and returned into SUM, so that OTA1's sink carries what it carries
between pulses, where the loop spends most of its time. The crossing agrees with the gap_100u state
of the ota1_loop bench within 0.1% at every corner.

The latch offset comes from 40 decisions while a 14 nA current into S2 walks OUT2 down from about
5 mV above VCM2, about 0.25 mV a clock, with the clock through rzdrv. VCM2 - OUT2 is read 0.3 ns
before each falling clock edge and Q 20 ns later, and the offset is midway between the highest
input that gave 0 and the lowest that gave 1 (resolution about +-0.13 mV). The offset includes the
kickback, which most likely moves OUT2 (about 0.3 pF) more than VCM2 (2 pF). A negative offset
means that the latch decides 1 while OUT2 is still above VCM2. OUT2 walks in one direction only.

The noise densities are ngspice's input-referred densities for OUT1 as output at 100 uA, 20 points
a decade from 150 Hz to 100 MHz. The input path's noise is referred to the photodiode (IPD) with the
DAC on the dump node, and S(f) = white + flicker/f is fitted to the points up to 39 kHz (the last is
37.7 kHz), minimizing the relative error so that the white floor weighs as much as the low end. The
largest relative residual is 0.3%. At tt the densities equal those of the noise bench at 150 Hz and
39 kHz (92.97 and 17.20 pA/rtHz). Integrated from 150 Hz to 39 kHz, the fit gives 4.14 nA, while the
noise bench prints 4.34 nA from ngspice's own integral of the same densities. Above the band the
density rises (to 350 pA/rtHz at the photodiode at 84 MHz, mostly the mirror's fall-off), but that
noise is not gated, and the loop filter keeps it out of the band.

The DAC's noise is read from two runs referred to a zero-current source on SUM (ISUM), one with the
DAC on the dump node and one with it on SUM, and is the excess of the second's power over the first's.
A source on SUM is needed because the photodiode's path falls off above the mirror's pole, which
would inflate a photodiode-referred density fourfold at 84 MHz. The fit is

S(f) = dac_sum_white + dac_sum_flicker/f + dac_sum_pole/(1 + (f/dac_sum_pole_hz)^2)
     + dac_sum_rise f^2/(f^2 + dac_sum_rise_hz^2)

over the whole sweep, with the relative error minimized and every amplitude held non-negative. The
amplitudes are linear least squares for given corners, and the two corners are searched on a log grid
within the sweep that narrows six times around the best point. The one-pole part and the rise are
kept only when each lowers the rms relative error by 1% of the density or more, so a spectrum without
them gets zero for both, amplitude and corner. The fit's rms and largest relative errors are printed
as `dac_sum_fit_rms_error_pct` and `dac_sum_fit_largest_error_pct`: 1.9% and 5.0% at tt. Without the
rise the rms error is 29%, and without the pole 36%. The loop model note describes how the model draws
each part.

## Values

Figures from a command bench that ran `python3 model/characterise.py` alone, one corner at a time
(`signoff sim ... --samples 0 -j 1`), before the model bench took the script over. Capacitors follow the kit's MIM corner and resistors its rppd corner, so C1 to Rz2 move
with them.

| Parameter | Unit | Expected | tt | slow | fast |
|---|---|---|---|---|---|
| period | ns | 50 (bench clock) | 50 | 50 | 50 |
| high_time | ns | 25 (bench clock) | 25 | 25 | 25 |
| vdd | V | corner supply | 1.20 | 1.08 | 1.32 |
| vcm1 | V | 0.3625 VDD | 0.4352 | 0.3916 | 0.4787 |
| vcm2 | V | 0.45 VDD | 0.5402 | 0.4862 | 0.5943 |
| sink_gain | A/A | 1/8 = 0.125 | 0.124660 | 0.124627 | 0.124675 |
| sink_offset | uA | 25 uA / 8 = 3.125 | 3.1048 | 3.1089 | 3.0881 |
| sink_curvature | 1/A | 0 | 0.133 | 0.192 | 0.081 |
| sum_conductance | nS | near 0 (cascoded mirror) | 8.53 | 8.73 | 11.41 |
| mirror_pole_hz | MHz | above the loop's 1 MHz band | 8.30 | 10.25 | 6.44 |
| test_current_low | uA | 20 | 19.939 | 19.972 | 19.906 |
| test_current_high | uA | 180 | 179.452 | 179.558 | 178.502 |
| dac_charge | fC | 62.5 uA * 25 ns = 1562.5 | 1561.40 | 1564.39 | 1551.33 |
| dac_late_charge | fC | 0 (every charge before the strobe) | 88.09 | 94.54 | 96.89 |
| c1 | pF | 15 | 15.036 | 16.531 | 13.540 |
| c2 | pF | 2 | 2.0093 | 2.2092 | 1.8095 |
| r2 | kOhm | 100 | 100.03 | 108.96 | 91.45 |
| rz2 | kOhm | 60 | 60.24 | 65.59 | 55.09 |
| ota1_gain | V/V | high | 5272 | 6468 | 2028 |
| ota2_gain | V/V | about 20 (five-transistor OTA) | 19.82 | 23.81 | 16.39 |
| ota1_unity_hz | MHz | gap_100u_ugf_mhz of the ota1_loop bench | 53.87 | 74.87 | 42.16 |
| ota2_unity_hz | MHz | ugf_mhz of the ota2_loop bench | 63.92 | 62.59 | 62.37 |
| s2_follow | | 0 (S2 at VCM2) | 0.0391 | 0.0331 | 0.0488 |
| latch_offset | mV | 0 without kickback | -2.26 | -1.42 | -3.70 |
| reset_offset | mV | 0 | 6.11 | 3.16 | 2.88 |
| reset_gain | Ohm | the reset switch over 8 | 278 | 1188 | 220 |
| reset_curvature | V/A^2 | 0 | 3.30e5 | 3.21e6 | 4.75e4 |
| noise_white | pA^2/Hz | | 261.6 | 248.5 | 267.7 |
| noise_flicker | pA^2 | | 1.257e6 | 1.531e6 | 0.980e6 |
| dac_sum_white | pA^2/Hz | | 8.41 | 7.45 | 9.47 |
| dac_sum_flicker | pA^2 | | 1.279e5 | 1.275e5 | 1.266e5 |
| dac_sum_pole | pA^2/Hz | | 41.7 | 36.8 | 46.8 |
| dac_sum_pole_hz | kHz | | 138 | 165 | 119 |
| dac_sum_rise | pA^2/Hz | | 35.1 | 30.0 | 45.6 |
| dac_sum_rise_hz | MHz | | 17.7 | 21.4 | 12.2 |
| fit error, rms / largest | % | | 1.9 / 5.0 | 1.9 / 5.1 | 1.1 / 2.7 |

The sink's bow is small. At 100 uA the parabola lies 0.85 nA below the line at tt, 0.003% of full
scale in density. The test currents agree with the transfer bench's test-current rows within
0.006% FS at every corner (for example 178.502 uA at fast against 180 uA - 0.755% of 200 uA).

## Density check

The parameters predict the density d = (sink_offset + sink_gain * Iin + sink_curvature * Iin^2) *
period / dac_charge. The
table compares it with the density that `signoff sim signoff/yelmon.toml transfer --corner CORNER
--samples 0 -j 1` prints for 20 and 180 uA, and gives the error in % of full scale (density error
over 0.8).

| Corner | Input | Transfer bench | Predicted | Error, % FS | Predicted with the in-loop charge | Error, % FS |
|---|---|---|---|---|---|---|
| tt | 20 uA | 0.179494 | 0.179263 | -0.029 | 0.179479 | -0.002 |
| tt | 180 uA | 0.818741 | 0.818109 | -0.079 | 0.819094 | +0.044 |
| slow | 20 uA | 0.179080 | 0.179033 | -0.006 | 0.179073 | -0.001 |
| slow | 180 uA | 0.816704 | 0.816548 | -0.019 | 0.816732 | +0.003 |
| fast | 20 uA | 0.180701 | 0.179900 | -0.100 | 0.180642 | -0.007 |
| fast | 180 uA | 0.824974 | 0.822917 | -0.257 | 0.826314 | +0.167 |

Every prediction lands within 0.3% FS. The residual grows at fast, and it is a gain error, because
the pulse delivers less charge into SUM in the integrator than with SUM held. The dac_loop deck
reads the current from the steering pair into SUM with OTA1 in place: 1559.5 fC at tt, 1564.0 fC at
slow and 1545.0 fC at fast, against 1561.4, 1564.4 and 1551.3 fC with SUM held. SUM then moves by
62 to 90 mV over each clock. A scratch copy of the transfer bench at fast with the same current
probe gave 1545.5 fC a pulse in the patterns of the 20 uA case and 1547.8 fC in those of the
180 uA case, so the charge also depends on the bit pattern by about 0.15%. The likely cause is the
charge that the steering node gives up or takes as it follows SUM during the pulse. No single
charge removes the residual at both ends at fast. The file holds the charge with SUM held, and the
in-loop figure is printed beside it (`dac_charge_loop_fc`).

## What was run

The DAC noise rows and their fit errors come from the model bench
(`signoff sim signoff/yelmon.toml model --corner CORNER --samples 0 -j 1`) at tt, slow and fast on
commit 2e0c4c1, the first with the DAC's noise referred to SUM and swept to 100 MHz. The same runs gave
noise_white and noise_flicker unchanged to the last printed digit.

sink_gain, sink_offset and the three reset figures come from the model bench's runs in the `.ci/run`
on commit 03eeafd, after the sink's parabola replaced its line and the reset run was added; every
other figure is unchanged by those changes.

The values and the predicted densities come from the runs of that command bench, one at each
corner, with the script and decks as committed in e6edf2f. A run at tt after the last change
to the script's comments gave the same figures. The transfer densities come from the transfer
bench at tt, slow and fast on the same day. The noise, ota1_loop and ota2_loop benches were run at
tt alone, as a cross-check of the noise densities and of the crossings. The pattern-dependent
charges at fast come from the scratch copy of the transfer bench, which is not part of the project.
dac_late_charge, s2_follow and the late-charge check figures come from the agreement bench's block
runs at slow and fast (50% of full scale), and from the same script run by hand at tt with that
bench's corner files; every other figure of those runs equals the table's.
ota1_gain and ota1_unity_hz come from the model bench at tt, slow and fast with OTA1's output
source at 79 uA and the front-end deck in the gap state, on the commit that put the deck there.
The fits are tested by `python3 -m pytest tests/test_characterise.py`, which also checks that a
failed run, a missing figure and a garbled data file each raise. For the DAC's noise they check that
a spectrum built from known parts returns each within 3% (5% under a 2% ripple), that a white and
flicker spectrum gets no pole and no rise, and that a missing, garbled or negative DAC-on spectrum
stops the extraction. The stand-in decks of those tests carry the
control blocks of the dac and dac_loop decks unchanged, so the late-charge measures are checked
against pulses of known charge.

Failures met on the way are in doc/failures: latch-ramp-servo-gain.md, test-current-same-sink.md,
ota-gain-servo-resonance.md and servo-choke-first-step.md.
