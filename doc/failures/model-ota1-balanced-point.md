# The model's OTA1 crossing read at a point the loop never holds

The front-end block run read OTA1's loop crossing with SUM balanced by its DC servo, so OTA1's sink
carried the whole output source's current. When the output source was raised from 63 to 79 uA to
hold OTA1's margin between pulses, that crossing rose from 53.4 to 62.2 MHz at tt and from 66.8 to
95.8 MHz at slow, although the ota1_loop bench's gap state at half scale gives 53.9 and 74.9 MHz.
The model's OTA1 then settled faster than the circuit's. In the `.ci/run` on the merged change the
model without noise gave 84.80 dB at slow against the sndr_noiseless row's 85 dB, which also left
the zero-resistor fault without a row to catch it, and the model's bits changed state 295 times at
50% and tt against the circuit's 240.

Fix: the front-end deck draws the mirror current at half scale, 15.625 uA, from OUT1 and returns it
into SUM, so OTA1's output stage sits in the gap state, where the loop spends most of its time. Its
crossing now agrees with the bench's gap_100u state within 0.1% (53.87, 74.87 and 42.16 MHz at tt,
slow and fast). The model bench then gave 87.28, 86.71 and 85.43 dB without noise, and the agreement
bench 270 transitions at 50% and tt against the circuit's 240 (`signoff sim` runs of the model and
agreement benches at each corner). The transition count stays above the model_transitions row's 10%
at tt: a single small-signal lag does not hold the large-signal part of OTA1's response to a pulse,
and the count near mid-scale is chaotic (over 21 inputs from 40 to 60% at tt the model's count has a
mean of 253 and a standard deviation of 7, at slow 295 and 20, hand runs of the model on the same
parameters).
