# The OTA2 state bench found a false operating point

With OUT1 moved 0.25 V above VCM2, the ota2_loop bench's operating point at slow settled with OUT1 at
6 mV and SUM 0.30 V above VCM1 when OTA1 was still the earlier circuit (63 uA source, 2.34 kOhm). The
other two states gave 65.2 and 64.9 degrees. The bench's operating-point check caught it and printed
no pm_deg, so the row failed rather than passed.

Fix: none in the bench. With the present OTA1 the same state converges at every corner (OUT1 within
0.3 mV of its target at slow). If it recurs, the run's log shows the state and its errors, and a
starting point for OUT1 per state is the place to begin.
