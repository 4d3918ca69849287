# Loop bench operating point with the series resistor

With 30 kOhm in series with the dump hold amplifier's Miller capacitor and the 2/2 load, the loop
bench's run in test mode with TSEL high failed at tt: gmin stepping and source stepping both failed,
and the transient operating point stopped with "timestep too small" at node iin, so the test_mode
row got no value. The normal-mode and TSEL-low runs at tt, and every run at fast, completed.

The failure is numerical, not a fault of the amplifier. The same deck's operating point, cut to a
5 ns transient, was tried at tt, slow and fast in the normal, TSEL-low and TSEL-high cases:

| Support cell | Runs that failed |
|---|---|
| 2/0.5 load, 0.1 pF straight onto the node (the earlier amplifier) | tt normal mode |
| 2/0.5 load, 30 kOhm | none |
| 2/2 load, 25 kOhm | tt normal mode |
| 2/2 load, 30 kOhm | tt test mode, TSEL high |
| 2/2 load, 35 kOhm | tt test mode, TSEL high |
| 2/2 load, 40 kOhm | none |
| 2/1 and 2/1.5 loads, 30 kOhm | none of the tt normal and TSEL-high runs (others not run) |

Fix, in part: the resistor is 40 kOhm, which solves all nine cases. The loop bench has no node set
for its operating point, so a small change elsewhere in the circuit can bring the failure back. Still
open: a nodeset for SUM, OUT1, OUT2 and the input node in the loop bench.
