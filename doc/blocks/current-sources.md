# Current-source units

The reference, the five DAC units and the two pedestal units are one drawn unit each: an rppd
resistor of 14.5 kOhm from VDD (two 2/56 um halves in series), one 128/8 PMOS on VBP, and, for
the reference and the DAC units, a 20/2 cascode on VBPC. The reference is diode-connected through its
cascode and the tie resistor, and it takes IREF (12.5 uA) from the bench. The test units in yelmon_testsrc are the same
unit scaled by 1.6 in width, on their own gate line VBT, which joins VBP in test mode.

## Noise

The resistor's drop, not the device's overdrive, sets a unit's white noise. With the device's
transconductance g_m and the resistor R, the unit's drain current noise is

    S_unit = 4kT (gamma g_m + g_m^2 R) / (1 + g_m R)^2

which tends to 4kT/R = 4kT I/V_R for g_m R well above one, against 4kT gamma g_m for the plain
device. The flicker noise of the device falls by (1 + g_m R)^2. The reference's noise reaches every
copy of VBP, so the five DAC units carry it coherently, less the pedestal's share that the mirror
divides by eight. With the DAC on SUM, the input-referred white density of the DAC is

    S_DAC = 64 (5 + (5 - 0.25)^2) S_unit

The table sets the equation against the noise bench with the DAC on SUM, at 39 kHz, less the bench's
density with the DAC on the dump node. The device's g_m and the resistor's drop come from an
operating point at half scale, with gamma = 0.67. Both are from the schematic of the core, run
outside CI on the commit that set the resistor to 14.5 kOhm.

| Figure | tt | slow | fast |
|---|---|---|---|
| V_R, operating point | 0.182 V | 0.198 V | 0.166 V |
| g_m R | 2.21 | 2.63 | 1.77 |
| S_unit, equation | 0.84 pA/sqrt(Hz) | 0.73 pA/sqrt(Hz) | 0.94 pA/sqrt(Hz) |
| S_DAC at the input, equation | 35.2 pA/sqrt(Hz) | 30.7 pA/sqrt(Hz) | 39.5 pA/sqrt(Hz) |
| S_DAC at the input, noise bench | 40.0 pA/sqrt(Hz) | 42.8 pA/sqrt(Hz) | 45.1 pA/sqrt(Hz) |

The bench lies 13 to 39% above the equation. The equation leaves out the cascodes and the flicker
noise that still reaches 39 kHz, which is largest at slow. Before the resistors, the undegenerated
pair of 60/10 devices gave 57 pA/sqrt(Hz) at tt on the same bench.

Above a few MHz the unit's source is held by the device's own gate-source capacitance (about 4.8 pF
against 14.5 kOhm, a corner near 2 MHz), so the resistor no longer degenerates the device, and the
DAC's current noise rises to about 4kT gamma g_m per unit. The pulse folds that part of the density
into the band, and the loop model carries it as its rise part. The note on the DAC's folded noise
gives what it costs.

## Headroom

The DAC units sit between VDD and the steering node STEER, 0.58 V at slow in the pulse. The resistor
takes V_R, and the device and the cascode share the rest. VBPC comes from a replica in the bias cell:
a 2.4/2 PMOS diode at 3 uA, twice the cascode's current density, under 112 kOhm of rppd. The
resistor drops the units' V_R and about 0.15 V more, and the denser replica adds a drop that grows
with temperature, as the device's saturation voltage does. The first replica, at the cascode's own
density under 130 kOhm with V_R at 0.22 V, left the reference's PMOS at 0.108 V against its 0.20 V
saturation voltage at ss, 1.08 V and 105 C, and the uncascoded pedestal units then ran 3% above it
(note on the units' saturation at hot corners).

| Operating point, 200 uA in, DAC on SUM | tt | slow | fast |
|---|---|---|---|
| VBPC | 0.211 V | 0.095 V | 0.374 V |
| device source to drain | 0.225 V | 0.153 V | 0.271 V |
| cascode source to drain | 0.262 V | 0.151 V | 0.373 V |
| pedestal device | 0.431 V | 0.182 V | 0.654 V |

The operating points are from the schematic. At ss, 1.08 V and 105 C with 0 uA in, the pedestal
that SUM carries is 0.5% above its ideal 3.125 uA.

The pedestal units have no cascode, because the input node reaches 0.72 V at slow with 200 uA in.
Their resistor keeps their output resistance near (1 + g_m R) times the device's.

## Bias line for the plain copies

The OTA biases, the follower's sink, the current shaping, the equalizer's tail and the dump hold
amplifier take their currents from plain PMOS copies that were sized against the undegenerated
reference. They hang on VBPB, made in the support cell: a 2.5 uA degenerated copy of the unit feeds
the VBNC diode, and a twin of that diode draws 2.5 uA out of a 12.5/10 pair that has the old
reference's current density. VBPB therefore sits where VBP sat before (0.54 V at tt), and every
copy keeps its current. The line costs 2.5 uA of supply.
