# OTA1's margin was judged at a point the loop never holds

The ota1_loop bench balanced SUM with a bench source at the mirror current, so C1 carried no current
and OTA1's output sink sat at the output source's 63 uA. The loop never holds that point. Between
pulses OUT1 sources the mirror current, (Iin + 25 uA)/8, into C1, which leaves the sink 35 uA at
200 uA in and tt. During a pulse OUT1 sinks the DAC's excess over the mirror current, and the sink
carries 97 to 122 uA. With the bench set to each of these states, the margin was 47.9 degrees at
fast and 59.0 at tt in the gap at 200 uA, against 65.0 and 79.0 from the single point. At 35 to
41 uA the sink's 1/gm exceeds the 2.34 kOhm zero resistor, so the Miller branch's zero had moved into
the right half plane. A larger resistor alone traded the gap at fast against the pulse at slow
(2.86 kOhm: 57.0 and 61.8 degrees).

Fix: the bench now runs the gap and pulse states at 0, 100 and 200 uA in and reports the worst margin.
OTA1's output source takes 15 uA from the tail (79 uA against 65 uA), so the sink keeps 41 uA or more
in every state, and the zero resistor is 2.9 kOhm. The worst state now gives 83.1, 71.0 and 70.9
degrees at tt, slow and fast (block note "First integrator OTA", section Loop bench).
