# The loop model missed the circuit by three counts at slow and 90%

The first CI run of the agreement bench gave 418 ones in the model against 421 in the circuit at slow
and 90% of full scale (0.73% FS against the 0.5% FS row), and 254 against 256 at 50%. The model held
OUT1 at VCM1 during reset. In the circuit, OTA1 feeds the current sunk from SUM through the reset
switch across C1, so OUT1 sits above VCM1 by the switch's drop: 28 mV at 20 uA and 321 mV at 180 uA
at slow, 67 mV at 180 uA at tt. The loop starts from that state, and at slow and 90% it holds about
2.4 pulses more charge than the model assumed.

Fix: a sixth block run (model/decks/reset.sp) holds the front end, OTA1, the loop filter and OTA2 in
reset at 20, 100 and 180 uA, and the model takes OUT1's reset level from the parabola through those
points (reset_offset, reset_gain, reset_curvature). The same case then gave 421 against 421, and 256
against 256 at 50%.
