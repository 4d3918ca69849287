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

RESULTS_TABLE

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
