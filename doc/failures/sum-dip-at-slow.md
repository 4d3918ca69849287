# SUM dipped below 0.35 V at slow

At slow the loop run's lowest SUM was 0.326 V against VCM1 = 0.378 V, and the highest 0.444 V. Both
edges of each DAC pulse moved SUM and OUT1 together by 50 to 70 mV for about 2 ns. In that time OTA1's
output looks like 1/gm of its sink, about 1 kOhm, and C1 is a short, so the 62.5 uA step goes into the
output stage and not into C1. The steering pair's own charge adds a few millivolts.

These were tried (loop runs of 100 clocks at slow, scratch decks):

| Change | Lowest SUM | Result |
|---|---|---|
| Miller capacitor 1.5 to 1.2 pF | 0.324 V | no better: the first stage is not what limits |
| Zero resistor 2.4 to 3.6 or 4.8 kOhm | | margin 26 degrees or less at slow |
| VCM1 at 0.375 VDD, nothing at SUM | 0.350 V | no margin, a run of 6 after reset |
| 2 pF at SUM | 0.355 V | OTA1 margin 51.5 degrees at fast |
| 4 pF at SUM | 0.360 V | OTA1 margin 45 degrees at fast |

A capacitor at SUM loads OTA1's output in series with C1, so it costs margin that the Miller
capacitor must buy back.

Fix: 1 pF at SUM, the Miller capacitor 1.5 to 1.8 pF, and VCM1 raised from 0.35 to 0.3625 of VDD.
The 512-clock loop run at slow then gave 0.365 to 0.428 V, and OTA1 kept 65.6 degrees at fast.
