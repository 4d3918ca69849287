# yelmon

yelmon is a current-input delta-sigma ADC for IHP SG13G2 that digitizes the monitor-photodiode current
of an optical-link laser driver. It converts 0 to 200 uA into a 1-bit stream at 20 MHz whose density
runs from 0.1 to 0.9, with a second-order continuous-time loop, on sg13_lv MOS at 1.08 to 1.32 V from
-40 to 105 C. The bench supplies the clock and a 12.5 uA reference current, from which every bias on
the chip is mirrored. A test mode swaps the input for 20 or 180 uA derived from the reference, so that
a production tester can check untrimmed offset and gain.

Every block is transistors, and the whole circuit is simulated in ngspice at the three corners of the
specification. The core's matched arrays (the input mirror and the PMOS current-source units) are drawn
by a klayout.db script and simulated from their extracted layout; the other blocks are schematics. A
real-number SystemVerilog model of the loop, whose parameters come from block runs at each corner,
gives the spectrum and SNDR, and a SystemVerilog test counter, placed and routed by the kit's stock
OpenROAD flow, lets a tester check the converter in test mode. The datasheet, doc/datasheet.md, is
the user's guide.

## Block diagram

```
          TEST, TSEL                                        RST          CLK
              |                                              |            |
IIN --[testsrc: swap switch, pin shunt]                      |     [rzdrv: clock buffer, strobe,
              |  IIN_INT                                     |      RZ gating, steering drive, BIT]--> BIT
      [core: 2 pedestal units, 25 uA] ---+                   |        ^ Q         | DACON, DACONB
      [core: 8:1 NMOS cascode mirror] ----------------+      |        |           v
        ^ MI_X  [testsrc: 20/180 uA units]            |      |
      [support: gate-line follower, equalizer] -------+      |
      [core: 5 PMOS DAC units] --[support: steering pair]-- SUM --||C1--+ OUT1 --R2--+ S2 --Rz2--||C2--+ OUT2
                                 [support: dump hold at SUM]  |  [OTA1]  |           [OTA2]             |
                                                   VCM1 ----(+)          |   VCM2 ----(+)               v
IREF --[core: reference unit]--VBP--[support: VBNC, VBPB]--[bias: IB1, IB2, VBPC, VCM1, VCM2]
                                                                              [latch: StrongARM + SR]
```

The photocurrent and 25 uA from two PMOS twins of a DAC unit enter the mirror's input node, and the
mirror sinks one eighth of their sum from SUM. In test mode the pin is shunted, and 20 or 180 uA from
the test units enter the mirror's bottom devices at MI_X instead. The DAC sources 62.5 uA into SUM during the high half of
every clock whose bit is 1 and steers it into a node held at SUM's voltage otherwise, so its sources
never switch off and its steering node never moves. The comparator decides on the falling clock edge,
so the pulse is bounded by the two edges of one high phase. Charge balance gives

    d = (Iin + 2 Iref) / 8 / Iavg = 0.1 + 0.8 * Iin / 200 uA

