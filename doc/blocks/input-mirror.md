# Input mirror and its support cell

The photocurrent enters IIN_INT through the swap switch and sinks into eight 120/10 NMOS input units
with 100/2 cascodes on VBNC. The units' gates hang on IGATE, about 100 pF of gate, which a source
follower in yelmon_support drives from VDD, so the input current no longer charges it. An output unit,
a twin of an input unit under a 40/2 cascode, sinks one eighth of the input from SUM, and a Vds
equalizer drives that cascode so that the output unit's drain (MO_X) sits at the first input unit's
drain (MI_X).

Two twins of a DAC unit feed 25 uA into IIN_INT, and the mirror divides it to the 3.125 uA pedestal:

    I_SUM = (I_in + 2 I_ref) / 8

The mirror therefore never carries less than 25 uA. At ff and 105 C a 120/10 unit passes about
2.5 uA at Vgs = 0, so an empty mirror cannot keep its input units saturated, and its output unit then
carries about 0.5 uA of its own.

## Cells

yelmon_core holds the arrays that will be drawn: the reference, DAC and pedestal PMOS units, the mirror
units and their cascodes. yelmon_support holds the rest.

| Net | From | To | Function |
|---|---|---|---|
| IIN_INT | swap switch, test source, pedestal units | mirror cascode drains, follower gate, Cff | input node |
| IGATE | follower (support) | mirror bottom gates (core) | gate line |
| VBNC | support | mirror input cascodes | cascode bias, 0.46 V at tt |
| MI_X, MO_X | core | equalizer inputs | sensed drain voltages |
| MO_G | equalizer (support) | output cascode gate | equalizer output, 1 pF hold capacitor |
| STEER | DAC units (core) | steering pair (support) | DAC current |

## Gate-line driver

The follower (30/10, 7.5 uA from a 120/10 sink on its own 20/10 diode) holds IIN_INT one Vgs above
IGATE, 0.19 V at fast and 0.36 V at slow, which keeps the input cascodes and bottoms saturated at tt
and slow. At fast the input cascodes run near triode below about 100 uA, and the equalizer still holds
the output unit at the input units' drain voltage.

IIN_INT integrates the loop error on the photodiode and wiring capacitance C_in, and IGATE is a second
pole at the follower's transconductance over C_G = 100 pF. The 25 pF capacitor Cff from IIN_INT to IGATE
adds a zero:

    T(s) = g_m H(s) / (s (C_in + Cff (1 - H(s))))      H(s) = (g_f + s Cff) / (g_f + s (Cff + C_G))

with g_m the transconductance of the eight input units and g_f the follower's. Above the zero,
IGATE follows IIN_INT through the divider Cff / (Cff + C_G), and the loop crosses at about
g_m Cff / (2 pi (Cff + C_G) (C_in + Cff C_G / (Cff + C_G))), 1.1 to 7.6 MHz over the corners, inputs
and photodiodes below.

The input current no longer charges IGATE, but Cff still carries Cff times the rate of change of the
follower's Vgs. Through the body effect that Vgs moves with IGATE, by about 0.2 V per volt at tt and
more at fast, where IGATE sits at 0.07 to 0.2 V. This sets the second harmonic at fast.

## Results

From `signoff sim signoff/yelmon.toml BENCH --corner CORNER --samples 0 -j 1` on the schematic.
Phase margins are the worst of 20, 100 and 200 uA, with a 2 pF and a 20 pF photodiode.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| mirror.ratio_change_pct | 0.2 % | 0.020 | 0.020 | 0.037 |
| mirror.ratio_20, ratio_100, ratio_200 | | 8.024, 8.021, 8.021 | 8.026, 8.023, 8.022 | 8.030, 8.024, 8.022 |
| mirror.pedestal_ua | | 3.106 | 3.110 | 3.085 |
| mirror.pin_v (200 uA) | 0.9 V at slow | 0.607 | 0.721 | 0.478 |
| mirror_sine.hd2_dbc | -80 dBc | -80.6 | -82.8 | -72.2 |
| gate_loop.pm_deg, 2 pF and 20 pF | 60 deg | 66.1, 68.8 | 66.2, 70.8 | 68.2, 71.7 |
| mirror_eq_loop.pm_deg | 60 deg | 80.6 | 82.6 | 78.8 |
| transfer.mirror20_ua, mirror180_ua | | 2.492, 22.44 | 2.492, 22.44 | 2.491, 22.44 |

At 0 uA of input a 20 pF photodiode gives 67, 70 and 83 degrees for the gate-line loop at tt, slow and
fast, and the equalizer loop keeps 79 to 82 degrees. The pedestal tracks the DAC units, so its 1.3% at
fast is the DAC's own shortfall from VBP's gate tunnelling and cancels in the density.

A `.noise` run of the mirror bench's circuit at 100 uA, with the DAC on the dump node and SUM at
0.35 VDD, gives an input-referred white density of 16.4 pA/sqrt(Hz) at tt and 16.5 pA/sqrt(Hz) at
fast (at 100 kHz). It includes the two pedestal units, which now feed the input.
