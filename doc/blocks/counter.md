# Test counter

yelmon_counter is the synthesized counter that lets a production tester check the converter in test
mode without capturing the bitstream. You assert START, and the counter waits 64 clocks for the loop
to settle, sums the bitstream over a window of 4096 clocks into COUNT, raises DONE, and sets PASS when
LIM_LO <= COUNT <= LIM_HI. A measurement takes 4160 clocks, 208 us at 20 MHz. The RTL is
logic/yelmon_counter.sv, and it is placed and routed by the PDK's stock OpenROAD flow from
flow/counter/.

## Pins

| Pin | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | converter clock, 20 MHz; every register is clocked on its rising edge |
| rst_n | in | 1 | asynchronous reset, active low; clears COUNT, DONE and PASS |
| start | in | 1 | starts a measurement at every rising edge at which it is sampled high |
| bitstream | in | 1 | the loop's decision (BIT) |
| lim_lo | in | 13 | lowest COUNT that passes |
| lim_hi | in | 13 | highest COUNT that passes |
| count | out | 13 | ones counted in the window, 0 to 4096 |
| done | out | 1 | asserted when the window is complete |
| pass | out | 1 | asserted with DONE when LIM_LO <= COUNT <= LIM_HI |

COUNT has 13 bits because a stream of ones gives 4096. The limits have 13 bits as well, so a LIM_HI of
4096 or more never fails a count for being high, and a LIM_LO above 4096 fails every count.

## Timing

Number the rising edges of clk from the edge at which START is sampled high, which is edge 0. The
bits sampled at edges 1 to 64 are ignored while the loop settles, and the bits sampled at edges 65 to
4160 are summed. COUNT is a running sum that changes after each edge of the window. DONE and PASS are
asserted after edge 4160, together with the final COUNT, and PASS compares that COUNT with the limits
sampled at edge 4160. Hold LIM_LO and LIM_HI steady from START until DONE.

The loop changes the bitstream just after the falling edge of clk, so the counter samples it half a
period later, and the constraints time it from the falling edge. They allow it to arrive up to a fifth
of the period (10 ns) after that edge, because the latch decides slowly with slow transistors when
cold.

DONE, PASS and COUNT hold their values until the next START or reset. Read them at any time while DONE
is asserted.

| Event | COUNT | DONE | PASS |
|---|---|---|---|
| reset | 0 | 0 | 0 |
| edge at which START is sampled high | 0 | 0 | 0 |
| edges 65 to 4159 | running sum | 0 | 0 |
| edge 4160 | final sum | 1 | LIM_LO <= COUNT <= LIM_HI |
| later edges, START low | held | held | held |

## START during a measurement

A START that is sampled high always begins a new measurement. It clears COUNT, DONE and PASS and
restarts the 64-clock wait, whether the counter is idle, waiting, counting or done. You therefore never
need to know the counter's state before you start a measurement, and an abandoned measurement never
raises DONE. If you hold START high for several clocks, the wait counts from the last edge at which
START is high.

## Reset

rst_n clears every register at once, without a clock edge. In the idle state with START low, every
register already holds its reset value, so the release of rst_n needs no synchronizer as long as START
stays low at the edge where rst_n rises. After reset the counter stays idle, with COUNT, DONE and PASS
low, until you assert START. The bitstream and the limits may be unknown while the counter is idle.

## Test-mode limits

In test mode the expected count is the bit density times 4096, that is 737.28 with TSEL low and 3358.72
with TSEL high. One percent of full scale is 0.01 x 0.8 x 4096 = 32.77 counts, so limits of 705 to 770
and 3326 to 3391 accept the converter within 1% of full scale. These are the limits that the testbench
uses.

## Verification

Run `make counter` for the Icarus benches and `make flow` for the stock flow. Both are command benches
of the sign-off configuration, with no process corner of their own.

The counter testbench (benches/counter/counter_tb.sv) runs the loop model with its design parameters,
noise enabled and seed 1, in test mode with TSEL low and then high, and counts the window's bits itself
to compare with COUNT. Every measurement also checks that DONE rises exactly after edge 4160 and that
COUNT and PASS hold afterwards. Each loop stream is recorded and replayed into the counter with limits
around its count, at it, and one count beside it on either side. The bench then drives streams of known
count: a pattern with 1234 ones in the window, its inverse with 2862, all zeros and all ones. The
pattern has ones before the window, zeros after it, and a first window bit of 1 and a last of 0, so
that the pattern and its inverse catch a window that is one clock off at either end. It ends with a
START held for three clocks, a START inside the window, and a reset inside the window.

The reset test (benches/counter/counter_reset_tb.sv) counts every output bit that is x or z after
every clock edge from the assertion of reset on. It runs with the inputs known before reset, unknown
before reset, unknown before reset with the clock stopped during reset, and unknown through reset with
only START driven low after it, and then runs one measurement.

The flow bench (benches/flow.py) runs the flow with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners, and then times the final database with each corner's Liberty loaded alone and the
parasitics that the flow extracted. Both corners use the flow's one extraction corner. The constraints
(flow/counter/constraint.sdc) derate every cell and net by 5% early and late.

| Figure | Bench | Limit | Result |
|---|---|---|---|
| failures | counter | 0 | 0 |
| unknown_outputs | counter | 0 | 0 |
| COUNT in test mode, TSEL low | counter | 737.28 +- 32.77 | 737 (-0.009 %FS) |
| COUNT in test mode, TSEL high | counter | 3358.72 +- 32.77 | 3359 (+0.009 %FS) |
| route_violations | flow | 0 | 0 |
| setup_slack_slow_ns | flow | 0 | 18.20 |
| hold_slack_slow_ns | flow | 0 | 0.543 |
| setup_slack_fast_ns | flow | 0 | 20.26 |
| hold_slack_fast_ns | flow | 0 | 0.198 |

The loop model's default noise densities are the block runs' figures at tt, so the counts carry that
noise with seed 1; the same counts came out before those defaults were set, when the noise was zero.
The counter has 29 flip-flops. The flow places 416 cells, fill excluded, at 37%
utilization in a die of 23838 um^2, and a whole flow run took about 80 s on 2 cores. The setup slack
is set by the bitstream, which arrives half a period after the launching edge, and the hold slack by
the count's own feedback paths.

Outside the benches, Yosys synthesizes the counter alone with no latch, and its only warning is
ABC's remark that the logic it optimizes holds no register. The flow's KLayout check of the final GDS
(`make drc` of the flow, with its minimal deck) was run once by hand. It reported 15 errors, all of
them density rules over the whole block (AFil, GFil, Metal1 to Metal5 and their fill, TopMetal1 and
TopMetal2), because the block has no metal fill of its own. They are not counted in route_violations,
which counts the router's violations and the nets that break the antenna rule.

A planted fault, tests/faults/counter_lower_limit_exclusive.patch, compares the count with LIM_LO by >
instead of >=. The counter testbench reports 16 failures with it.
