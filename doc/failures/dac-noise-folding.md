# The DAC's high-frequency noise folds into the band

With the degenerated units the noise bench's in-band figure fell from 8.05 to 5.92 nA at tt, but the
loop model's SNDR rose by less than 1 dB (seeds 7, 8 and 9: 75.19, 75.67 and 75.78 dB on the
schematic, against 75.71, 74.45 and 74.17 dB before). Runs of the model with one noise part set to
zero showed where the error power goes at tt: the input path 46%, the DAC's rise part 39%,
distortion and quantization 7%, the DAC's in-band white, one-pole and flicker parts 7%.

Cause: the rise part is the DAC's current noise above about 10 MHz, which the RZ pulse folds into the
band (a gated white density reaches baseband times the pulse's duty, whatever its frequency). A
.noise run with the DAC on SUM at 20 to 100 MHz, split by device, gave 41 pA^2/Hz at SUM at 40 MHz,
of which the five DAC devices gave 23 and their cascodes 14. Above a few MHz each device's gate-source
capacitance holds its source, so the resistor no longer degenerates it.

Tried:

- A 10/2 cascode in strong inversion seemed to cut the plateau from 44 to 14 pA^2/Hz, but its gate
  bias left the device in triode. With VBPC from a replica that keeps the device saturated, the model
  gave a rise part of 25 pA^2/Hz and no gain in SNDR, because a lower resistor drop was needed for
  the headroom at slow and raised the in-band part.
- A 32/2 device with a 1/67.5 resistor and a 20/1 cascode moves the corner above 20 MHz, but the
  model's DAC-loop deck stopped with a time step too small at IREF, and the small device's flicker
  noise, copied coherently from the reference, is 16 times the 128/8 device's.

Not fixed. The circuit keeps the 128/8 device under a 20/2 cascode, whose rise part (33.5 pA^2/Hz at
tt in the model's fit) is a little below the 85/2 cascode's (38.9). A unit whose degeneration holds
past the clock's first harmonic needs a gate-source capacitance near 0.1 pF against 17.5 kOhm, which
the flicker noise and the matching of so small a device do not allow; the next step is a low-pass
filter of the units' noise ahead of the steering pair that does not put the pair's own noise on SUM.
