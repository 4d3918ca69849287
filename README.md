# yelmon

yelmon is a current-input delta-sigma ADC for IHP SG13G2 that digitizes the monitor-photodiode current
of an optical-link laser driver. It converts 0 to 200 uA into a 1-bit stream at 20 MHz whose density
runs from 0.1 to 0.9, with a second-order continuous-time loop, on sg13_lv MOS at 1.08 to 1.32 V from
-40 to 105 C. The bench supplies the clock and a 12.5 uA reference current, from which every bias on
the chip is mirrored. A test mode swaps the input for 20 or 180 uA derived from the reference, so that
a production tester can check untrimmed offset and gain.

This is the first circuit: every block is transistors (schematic), and the whole circuit is simulated
in ngspice. The loop model, the test counter and the drawn core are not built yet.

## Block diagram

```
          TEST, TSEL                                   RST          CLK
              |                                         |            |
IIN --[testsrc: swap switch | 20/180 uA from VBP]       |     [rzdrv: clock buffer, strobe,
              |  IIN_INT                                |      RZ gating, steering drive, BIT]--> BIT
      [core: 8:1 NMOS cascode mirror] ----------+       |        ^ Q         | DACON, DACONB
      [core: 5 PMOS DAC units, steered] ------ SUM --||C1--+ OUT1 --R2--+ S2 --Rz2--||C2--+ OUT2
      [core: pedestal, 3.125 uA] --------------+  [OTA1]   |           [OTA2]             |
                                        VCM1 ----(+)       |   VCM2 ----(+)               v
IREF --[core: reference unit]--VBP--[bias: IB1, IB2, VBPC, VCM1, VCM2]     [latch: StrongARM + SR]
```

The DAC sources 62.5 uA into SUM during the high half of every clock whose bit is 1 and steers it to
the dump node otherwise, so its sources never switch off. The comparator decides on the falling clock
edge, so the pulse is bounded by the two edges of one high phase. Charge balance gives

    d = (Iin/8 + Ipedestal) / Iavg = 0.1 + 0.8 * Iin / 200 uA

## Results

Every figure below comes from one run: `signoff run signoff/yelmon.toml`, called by `make test` in the
CI run of 2026-12-25 on a clean clone of commit 4f2535c (the circuit as it stands here). All come from
the schematic: transistors with the kit's models, junction areas and perimeters, and estimated wire
loads. No layout is drawn or extracted, and the loop model is not built. That run ended with
`SIGNOFF OPEN`, not signed off: 12 of 27 specification items passed, and every item that did not pass
is on the open list, signoff/pending. Mismatch rows are mean plus and minus 3 sigma over 30 samples at tt.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| function_tt: bitstream mean error at 100 uA, 512 clocks | +-1 %FS | 0.00 | | | met |
| function: the same at every corner | +-1 %FS | 0.00 | 0.00 | +1.46 | missed at fast |
| gain_error, 30 samples | +-1.5 %FS (stretch +-0.75) | -0.63 to +0.60 | | | met, stretch met |
| offset, 30 samples | +-0.5 %FS | -0.12 to +0.21 | | | met |
| mirror_ratio_change, output 0.35 to 0.75 V | 0.2 % | 0.032 | 0.024 | 0.289 | missed at fast |
| pin_voltage at 200 uA | 0.9 V | | 0.331 | | met |
| ota1_phase_margin | 60 deg | 90.1 | 92.6 | 74.4 | met |
| ota2_phase_margin | 60 deg | 64.7 | 63.3 | 67.5 | met |
| supply_current at 200 uA | 400 uA | 377.9 | | | met |
| sndr | 75 dB | | | | not built (loop model) |
| model_agreement | 0.5 %FS | | | | not built (loop model) |
| counter_bench, counter_reset, counter_route, counter setup and hold at slow and fast | 0 failures, 0 ns slack | | | | not built (counter) |
| test_mode (own row): TEST = 1, TSEL = 0 and 1, 512 clocks | +-1 %FS | -0.28 and +0.04 | | | met |
| sum_low (own row): lowest SUM in the loop run | 0.35 V | 0.363 | 0.326 | 0.395 | missed at slow |
| sum_high (own row): highest SUM in the loop run | 0.50 V | | 0.444 | | met |
| pulse_width (own row): DAC pulse minus clock high time | +-100 ps | -7.1 | -13.5 | -14.7 | met |
| test_current_low (own row): test mode at 20 uA against the external input | +-0.1 %FS | -0.050 | -0.014 | -0.385 | missed at fast |
| test_current_high (own row): the same at 180 uA | +-0.2 %FS | +0.153 | +0.001 | +0.173 | met |
| test_current_low_mismatch (own row), 30 samples | +-0.1 %FS | -0.035 to -0.067 | | | met |
| test_current_high_mismatch (own row), 30 samples | +-0.2 %FS | +0.025 to +0.261 | | | missed |
| mirror_harmonic (own row): HD2 of the mirror output, -6 dBFS at 19 kHz | -80 dBc | -62.9 | -67.0 | -58.1 | missed |

The spec check took 970 s of wall time on 8 cores. Each 530-clock loop run is one single-thread ngspice
process; in that run the first one at tt took 417 s of wall time from its deck being written to its
last output (336 to 474 s for the five loop runs), while other benches ran beside it. Its own CPU time
was not printed by that run; an earlier run of the loop bench at tt on this machine took 1446 s of user
CPU for three runs, about 8 minutes each.

## Where the circuit departs from the plan

- OTA1 is the planned PMOS-input folded cascode followed by a common-source output stage with Miller
  compensation (1.5 pF and 2.4 kOhm of rppd), about 195 uA in all. The folded cascode alone could not
  sink the DAC pulse (doc/failures/ota1-sink.md). The supply row is still met.
- VCM1 and VCM2 are taps of an rppd string across the supply, at 0.35 and 0.45 of VDD, not a PMOS
  gate-source drop below VDD, which put SUM below the mirror's range at slow
  (doc/failures/vcm1-pmos-drop.md).
- The core makes its own NMOS cascode bias VBNC and takes no IBM or IBP from the bias cell; its pins
  are VDD VSS IREF IIN_INT SUM DUMP DACON DACONB VBP VBPC. The top level ties DUMP to VSS.
- yelmon_core and yelmon_testsrc are written by spice/generate_core.py, because their unit arrays
  repeat; the generator is committed beside them, and `signoff run` checks that it writes them again
  unchanged.

## Using the project

You need the project's sign-off command, `signoff`, on the PATH, with ngspice 45 and the IHP SG13G2 PDK
under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN`
means that every failing item is on the open list, signoff/pending, which CI prints.

| Command | What it does |
|---|---|
| `make test` | The test command: the measurement tests, then `signoff run` on every configuration in signoff/, then the open list |
| `make signoff` | `signoff run` on every configuration |
| `make BENCH CORNER=tt` | One bench at one corner, for example `make loop CORNER=slow` |
| `python3 spice/generate_core.py` | Writes spice/yelmon_core.spice and spice/yelmon_testsrc.spice |
| `python3 model/loop_lag.py` | The ideal loop with lagging integrators, for the lag budget |

## Files

| Path | Contents |
|---|---|
| spice/ | One cell a file, and the top level yelmon.spice |
| benches/ | Plain ngspice decks, one a bench, and the bitstream measurement |
| signoff/ | The locked limits, the configuration with its benches and own rows, and the open list |
| doc/ | The design review, the datasheet and a note for every design failure |
| model/ | Loop models |
| tests/ | Tests of the project's own measurement code |
