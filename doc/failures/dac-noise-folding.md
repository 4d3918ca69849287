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

## Capacitors at the cascodes' sources

A further attempt put a capacitor from each DAC unit's cascode source to VDD, so that the 128/8
device's noise above a few MHz is shunted before the cascode. The DAC pulse is the clock's high
phase, 25 ns of 50 ns, so the gated noise reaches the band from near DC with the weight 0.25, from
near 20 MHz with about 0.2 and from near 60 MHz with about 0.02, and a white part with the duty,
0.5, in all. What lies between the harmonics does not fold.

The DAC's excess density at SUM with the DAC on SUM, from a .noise run of the front-end deck at fast
on the schematic core (outside CI), in pA^2/Hz:

| Circuit | 30 kHz | 1 MHz | 19 MHz | 42 MHz | 60 MHz |
|---|---|---|---|---|---|
| as built | 32.0 | 8.4 | 42.5 | 46.0 | 43.9 |
| 2.4 pF MIM (40 x 40 um) on each cascode source | 32.9 | 33.3 | 30.8 | 25.7 | 24.0 |
| the same, and a 60 x 60 um MIM (about 5.4 pF) from VBPC to VDD | 33.0 | 12.2 | 29.9 | 26.0 | 24.5 |
| a 20/20 NMOS gate on each cascode source instead | 39.9 | 129 | 29.1 | 25.0 | 23.5 |
| a 30/30 NMOS gate on each cascode source instead | 62.9 | 453 | 28.3 | 24.4 | 23.0 |
| a 4/2 cascode at an ideal 0.2 V gate, no capacitor | 29.1 | 7.3 | 32.8 | 29.0 | 24.8 |

The capacitors trade the main device's noise for the cascode's own, about 2qI for each device in
weak inversion, which no longer falls at low frequencies. The VBPC line's noise reaches the units
through the same capacitors near 1 MHz, which folds nowhere but shows that VBPC must then be quiet.
A thin-oxide gate as the capacitor adds its gate current's noise (at 1 kHz, 73 pA^2/Hz rose to 132
with 400 um^2 and to 339 with 900 um^2). With VBPC decoupled by an 80 x 80 um MIM (about 9.6 pF),
the model's DAC-loop deck stopped with a time step too small at IREF, also with an ideal capacitor
in its place, so that case was not taken further.

The loop model at fast, on the schematic core, with the mean power over the noise seeds 1 to 12:
75.03 dB as built and 75.06 dB with the MIM capacitors. Their fit moved from a white part of 6.4,
a one-pole part of 24.7 pA^2/Hz at 235 kHz and a rise of 40.2 at 9.0 MHz to a white part of 21.1 and
a one-pole part of 11.9 at 36 MHz, and the DAC charge per pulse rose by 0.7%, which moved the
noiseless figure from 86.74 to 85.01 dB. With the as-built charge and the new noise fit the mean is
75.14 dB, so the capacitors buy about 0.1 dB. The same model with one noise part set to zero at a
time (extracted core at fast, seeds 1 to 12, mean 75.10 dB) gives the shares of the error power:
the DAC's rise part 28%, the input path's white 22% and flicker 15%, the DAC's white 13% and
one-pole part 10%, its flicker 1%, and quantization, distortion and their cross terms the rest.

Not adopted. With the capacitors, the cascode's own noise sets what folds, and a cascode in strong
inversion makes (8/3)kT*2I/Vov against 2qI, which halves it at 105 C only with an overdrive of
0.17 V or more. The 4/2 case above ran at fast with about 0.45 V across the cascode. At slow with
200 uA in and the DAC on SUM, an operating point of the same deck gave 0.15 V across the cascode
(its source at 0.729 V, the steering node at 0.579 V, which the steering switch's source-gate drop
sets) and 0.15 V across the 128/8 device. Narrower cascodes (10/2 and 6/2, one finger, with the
reference's cascode alike and the VBPC replica narrowed in proportion) with the 2.4 pF capacitors
gave 26.1 and 23.3 pA^2/Hz at 19 MHz and 21.4 and 19.0 at 42 MHz at fast, but at slow VBPC fell to
65 and 48 mV above ground (0.094 V as built) and the 128/8 device kept only 0.11 and 0.075 V. A
cascode that is quiet at fast leaves its gate bias no room at slow, so this path was not taken
further. The model runs and .noise runs of this attempt were made outside CI.