with Iavg = 31.25 uA, the DAC's average at a density of one.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 7ac5b92 with an empty
HOME, on 2026-12-26, which calls `make test`: the unit tests, `signoff run signoff/core.toml` and
then `signoff run signoff/yelmon.toml`. The whole-circuit figures come from transistors with the kit's
models: the drawn core from its extracted layout (Magic's netlist, its parallel fingers joined and its
shorted dummies dropped by layout/merge_fingers.py, every capacitance kept), and every other block
from its schematic with junction areas and estimated wire loads. The SNDR rows come from the loop
model, whose parameters the same run measured on those blocks at each corner; its noise is an estimate
from .noise. signoff/core.toml ends `SIGNOFF PASS` and signoff/yelmon.toml `SIGNOFF OPEN`, which is
not signed off: every item that does not pass is on the open list, signoff/pending. Mismatch rows are
mean minus and plus 3 sigma over 30 samples at tt. The circuit is the one of the earlier run of commit
1a86692, which the datasheet and the block notes cite, and every figure in the table below is the same
in both runs.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| function_tt: bitstream mean error at 100 uA, 512 clocks | +-1 %FS | -0.24 | | | met |
| function: the same at every corner | +-1 %FS | -0.24 | 0.00 | 0.00 | met |
| gain_error, 30 samples | +-1.5 %FS (stretch +-0.75) | -0.85 to +0.21 | | | met, stretch missed |
| offset, 30 samples | +-0.5 %FS | -0.15 to +0.15 | | | met |
| mirror_ratio_change, output 0.35 to 0.75 V | 0.2 % | 0.021 | 0.020 | 0.033 | met |
| mirror_ratio_change on the core alone (signoff/core.toml, Magic's netlist) | 0.2 % | met | met | met | met |
| pin_voltage at 200 uA | 0.9 V | | 0.724 | | met |
| ota1_phase_margin: worst of the gap and pulse states at 0, 100 and 200 uA | 60 deg | 83.3 | 73.6 | 72.2 | met |
| ota2_phase_margin: worst of OUT1 at VCM2 and 0.25 V either side | 60 deg | 66.8 | 65.2 | 69.5 | met |
| supply_current at 200 uA | 400 uA | 399.7 | | | met |
| sndr: -6 dBFS at 19.07 kHz, OSR 256, seed 7 (model) | 75 dB | 76.48 | 75.74 | 74.80 | missed at fast |
| model_agreement: 512 clocks at 10, 50 and 90% | 0.5 %FS | 0.24 | 0.24 | 0.24 | met |
| counter_bench: failures | 0 | 0 | | | met |
| counter_reset: unknown outputs after reset | 0 | 0 | | | met |
| counter_route: violations in the stock flow | 0 | 0 | | | met |
| counter setup slack at slow and fast Liberty, 5% derate | 0 ns | | 18.20 | 20.26 | met |
| counter hold slack at slow and fast Liberty, 5% derate | 0 ns | | 0.543 | 0.198 | met |
| Core DRC, LVS and extraction (signoff/core.toml) | 0 errors, match | | | | met |
| gain_error_corners (own row): nominal gain error | +-1.5 %FS | -0.32 | -0.54 | +0.18 | met |
| offset_corners (own row): nominal offset | +-0.5 %FS | -0.00 | -0.01 | +0.06 | met |
| gain_error_duty (own row): CLK high 24.9 and 25.1 ns | +-1.5 %FS | +0.08, -0.71 | | +0.58, -0.22 | met |
| gain_duty_sensitivity (own row): gain per 100 ps of high time | -0.3 to -0.5 %FS | -0.398 | | -0.402 | met |
| test_mode (own row): TEST = 1, TSEL = 0 and 1, 512 clocks | +-1 %FS | -0.28 and -0.45 | | | met |
| test_mode_driven (own row): the same with 200 uA still driven into IIN | +-1 %FS | | -0.28 and +0.04 | -0.28 and +0.04 | met |
| sum_low (own row): lowest SUM in the loop run | 0.35 V | 0.407 | 0.369 | 0.442 | met |
| sum_high (own row): highest SUM in the loop run | 0.50 V | | 0.424 | | met |
| run_length (own row): longest run of equal bits at half scale | 5 bits | 3 | 4 | 4 | met |
| pulse_width (own row): DAC pulse minus clock high time | +-100 ps | -7.0 | -13.6 | -16.6 | met |
| overload_recovery (own row): 256 clocks from 64 clocks after a step from 250 to 100 uA | +-1 %FS | 0.00 | -0.49 | +0.49 | met |
| test_current_low (own row): test mode at 20 uA against the external input | +-0.1 %FS | -0.015 | -0.011 | -0.023 | met |
| test_current_high (own row): the same at 180 uA | +-0.2 %FS | -0.149 | -0.153 | -0.183 | met |
| test_current_low_mismatch (own row), 30 samples | +-0.1 %FS | -0.046 to +0.020 | | | met |
| test_current_high_mismatch (own row), 30 samples | +-0.2 %FS | -0.347 to +0.068 | | | missed |
| mirror_harmonic (own row): HD2 of the mirror output, -6 dBFS at 19 kHz | -80 dBc | -83.7 | -90.1 | -83.9 | met |
| gate_driver_phase_margin (own row): 0 to 200 uA, 2 and 20 pF, -40, 27 and 105 C | 60 deg | 64.5 | 66.6 | 61.7 | met |
| mirror_equalizer_phase_margin (own row) | 60 deg | 80.9 | 82.7 | 79.0 | met |
| dump_hold_phase_margin (own row): dump and pulse states at 0, 100 and 200 uA | 60 deg | 70.3 | 61.5 | 80.7 | met |
| power_up_settling (own row): mirror output within 0.1% FS after a 1 us ramp | 20 us | 16.4 | 14.5 | 11.2 | met |
| front_end_noise (own row): in-band input noise, estimate from .noise, DAC share weighted by 0.25 | 4.5 nA | 6.16 | 5.86 | 6.48 | missed |
| sndr_2khz (own row): -6 dBFS at 1.98 kHz, seed 7 (model) | 75 dB | 75.64 | 75.70 | 74.76 | missed at fast |
| sndr_worst (own row): worst of the seeds 7, 8 and 9 at 19.07 kHz (model) | 75 dB | 74.93 | 75.46 | 74.80 | missed at tt and fast |
| sndr_noiseless (own row): the model at 19.07 kHz without noise sources | 85 dB | 87.62 | 88.26 | 87.57 | met |
| model_transitions (own row): the model's changes of state against the circuit's, 10, 50 and 90% | 10 % | 2.25 | 1.39 | 8.89 | met |

The front end was rebuilt in this run: degenerated current-source units, the test units at MI_X, a
VBPB line for the plain bias copies, and the core drawn again with a common-centroid resistor row
(doc/blocks/current-sources.md, doc/blocks/core-layout.md). Against the CI run of the earlier front
end (commit 356c96b), the in-band noise fell from 8.05, 7.89 and 8.19 nA to 6.16, 5.86 and 6.48 nA,
the worst of the three SNDR seeds rose from 74.17, 75.06 and 73.50 dB to 74.93, 75.46 and 74.80 dB,
and the test current at 180 uA now meets its row at every corner (it was -0.275, -0.220 and
-0.750 %FS), because the units tunnel less into VBP. The seed-7 SNDR at fast fell from 75.36 to
74.80 dB, so the locked sndr row, met before at every corner, now misses there by 0.20 dB: each seed's
figure is one realization, runs of the same circuit whose operating points converged along other
paths moved it by up to 0.5 dB, and the fast corner's three seeds now lie at 74.80, 75.52 and
75.77 dB. With one noise part of the loop model set to zero at a time, over the seeds 1 to 12 at
fast (runs outside CI on this build's parameters, mean 75.10 dB), the error power splits into the
DAC's noise above 9 MHz that the pulse folds into the band (28%), the input path's white (22%) and
flicker (15%) noise, the DAC's white part (13%) and the reference's noise copied into the five units
(10%). The notes on the front-end noise, the DAC's folded noise and the mirror's degeneration record
what was tried and what each costs. The supply row is met by 0.3 uA, the VBPB line's 2.5 uA having
taken most of its margin.
The dump hold amplifier's margin at slow fell from 78.3 to 61.5 degrees with the new bias lines.

In the first ratio row the whole circuit's benches see the merged netlist; signoff/core.toml holds the
same row on Magic's netlist of the core alone. The layout is described in doc/blocks/core-layout.md,
with the own rule checks of `make rules` (LU.b worst 5.86 um, no wide-metal spacing violation). The
crossed corners, run once outside CI on the schematic before the core was drawn, are in
doc/crossings.md; they predate this front end. The design reviews of this circuit, the loop model,
the counter, the loop's states and the degenerated current sources are in doc/design_review.rst.

In the run of commit 7ac5b92 the three planted faults of signoff/yelmon.toml were caught (OTA1's
compensation on its phase margin, the counter's lower limit on its bench, the loop filter's zero
resistor on the model's noiseless SNDR, which fell to 57.77, 57.05 and 58.04 dB at tt, slow and fast),
and the layout fault of signoff/core.toml. With the zero-resistor fault the front-end block run stops
on a singular matrix at tt, where the faulty loop filter leaves a resistor node floating, so the block
runs repeat a failed deck once with a 1 TOhm shunt on every node (model/characterise.py). In the
earlier run of commit 1a86692 that rerun did not exist yet and the fault counted as uncaught.

The whole of `.ci/run` took 3671 s (61 minutes) on 8 cores, far above the 30-minute aim: the spec
check of signoff/yelmon.toml 2831 s and its faults 770 s. The earlier run of commit 1a86692 took
2630 s for the same checks. The run keeps eight single-thread jobs busy nearly all the time, so its
wall time is about the sum of the jobs' times over eight. In the spec check the agreement bench's nine
whole-loop runs took 650 to 920 s each, the loop bench's three and its six test-mode runs 480 to 720 s,
the overload bench's three about 480 s, the transfer bench's 30 mismatch samples about 165 s each, and
each corner's model bench about 490 s (block runs, then five Icarus runs of 2^17 clocks, three at a
time). The fault run of the zero resistor, three model benches of which two ran at once, took most of
the 770 s. The times are the spans of each job's files in build/signoff/yelmon. A second run on commit
e30c6b3, which changed only documents and the open list's text, gave every figure again, ended
`SIGNOFF OPEN` with the three faults caught, and took 4188 s (spec check 3268 s, faults 830 s), so
the wall time on this machine varies by some 15% between identical runs.

## Where the circuit departs from the plan and the specification

- The pedestal is not a fixed NMOS cascode unit, as the specification describes it. Two PMOS twins of
  a DAC unit feed 25 uA into the mirror's input node, and the mirror's NMOS cascode output unit sinks
  one eighth of it, 3.125 uA, from SUM with the signal. At ff and 105 C a 120/10 NMOS unit carries
  about 2.5 uA at Vgs = 0, so an empty mirror cannot hold its input units saturated, and its output
  unit then carries about 0.5 uA of its own (doc/failures/empty-mirror-at-fast.md). Carrying the
  pedestal keeps the mirror at 25 uA or more. A mirror ratio error now shows as gain error and not as
  offset. This departure from the specification's text is recorded in the design review and awaits
  acceptance.
- The PMOS current-source units (the reference, the DAC units, the pedestal units and the test units)
  are source-degenerated: two 2/56 um rppd halves (14.5 kOhm, 0.18 V at 12.5 uA) under one 128/8 PMOS.
  The resistor sets the unit's white noise near 4kT/R and divides its flicker noise by (1 + gm R)^2,
  and the reference's noise, which the five DAC units copy coherently, fell with it. The pedestal units
  have no cascode, because the input node reaches 0.72 V at slow with 200 uA. The cascodes (20/2) take
  their gate from a replica in the bias cell that follows the units' resistor drop and the PMOS's
  saturation voltage over temperature (doc/blocks/current-sources.md).
- Every other PMOS bias copy (OTA biases, VBPC chain, follower sink, current shaping, equalizer tail,
  dump hold) hangs on VBPB, a line made in the support cell at the undegenerated reference's current
  density, so those copies keep the currents they were sized for. It costs 2.5 uA of supply.
- The test units feed MI_X, the joined drains of the mirror's eight input bottoms, through NMOS
  switches, and not the input node. They then have the headroom for the same resistor drop as the DAC
  units, and in test mode the input cascodes carry only the pedestal.
- The mirror's gate line (about 100 pF) is driven by an NMOS source follower from the input node, with
  a 30 pF feedforward capacitor for its loop, so the photocurrent no longer charges it. A small branch
  shapes the follower's current against the mirror current, so that the feedforward capacitor's
  harmonic current cancels that of the input node's other capacitance (doc/blocks/input-mirror.md).
- The swap switch is a transmission gate, and an NMOS shunts the IIN pin to VSS in test mode, because
  the NMOS switch's gate at VDD tunnelled about 1 uA into the input at fast.
- The DAC's dump path ends in a node that a two-stage amplifier holds at SUM's voltage, because with
  the dump node at ground the steering node moved at each pulse and the pulse lost 1.7 to 2.1% of its
  charge at fast (doc/failures/dac-steering-node-charge.md). The top level still ties DUMP to VSS.
  The held node and the amplifier's sensing gate are ports of the support cell (HOLD and HOLD_SENSE),
  joined at the top level, so that a bench can break the loop (doc/blocks/dump-hold.md).
- The support circuits (steering pair, dump hold, VBNC bias, gate-line follower, equalizer, hold and
  feedforward capacitors) are a cell of their own, yelmon_support, so that yelmon_core is the regular
  array that is drawn (doc/blocks/core-layout.md).
- OTA1 is the planned PMOS-input folded cascode followed by a common-source output stage with Miller
  compensation (1.8 pF, and 2.7 kOhm of salicided poly and rppd in series), about 193 uA in all,
  because the folded cascode alone could not sink the DAC pulse (doc/failures/ota1-sink.md). Its
  output source carries 79 uA and its tail 65 uA, so that the sink keeps enough current between
  pulses, when OUT1 sources the mirror current into C1, for its 1/gm to stay below the zero resistor
  (doc/blocks/ota1.md). The resistor's salicided poly part (+3100 ppm/K) makes it follow the pair's gm
  over temperature, which keeps the Miller branch's plateau low with a cold pair at 1.32 V. Its margin
  is judged in six states of the running loop, the gap between pulses and the pulse at 0, 100 and
  200 uA, at the three corners and at the ten other crossings of the supply and temperature ranges
  (signoff/ota1_crossings.toml). A 1 pF capacitor holds SUM at the DAC's edges.
- Rz2 is 60 kOhm (Rz2*C2 = 120 ns) instead of 40 kOhm, because OTA2, a five-transistor OTA, drives Rz2
  into a virtual ground with a gain of only 5 to 7, and the loop zero's step reached the latch 20% short
  (doc/blocks/loopfilter.md).
- VCM1 and VCM2 are taps of an rppd string across the supply, at 0.3625 and 0.45 of VDD, not a PMOS
  gate-source drop below VDD, which put SUM below the mirror's range at slow
  (doc/failures/vcm1-pmos-drop.md).
- yelmon_core, yelmon_support and yelmon_testsrc are written by spice/generate_core.py, because their
  unit arrays repeat. The generator is committed beside them, and `signoff run` checks that it writes
  them again unchanged.

## Using the project

You need the project's sign-off command, `signoff`, on the PATH, with ngspice 45, Icarus Verilog,
Yosys, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with numpy and pytest, and the IHP SG13G2
PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN`
means that every failing item is on the open list, signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make test` | The test command: the measurement tests, then `signoff run` on every configuration in signoff/, then the open list |
| `make signoff` | `signoff run` on every configuration |
| `make BENCH CORNER=tt` | One bench at one corner, for example `make loop CORNER=slow` |
| `make crossings` | Each block's shortest bench at the crossed corners, outside CI; writes doc/crossings.md |
| `make layout` | Draws the core into build/gds/yelmon_core.gds, extracts it with `signoff extract`, and joins its fingers for the whole-circuit benches |
| `make rules` | Measures LU.b and the wide-metal spacing rules on the drawn core (layout/rules.py) |
| `python3 spice/generate_core.py` | Writes spice/yelmon_core.spice, yelmon_support.spice and yelmon_testsrc.spice |
| `make model CORNER=tt` | The loop model's SNDR at one corner, after the block runs that give its parameters |
| `make agreement CORNER=tt` | The loop model against the whole circuit at 10, 50 and 90% of full scale |
| `make counter`, `make flow` | The counter's Icarus benches, and the counter through the stock OpenROAD flow |
| `python3 doc/plots.py ...` | The datasheet's plots from signoff's run folders (usage in the script) |
| `python3 model/dac_noise.py RUN_FOLDER [PNG]` | The model's DAC noise generator against the block fit of a model bench's run |
| `python3 model/loop_lag.py` | The ideal loop with lagging integrators, for the lag budget |

## Files

| Path | Contents |
|---|---|
| spice/ | One cell a file, and the top level yelmon.spice |
| layout/ | The core's layout script, its picture, the rule measurement and the finger merge of its extraction |
| benches/ | Plain ngspice decks, one a bench, the command benches of the model, the agreement, the counter and the flow, and the bitstream measurement |
| signoff/ | The locked limits, the configuration with its benches and own rows, OTA1's configuration at the crossed corners, and the open list |
| crossings/ | The crossed corners and the script that runs them |
| doc/ | The design review, the datasheet, block notes and a note for every design failure |
| model/ | The loop model (yelmon_loop.sv), its run bench, the block runs that give its parameters, the spectrum measurement, and the lag study |
| logic/ | The test counter, yelmon_counter.sv |
| flow/ | The counter's configuration for the stock OpenROAD flow |
| tests/ | Tests of the project's own measurement code, their cases, and the planted faults |
