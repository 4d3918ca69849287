# The loop model's bits changed state too often

The agreement bench found the model's mean within one count of the circuit's, but at 50% of full
scale the model's bits changed state 342, 392 and 307 times in 512 clocks against the circuit's 251,
299 and 230 (tt, slow, fast). The model's loop settled faster than the circuit's. Three causes were
found, all in the model:

- The OTA lags were stepped short. Each 2.5 ns step applied the exponential of the step to the
  input's value at the step's end, as if the input had jumped at the step's start. That acts about
  1 ns faster than the time constant, so OTA1's 2.98 ns at tt acted like 1.9 ns.
- About 88 fC of every 1560 fC pulse reaches C1 after the strobe at tt. With SUM held, 60 fC
  reaches SUM in the steering switch's tail after DACON falls. In the loop the tail is longer, and
  SUM's capacitance gives up the charge that it held while OTA1 sank the pulse. The model delivered
  the whole charge before the decision.
- OTA2 is a transconductor, so S2 follows OUT1 by 1/(1 + gm2 R2), about 4% at tt. The model took
  S2 off VCM2 by OUT2's swing over the gain alone, and its zero delivered about 0.93 of the ideal
  step where the circuit delivers about 0.83.

Fix: both lags are now stepped exactly for an input that ramps over the step, and a step of
0.25 ns in place of 2.5 ns moves the mean transition count near mid-scale by less than its spread.
The dac_loop deck measures the late charge on C1 (dac_late_charge), and the model delivers it in the
2 ns after the falling edge. The front-end deck measures S2's share of OUT1's swing (s2_follow),
which enters the second integrator's node equations. At 50% and tt the exact lags alone gave 295
transitions against the circuit's 251 (agreement bench). All three corrections gave 293 with the
late charge read with SUM held (60 fC) and 263 with the late charge on C1 (runs of the model by
hand against the circuit's bits from that bench run). The model_transitions row of the agreement bench now
judges the counts at 10, 50 and 90% of full scale.
