# A weak DC servo let the two-stage OTA1 settle at a rail

In a scratch pulse bench, ideal voltage amplifiers and 1 GH chokes stopped with "timestep too small" at
the first DAC edge, and a servo that was too weak let the two-stage OTA1 settle at the rail in the
operating point (SUM at 7 mV, OUT1 at VDD). Ideal transconductors into a small capacitor and a stronger,
slow integrating servo fixed the scratch bench. The phase-margin benches keep their follower servo.
