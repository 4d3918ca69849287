# First integrator OTA

OTA1 holds SUM at VCM1 against C1. It is a PMOS-input folded cascode with a low-voltage cascode
mirror load, followed by a common-source output stage: a PMOS source on the tail's bias and an NMOS
sink driven from the first stage's output node Y. A 1.8 pF Miller capacitor in series with a
2.7 kOhm resistor of salicided poly (rsil) and rppd runs from OUT to Y. The sink's current is set by no bias, so
it can take the whole DAC pulse.

| Device | Size (W/L, um) | Current at tt | Purpose |
|---|---|---|---|
| Tail | 210/1, 21 fingers | 65 uA | copy of the 12.5 uA bias diode (40/1) |
| Input pair | 120/0.5, 12 fingers, own wells | 32 uA each | SUM on INN, VCM1 on INP |
| Folding sinks | 21/1, 4 fingers | 48 uA each | copies of IB1 |
| NMOS cascodes | 20/0.3 | 16 uA each | on VBNC from the triode replica |
| Mirror load | 10/0.5 under 10/0.3 | 16 uA each | low-voltage cascode mirror |
| Output source | 250/1, 25 fingers | 79 uA | copy of the tail's bias |
| Output sink | 16/0.7, 2 fingers | 51 to 138 uA | takes the DAC pulse |
| Miller capacitor | cap_cmim 34.64 x 34.64 | | 1.8 pF |
| Zero resistor | rsil 0.5/91.2 in series with rppd 1/5.26 | | 1.27 and 1.43 kOhm at 27 C |

## Loop states

The output stage's source current is fixed, so the sink carries whatever the loop asks of OUT1.
Between pulses the mirror sinks (Iin + 25 uA)/8 from SUM and OUT1 sources that current into C1.
During a pulse the DAC's 62.5 uA exceeds it, and OUT1 sinks the difference:

    I_sink,gap   = I_src - (Iin + 25 uA)/8
    I_sink,pulse = I_src + 62.5 uA - (Iin + 25 uA)/8

With I_src = 79 uA at tt, the sink runs from 51 uA in the gap at 200 uA in to 138 uA in a pulse at
0 uA. The sink's transconductance gm12 follows, and with it the output pole and the zero of the
Miller branch.

## Compensation

With gm1 for the pair, C_Y on Y, C_O on OUT (C1 in series with SUM's capacitance C_S, plus the
drains and wiring) and the feedback factor beta = C1 / (C1 + C_S):

    fu      = beta gm1 / (2 pi Cc)
    z       = 1 / (2 pi Cc (Rz - 1/gm12))
    p2      = gm12 / (2 pi (C_O + C_Y + C_O C_Y / Cc))
    plateau = beta gm1 (Rz - 1/gm12)

The zero lies in the left half plane only while Rz exceeds 1/gm12, so Rz must exceed 1/gm12 of the
lowest sink current, the gap at 200 uA. Above the zero the Miller branch acts as Rz, and the loop
gain levels off at the plateau. Where the plateau exceeds one, the crossover moves up towards the
output pole, and the higher poles (the folding node, the mirror's doublet, the pair's gate-drain
capacitance) cut the margin. Rz therefore has a window:

    1/gm12(gap, 200 uA) < Rz,   beta gm1 (Rz - 1/gm12(pulse, 0 uA)) near 1 or below

