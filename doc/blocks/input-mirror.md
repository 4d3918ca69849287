# Input mirror and its support cell

The photocurrent enters IIN_INT through the swap switch and sinks into eight 120/10 NMOS input units
with 100/2 cascodes on VBNC. The units' gates hang on IGATE, about 100 pF of gate, which a source
follower in yelmon_support drives from VDD, so the input current no longer charges it. An output unit,
a twin of an input unit under a 40/2 cascode, sinks one eighth of the input from SUM, and a Vds
equalizer drives that cascode so that the output unit's drain (MO_X) sits at the first input unit's
drain (MI_X).

Two twins of a DAC unit (without its cascode) feed 25 uA into IIN_INT, and the mirror divides it to
the 3.125 uA pedestal:

    I_SUM = (I_in + 2 I_ref) / 8

The mirror therefore never carries less than 25 uA. At ff and 105 C a 120/10 unit passes about
2.5 uA at Vgs = 0, so an empty mirror cannot keep its input units saturated, and its output unit then
carries about 0.5 uA of its own.

## Cells

yelmon_core holds the arrays that will be drawn: the reference, DAC and pedestal PMOS units, the mirror
units and their cascodes. yelmon_support holds the rest.

| Net | From | To | Function |
|---|---|---|---|
| IIN_INT | swap switch, pedestal units | mirror cascode drains, follower gate, Cff | input node |
| IGATE | follower (support) | mirror bottom gates (core) | gate line |
| VBNC | support | mirror input cascodes | cascode bias, 0.46 V at tt |
| MI_X, MO_X | core | equalizer inputs | sensed drain voltages; MI_X joins the eight input bottoms' drains and takes the test units' current in test mode |
| MO_G | equalizer (support) | output cascode gate | equalizer output, 1 pF hold capacitor |
| STEER | DAC units (core) | steering pair (support) | DAC current |

## Gate-line driver

The follower (30/10) holds IIN_INT one Vgs above IGATE and charges IGATE from VDD, so the input
current no longer charges it. Its sink is a 960/10 device on its own 160/10 diode, deep in weak
inversion, so that it stays close to saturation with IGATE at 0.07 V at fast. The diode takes
1.25 uA from VBP, which gives 7.5 uA, plus six times the current of the shaping branch below.

IIN_INT integrates the loop error on the photodiode and wiring capacitance C_in, and IGATE is a second
pole at the follower's transconductance over C_G = 100 pF. The 30 pF capacitor Cff from IIN_INT to IGATE
adds a zero:

    T(s) = g_m H(s) / (s (C_in + Cff (1 - H(s))))      H(s) = (g_f + s Cff) / (g_f + s (Cff + C_G))

with g_m the transconductance of the eight input units and g_f the follower's. Above the zero,
IGATE follows IIN_INT through the divider Cff / (Cff + C_G), and the loop crosses at about
g_m Cff / (2 pi (Cff + C_G) (C_in + Cff C_G / (Cff + C_G))), 1.1 to 7.6 MHz over the corners, inputs
and photodiodes below.

### Follower current shaping

Every capacitance on IIN_INT draws a current from the input, so the input node's bend against the input
current turns into second harmonic. At fast three parts of the same size add up: Cff, which carries the
follower's Vgs as the body effect lifts it with IGATE, the photodiode and input-node capacitance, and the
input cascodes, which run near triode there and pass the input node's swing into their sources.

The shaping branch makes the input node bend less than IGATE. Its stack holds a 10/10 diode on a 5/10
replica of a mirror unit at I_t = 0.625 uA, and the 5/10 device gx has its gate on the top of the stack
and its source on IGATE through 25 kOhm. In weak inversion the replica sits at the gate voltage of a
unit carrying I_u0 = I_t 120/5 = 15 uA, so

    I_x = I_t (W_x / W_top) (I_u0 / I_u)

with I_u the current of one mirror unit. Six times I_x joins the sink and I_x itself enters IGATE, so
the follower carries 7.5 uA + 5 I_x. The follower current now falls as the input rises, its Vgs falls a
little against the body effect, and IGATE moves more than IIN_INT. At fast and 100 uA its swing is 4%
larger and the input node's second harmonic 13% smaller than IGATE's (hand deck). Cff then carries a
harmonic current of the opposite sign that cancels the rest. The 25 kOhm resistor keeps the
loop's positive feedback (six times gx's transconductance against the follower's) below one near
zero input, where I_x is largest. At 100 uA the follower carries 9.9 uA at tt and 14.4 uA at fast
(hand deck), against 7.7 and 7.8 uA before. The wide sink and the branch add 2.1 uA to the supply
at tt.

The branch's positive feedback lowers the follower's effective conductance where I_x is largest, near
zero input. With 25 pF the gate-line loop kept only 58.8 degrees at ff and -40 C with 0 uA in, so Cff
is 30 pF (62.1 degrees there). Cff also sets the balance of the cancellation: 37.5 pF gave 65.5 degrees
but -81.7 dBc at tt.

The mirror_sine bench removes the mean output current before it correlates, because its window starts
at a time printed to six digits and the mean leaked into the harmonics (a floor near -87 dBc). The
circuit before the shaping branch reads -72.7 dBc at fast on the corrected bench.

## Results

From the `.ci/run` that the README's results table gives (commit 1a86692), with the drawn core
extracted, the support cell on its schematic and Cff at 30 pF. The gate-line margin is the worst of 0, 5, 20, 100 and 200 uA,
with a 2 pF and a 20 pF photodiode, and of -40, 27 and 105 C at each corner's process and supply.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| mirror.ratio_change_pct | 0.2 % | 0.021 | 0.020 | 0.033 |
| mirror.pin_v (200 uA) | 0.9 V at slow | 0.623 | 0.724 | 0.532 |
| mirror_sine.hd2_dbc | -80 dBc | -83.7 | -90.1 | -83.9 |
| gate_loop.pm_deg, worst | 60 deg | 64.5 | 66.6 | 61.7 |
| mirror_eq_loop.pm_deg | 60 deg | 80.9 | 82.7 | 79.0 |
| transfer.test_current_lo_pct | 0.1 %FS | -0.015 | -0.011 | -0.023 |
| supply.idd_ua (200 uA) | 400 uA at tt | 399.7 | | |

With a 20 pF photodiode, which the bench does not cover, a hand deck with the earlier 25 pF Cff gave
-77.5 dBc at tt and -72.2 dBc at fast, against -70.0 and -63.8 before the shaping branch. The
photodiode's own capacitance then dominates.

A power-up hand deck (VDD, IREF and the
input ramped over 10 us) settles by 40 us at every corner to the static output current at 0, 100 and
200 uA. The pedestal tracks the DAC units, so its 1.5% at fast is the DAC's own shortfall from VBP's
gate tunnelling and cancels in the density.

A `.noise` run of the mirror bench's circuit at 100 uA, with the DAC on the dump node and SUM at
0.35 VDD, gave an input-referred white density of 16.4 pA/sqrt(Hz) at tt and 16.5 pA/sqrt(Hz) at
fast (at 100 kHz) before the shaping branch was added. It includes the two pedestal units, which feed
the input. The noise bench's in-band figure is unchanged by the branch (8.05, 7.89 and 8.24 nA at tt,
slow and fast).
