# DAC gate-line driver

The reference unit is a twin of a DAC unit: two 60/10 PMOS in series on the gate line VBP under an
85/2 cascode on VBPC. Its drain is the IREF pin, from which the reference source draws 12.5 uA. VBP
carries the gates of the reference, DAC and pedestal units and of the bias copies in the bias and
support cells, and in test mode those of the test units as well. Their gate tunnelling current flows
into VBP. A source follower in yelmon_support drives VBP from IREF and takes that current, so the
reference unit's drain current equals the pin's current and every DAC unit copies it.

| Device | Size | Function |
|---|---|---|
| xbf | NMOS 80/10, 8 fingers | follower, gate on IREF, drain on VDD, source on bf_s |
| xbr | rhigh 0.5/510 um, 1.5 MOhm at tt | follower sink from bf_s to VSS |
| xbd | rhigh 0.5/400 um, 1.2 MOhm at tt | series resistor from bf_s to VBP |
| xbcff | cap_cmim 141.4 um square, 30 pF | feedforward capacitor from IREF to VBP |
| xbk | PMOS 2/1 | start-up pull-down from VBP to VSS, gate on IREF |

The follower runs in weak inversion, so IREF sits only one small Vgs above bf_s. The gate line's
leakage flows from VBP through xbd and xbr, so VBP sits above bf_s by that leakage times xbd, and
IREF can end up below VBP at fast. The sink is a resistor because every bias on the chip is a copy
of VBP, and a mirrored sink would give the chip a state with every current off.

You must connect IREF to the support cell: its port list is now VDD VSS IREF VBP VBNC and so on. The
core cell no longer joins IREF to VBP.

## Operating points

From a `.op` of the transfer circuit (normal mode, reset held, DAC on the dump node).

| Figure | tt | slow | fast |
|---|---|---|---|
| VBP (V) | 0.539 | 0.378 | 0.720 |
| IREF (V) | 0.628 | 0.551 | 0.669 |
| bf_s (V) | 0.491 | 0.353 | 0.606 |
| Follower current (uA) | 0.26 | 0.13 | 0.45 |
| Follower transconductance (uS) | 8.3 | 5.5 | 11.1 |
| Reference cascode Vds / Vdsat (V) | 0.243 / 0.131 | 0.253 / 0.107 | 0.269 / 0.158 |
| Reference unit drain current against IREF | +0.0003% | +0.0001% | -0.012% |
| DAC unit against IREF | +0.006% | -0.002% | -0.006% |
| Same, before the driver | -0.29% | -0.12% | -1.11% |

The -0.012% at fast is the drain junction leakage of the reference cascode, which the DAC units'
drains share. The driver adds 0.26 uA to the supply at tt, and the DAC and bias copies on VBP add
about 1.1 uA, because they now carry their full current.

## Loop

IREF integrates the loop error on about 1.3 pF of pin and drain capacitance plus the follower's gate,
and VBP is a second pole with about 100 pF of gate (300 pF in test mode). The loop gain is

    T(s) = g_ref H(s) / (s (C_in + Cff (1 - H(s))))      H(s) = (g_d + s Cff) / (g_d + s (Cff + C_G))

with g_ref the reference unit's transconductance (about 100 uS), C_G the gate line and
g_d = 1 / (1/g_f + R_series) the drive's conductance, below 1 uS at tt. The zero of H sits near
4 kHz, and above it VBP follows IREF through the divider Cff / (Cff + C_G). The loop crosses near
g_ref Cff / (2 pi (Cff + C_G) (C_in + Cff C_G / (Cff + C_G))), about 110 to 140 kHz in normal mode
and 40 to 55 kHz in test mode.

The bench vbp_loop measures the loop by Tian's method, with the probe on VBP between the support
cell (driver and its own bias copies) and the rest of the line. It prints the worst margin of normal
mode at 100 uA and test mode high, and no figure if the reference unit's drain current is more than
0.05% from the pin's.

| Figure | tt | slow | fast |
|---|---|---|---|
| Crossover, normal / test mode (kHz) | 124 / 47 | 143 / 55 | 107 / 41 |
| Phase margin, normal / test mode (deg) | 86.2 / 86.4 | 86.4 / 87.2 | 85.4 / 83.3 |
| Loop gain at 10 Hz (dB) | 73.6 | 72.6 | 71.1 |

## Start-up

At power-up the pin's current drags IREF below ground before the reference unit conducts, and the
follower is off. xbk then pulls VBP down, the reference unit charges IREF at its full current, and the
loop takes over once IREF is within a threshold of VBP. With VDD and the pin's current ramped over
1 us, the reference unit's drain current is within 0.05% of IREF after 224 us at slow and 127 us at
fast, with a tail near 100 us from the loop's low zero.

## Results

From `signoff sim signoff/yelmon.toml BENCH --corner CORNER --samples 0 -j 1` on the schematic.
The transfer figures at fast before the driver come from the densities of the same bench, because its
OUT1 range check (0.806 V against 0.8 V) withheld them.

| Figure | Limit | tt | slow | fast | fast, before |
|---|---|---|---|---|---|
| vbp_loop.pm_deg | 60 deg | 86.2 | 86.4 | 83.3 | |
| transfer.gain_error_pct | 1.5 %FS | -0.01 | -0.26 | +1.94 | +3.12 |
| transfer.test_current_hi_pct | 0.2 %FS | -0.007 | -0.101 | -0.009 | -1.00 |
| transfer.test_current_lo_pct | 0.1 %FS | -0.003 | -0.004 | +0.029 | -0.068 |
| transfer.offset_pct | 0.5 %FS | -0.010 | -0.050 | +0.272 | |
| mirror.ratio_change_pct | 0.2 % | 0.020 | 0.020 | | |
| mirror.pin_v | 0.9 V at slow | 0.616 | 0.721 | | |
| mirror.pedestal_ua | | 3.115 | 3.114 | | |
| noise.inband_na | | 8.14 | 7.93 | | |
| supply.idd_ua | 400 uA | 399.1 | | | |

The gain error left at fast belongs to the DAC steering pair. Before the driver the noise bench gave
8.05 nA at tt and 7.89 nA at slow, so the in-band noise is 1.2% and 0.6% higher. Before the driver
the supply bench gave 397.8 uA at tt.
