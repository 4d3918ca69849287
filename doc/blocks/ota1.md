# First integrator OTA

OTA1 holds SUM at VCM1 against C1. It is a PMOS-input folded cascode with a low-voltage cascode
mirror load, followed by a common-source output stage: a PMOS source on the tail's bias and an NMOS
sink driven from the first stage's output node Y. A 1.8 pF Miller capacitor in series with a
2.9 kOhm rppd runs from OUT to Y. The sink's current is set by no bias, so it can take the whole DAC
pulse.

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
| Zero resistor | rppd 1/11 | | 2.9 kOhm |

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
gain levels off at the plateau. Where the plateau exceeds one, the crossover moves up to where the
output pole takes over, near beta gm1 (gm12 Rz - 1) / (2 pi C_O), and the high-frequency poles
cut the margin. The plateau is highest in the pulse state at slow. Rz therefore has a window:

    1/gm12(gap, 200 uA) < Rz,   beta gm1 (Rz - 1/gm12(pulse, 0 uA)) near 1 or below

With the earlier 63 uA source the gap at 200 uA left the sink 35 to 41 uA, and 1/gm12 exceeded the
2.34 kOhm resistor at tt and fast. A larger resistor alone could not fit both ends of the window.
Taking 15 uA from the tail for the output source lowers both ends: the sink carries 16 uA more in
every state, and gm1 falls by about 10%, which lowers the plateau. A 2.9 kOhm resistor then sits in
the window at every corner.

The prediction below solves the small-signal circuit of the two stages (Y, OUT and the node between
Rz and Cc) with gm, gds and capacitances from an `op` of the ota1_loop circuit in each state. It
adds the mirror's pole-zero doublet, the folding node's pole and the share of the pair's current that
the folding sinks' conductance takes. C_S is an estimate of 1.3 pF (the 1 pF capacitor, wiring, the
pair's gate and the mirror and DAC drains), so beta is 0.92. The bench figures come from
`signoff sim signoff/yelmon.toml ota1_loop --corner CORNER --samples 0` on the schematic of OTA1 with
the core's extracted layout.

| Corner | State | Sink, uA | gm1, uS | 1/gm12, kOhm | z, MHz | Plateau | fu predicted / bench, MHz | PM predicted / bench, deg |
|---|---|---|---|---|---|---|---|---|
| tt | gap, 0 uA | 75.6 | 710 | 1.11 | 50 | 1.15 | 70 / 61 | 91.8 / 91.5 |
| tt | gap, 200 uA | 50.6 | 711 | 1.43 | 62 | 0.94 | 55 / 47 | 82.7 / 83.1 |
| tt | pulse, 0 uA | 138 | 709 | 0.76 | 42 | 1.37 | 111 / 93 | 94.0 / 93.3 |
| slow | gap, 0 uA | 66.2 | 771 | 1.00 | 48 | 1.32 | 93 / 93 | 92.4 / 88.5 |
| slow | gap, 200 uA | 41.2 | 771 | 1.35 | 59 | 1.07 | 64 / 59 | 85.5 / 89.1 |
| slow | pulse, 0 uA | 129 | 769 | 0.67 | 40 | 1.55 | 160 / 161 | 85.9 / 71.0 |
| fast | gap, 0 uA | 82.8 | 641 | 1.28 | 56 | 0.93 | 53 / 45 | 87.1 / 80.7 |
| fast | gap, 200 uA | 57.8 | 643 | 1.61 | 71 | 0.74 | 45 / 39 | 76.3 / 70.9 |
| fast | pulse, 0 uA | 145 | 640 | 0.91 | 45 | 1.15 | 73 / 50 | 97.2 / 88.6 |

The crossing agrees within 20% except in the pulse state at fast. The margin agrees within 6
degrees wherever the crossing lies below 100 MHz. In the pulse state at slow the crossing sits at
160 MHz, and the prediction is 15 degrees high, because it leaves out the pair's gate-drain
capacitance, the tail node and the resistor's own capacitance. Use the equations to place Rz and
the source current, and the bench to judge them.

The tries on the way, in degrees from the same bench with OTA1 edited:

| Source, tail | Rz | fast, gap 200 uA | tt, worst | slow, pulse 0 uA | Note |
|---|---|---|---|---|---|
| 63 uA, 80 uA | 2.34 kOhm | 47.9 | 59.0 | 86.2 | earlier circuit |
| 63 uA, 80 uA | 2.86 kOhm | 57.0 | 69.3 | 61.8 | |
| 63 uA, 80 uA | 3.51 kOhm | 66.7 | 59.8 | 37.7 | |
| 79 uA, 65 uA | 2.34 kOhm | 62.8 | 74.5 | 96.3 | |
| 79 uA, 65 uA | 2.86 kOhm | 70.9 | 83.1 | 71.0 | used |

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

| State | tt, deg | slow, deg | fast, deg |
|---|---|---|---|
| gap, 0 uA | 91.5 | 88.5 | 80.7 |
| gap, 100 uA | 88.3 | 90.8 | 76.4 |
| gap, 200 uA | 83.1 | 89.1 | 70.9 |
| pulse, 0 uA | 93.3 | 71.0 | 88.6 |
| pulse, 100 uA | 94.2 | 74.9 | 86.8 |
| pulse, 200 uA | 94.4 | 78.8 | 84.8 |
| pm_deg | 83.1 | 71.0 | 70.9 |

## Effect on other rows

The new currents and resistor move the whole-circuit rows as below. Each figure is one nominal run
of `signoff sim signoff/yelmon.toml BENCH --corner CORNER --samples 0`, before the change (OTA1 with
the 63 uA source, 80 uA tail and 2.34 kOhm) and after it. The loop bench runs 512 clocks at half
scale. The before figures come from the last CI run, except those of the transfer bench at fast,
which was run again with the earlier OTA1.

| Figure | tt before / after | slow before / after | fast before / after |
|---|---|---|---|
| transfer gain_error_pct | -0.12 / -0.10 | -0.37 / -0.37 | +0.668 / +0.888 |
| transfer offset_pct | -0.05 / -0.05 | -0.08 / -0.08 | +0.021 / +0.012 |
| transfer test_current_hi_pct | -0.277 / -0.275 | -0.220 / -0.220 | -0.755 / -0.750 |
| loop mean_error_pct | -0.24 / -0.24 | 0.00 / 0.00 | +0.24 / +0.49 |
| loop longest_run | 3 / 3 | 4 / 4 | 4 / 4 |
| loop sum_min_v | 0.401 / 0.407 | 0.365 / 0.369 | 0.432 / 0.442 |
| loop sum_max_v | | 0.427 / 0.423 | |
| supply idd_ua | 397.7 / 395.5 | | |
| noise inband_na | 8.05 / 8.05 | 7.89 / 7.89 | 8.18 / 8.19 |

The gain at fast rises by 0.22% FS, at 180 uA alone (d90 0.8250 before, 0.8265 after). Of the two
parts of the change, the source current alone gives +0.857% FS and the resistor alone +0.765% FS in
the same bench, so both add to it through OTA1's response while it sources the mirror current. The
transfer_duty bench at fast now gives +1.30 and +0.48% FS at 24.9 and 25.1 ns of clock high time
(limit 1.5), and -0.406% FS per 100 ps. The loop's mean error at fast is one count of 512 higher
(258 ones against 257).