The plateau is highest in the pulse state at 0 uA with a cold pair. In weak inversion gm1 rises by
about 40% from 105 C to -40 C, and at 1.32 V the tail and the output source carry about 18% more
than at 1.08 V, so gm1 and the sink current rise further. Both ends of the window fall as the die
cools, so part of Rz is salicided poly (+3100 ppm/K): 1.27 kOhm of rsil in series with 1.43 kOhm of
rppd, 2.70 kOhm at 27 C, about 10% lower at -40 C and 12% higher at 105 C. At fast it stays at
2.67 kOhm, as with the earlier resistor of rppd alone. A resistor of rsil alone (3.11 kOhm at fast)
moved the circuit's bit pattern at 10% of full scale at fast away from the loop model's, past the
model_transitions row (failure note on OTA1's margin with slow transistors, cold, at 1.32 V). The output
source takes 79 uA and the tail 65 uA from the same bias, so the sink keeps 39 uA or more in every
state, and its 1/gm stays below Rz.

The table gives the equations' figures with gm1 and gm12 from an `op` of the ota1_loop circuit in
the pulse state at 0 uA and the gap at 200 uA, Rz from the kit's rsil and rppd models at the
corner's temperature and sheet resistance, and beta = 0.92 (C_S an estimate of 1.3 pF: the 1 pF capacitor,
wiring, the pair's gate and the mirror and DAC drains). Beside them stand the bench's crossing and
margin in those two states and its worst state. The bench figures come from `signoff sim
signoff/yelmon.toml ota1_loop --corner CORNER --samples 0` at tt, slow and fast, and from the same
bench in signoff/ota1_crossings.toml at the other corners, on the schematic of OTA1 with the core's
extracted layout. Slow transistors run with wcs passives and fast ones with bcs passives.

| Corner | Rz, kOhm | gm1, uS | 1/gm12 pulse, kOhm | Plateau | Crossing pulse, MHz | PM pulse, deg | 1/gm12 gap, kOhm | z gap, MHz | PM gap, deg | Worst, deg |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 2.70 | 712 | 0.76 | 1.27 | 77 | 97.1 | 1.42 | 69 | 79.8 | 79.8 |
| slow: ss, 1.08 V, -40 C | 2.70 | 753 | 0.67 | 1.40 | 103 | 95.2 | 1.40 | 68 | 82.8 | 82.8 |
| fast: ff, 1.32 V, 105 C | 2.67 | 656 | 0.90 | 1.07 | 53 | 89.4 | 1.56 | 80 | 72.0 | 72.0 |
| tt, 1.08 V, -40 C | 2.43 | 799 | 0.65 | 1.31 | 95 | 96.3 | 1.28 | 77 | 79.4 | 79.4 |
| tt, 1.32 V, -40 C | 2.43 | 901 | 0.62 | 1.50 | 128 | 85.5 | 1.10 | 67 | 82.9 | 82.9 |
| tt, 1.08 V, 105 C | 3.02 | 571 | 0.96 | 1.08 | 46 | 98.5 | 1.85 | 75 | 74.0 | 74.0 |
| tt, 1.32 V, 105 C | 3.02 | 626 | 0.93 | 1.21 | 56 | 95.7 | 1.66 | 65 | 77.8 | 77.8 |
| ss, 1.32 V, -40 C | 2.70 | 858 | 0.64 | 1.63 | 143 | 79.8 | 1.19 | 58 | 86.6 | 79.8 |
| ss, 1.08 V, 105 C | 3.38 | 543 | 0.99 | 1.19 | 48 | 103.6 | 1.98 | 63 | 78.1 | 78.1 |
| ss, 1.32 V, 105 C | 3.38 | 598 | 0.96 | 1.33 | 64 | 98.5 | 1.77 | 55 | 82.8 | 82.8 |
| ff, 1.08 V, -40 C | 2.15 | 849 | 0.62 | 1.20 | 90 | 94.1 | 1.17 | 90 | 75.1 | 75.1 |
| ff, 1.32 V, -40 C | 2.15 | 950 | 0.59 | 1.36 | 110 | 88.1 | 1.02 | 78 | 78.2 | 78.2 |
| ff, 1.08 V, 105 C | 2.67 | 602 | 0.93 | 0.96 | 47 | 91.2 | 1.72 | 94 | 69.1 | 69.1 |

The plateau lies between 0.96 and 1.63. The pulse state loses margin where the plateau is high and
the crossing is pushed above 100 MHz, with a cold pair at 1.32 V. The gap state loses it where Rz
sits closest to 1/gm12, with fast transistors, where the zero moves up to 80 to 94 MHz. The worst
corner is ff, 1.08 V, 105 C (69.1 degrees, in the gap at 200 uA). Use the equations to place Rz and
the source current, and the bench to judge them.

## Loop bench

The ota1_loop bench runs OTA1 with the core, the support cell, the bias cell, the loop filter, OTA2
and the latch, with a Tian probe between OTA1's output and OUT1. DC servos through 1 GH chokes hold
OUT1 and OUT2 at VCM2. C1 is open at DC, so the current that C1 carries in the loop is supplied by
two bench sources instead: one returns the mirror current less the DAC's into SUM, and the other
draws the same current out of OUT1. OTA1's sink and source then carry the state's current, and the
AC response is unchanged. In the pulse states DACON is high, so that the DAC really sources into SUM
and the dump hold amplifier is in its own pulse state.

The bench runs six states: the gap and the pulse at 0, 100 and 200 uA in. It prints each state's
margin and crossing (for example gap_200u_pm_deg and gap_200u_ugf_mhz) and the sink current, and
reports the worst margin as pm_deg, with the crossing of that state as ugf_mhz. It reports no pm_deg
if in any state SUM is more than 5 mV from VCM1, OUT1 more than 10 mV from VCM2, the servo carries
more than 2 uA, or the loop gain does not cross 0 dB.

| State | tt, deg | slow, deg | fast, deg | ss, 1.32 V, -40 C, deg |
|---|---|---|---|---|
| gap, 0 uA | 89.8 | 94.1 | 81.3 | 89.5 |
| gap, 100 uA | 85.7 | 89.9 | 77.2 | 89.3 |
| gap, 200 uA | 79.8 | 82.8 | 72.0 | 86.6 |
| pulse, 0 uA | 97.1 | 95.2 | 89.4 | 79.8 |
| pulse, 100 uA | 96.5 | 96.6 | 87.7 | 82.6 |
| pulse, 200 uA | 95.5 | 97.2 | 85.8 | 85.0 |
| pm_deg | 79.8 | 82.8 | 72.0 | 79.8 |

The row ota1_phase_margin of signoff/yelmon.toml judges tt, slow and fast. The configuration
signoff/ota1_crossings.toml runs the same bench at the ten other crossings of 1.08 to 1.32 V and
-40 to 105 C with tt, ss and ff transistors, and its own row holds each of them at 60 degrees. The
worst state of each corner is in the table of the section above.
