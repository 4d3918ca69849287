# Loop filter and second integrator

The loop filter holds C1 (15 pF) between SUM and OUT1, R2 (100 kOhm) from OUT1 to S2, Rz2 (60 kOhm)
in series with C2 (2 pF) from S2 to OUT2, 1 pF from SUM to VSS, and the reset switches across C1 and
C2. OTA1 and OTA2 close the two integrators. Every resistor is rppd and every capacitor cap_cmim.

| Element | Value | Set by |
|---|---|---|
| C1 | 15 pF | a DAC pulse moves OUT1 by 62.5 uA * 25 ns / C1 = 104 mV |
| R2 * C2 | 200 ns | OUT2 within about +-0.15 V of VCM2 |
| Rz2 * C2 | 120 ns | the loop zero, r = Rz2 * C2 / T = 2.4 at tt |
| SUM to VSS | 1 pF | SUM within 0.35 to 0.50 V at slow |

## Loop zero

The ideal loop is stable and makes short runs for r well above 0.75 plus the excess delay in clock
periods. OTA2 is a five-transistor OTA, and its load at the loop's frequencies is Rz2 returned to
the virtual ground S2, so it delivers only a fraction k of the zero's step:

    A = gm / (gds1 + gds4 + 1/Rz2)
    k = 1 / (1 + (1 + Rz2/R2) / A)
    r_eff = k * Rz2 * C2 / T

Here gm and gds1 belong to the output-side input device, and gds4 to the output-side load. The loop
behaves as the ideal loop with r_eff. Rz2 is therefore 1.5 times the 40 kOhm that an ideal OTA2
would need, which keeps r_eff near 1.6 at fast, where both the rppd and MIM corners and k are lowest.
You can rerun the ideal loop with a given fraction with `python3 model/loop_lag.py --fraction K`.

| Corner | r | A from the operating point | k predicted | k at 8 MHz | r_eff | Longest run, model (no lag / 3 ns lags) | Longest run, loop bench |
|---|---|---|---|---|---|---|---|
| tt | 2.40 | 9.2 | 0.85 | 0.825 | 1.98 | 2 / 3 | 3 |
| slow | 2.88 | 10.4 | 0.87 | 0.852 | 2.45 | 2 / 3 | 4 |
| fast | 1.98 | 7.8 | 0.83 | 0.787 | 1.56 | 2 / 4 | 4 |

The operating-point figures come from the ota2_loop bench's circuit. The measured k is the ratio of
OUT2 to that of an ideal amplifier with the same R2, Rz2 and C2 at 8 MHz, in a scratch AC run with
OUT1 driven. The predicted k is a little high, because OTA2's own pole already takes 6 degrees at
8 MHz. The r values scale the plan's 1.32 to 1.92 range by 1.5.

## Summing node

For about 2 ns after each edge of a DAC pulse, OTA1's output looks like 1/gm of its sink, about
1 kOhm, so the edge moves SUM and OUT1 together. The 1 pF at SUM slows that move and halves it.
It loads OTA1's output through C1, so OTA1's Miller capacitor is 1.8 pF. VCM1 is 0.3625 of VDD, a
quarter unit of the bias string above 0.35, so that the lowest SUM clears 0.35 V at slow.

## Loop bench figures

Half scale (100 uA), 512 clocks after reset, from `signoff sim` of the loop bench at each corner.

| Figure | tt | slow | fast |
|---|---|---|---|
| Ones of 512 | 256 | 256 | 263 |
| Mean error, % FS | 0.00 | 0.00 | +1.71 |
| Longest run of equal bits | 3 | 4 | 4 |
| OUT1, V | 0.397 to 0.687 | 0.343 to 0.617 | 0.420 to 0.785 |
| OUT2, V | 0.465 to 0.608 | 0.403 to 0.543 | 0.499 to 0.678 |
| SUM, V | 0.401 to 0.475 | 0.365 to 0.428 | 0.431 to 0.524 |
| Supply current, uA | 372.8 | 345.7 | 394.3 |

Before these changes the same deck gave runs of 6 and OUT1 from 0.346 to 0.850 V at fast (512
clocks), runs of 5 and OUT1 from 0.330 to 0.733 V at tt (256 clocks), and the lowest SUM 0.326 V at
slow (100 clocks). The fast mean error includes the static
transfer error of the mirror and pedestal, about +1.65% FS at half scale.

Near the ends of the range the loop makes longer runs, as the ideal loop does. Hand runs of 256
clocks at fast gave these figures, against the circuit before the changes:

| Figure at fast | 10% FS, now | 10% FS, before | 90% FS, now | 90% FS, before |
|---|---|---|---|---|
| Ones of 256 | 48 | 48 | 215 | 213 |
| Longest run of equal bits | 10 | 18 | 13 | 17 |
| OUT1, V | 0.435 to 0.749 | 0.329 to 0.845 | 0.421 to 0.799 | 0.362 to 0.853 |
| OUT2, V | 0.533 to 0.709 | 0.518 to 0.865 | 0.440 to 0.652 | 0.406 to 0.667 |

In test mode at tt (180 uA, density 0.82) the loop bench gave runs of up to 10.

## Rows that the loop filter and bias can move

| Change | Rows |
|---|---|
| VCM1 at 0.3625 VDD | every bench that holds SUM at VCM1: transfer (gain, offset, test currents), mirror_sine, rzdrv; the OTA benches' operating point |
| 1 pF at SUM, Miller capacitor 1.8 pF | ota1_phase_margin, sum_low, sum_high, function, test_mode |
| Rz2 of 60 kOhm, OTA2's 0.27 pF | ota2_phase_margin, function, test_mode; the loop model must use the same Rz2 |

The transfer bench with VCM1 at 0.3625 VDD gave test_current_low of -0.050, -0.014 and -0.386% FS
and test_current_high of +0.153, +0.000 and +0.179% FS at tt, slow and fast, within 0.006% FS of
its figures with VCM1 at 0.35 VDD. Its mismatch samples were not run.

## Phase margins

| Bench | tt | slow | fast |
|---|---|---|---|
| ota1_loop, worst of the gap and pulse states at 0, 100 and 200 uA, degrees | 83.1 | 71.0 | 70.9 |
| ota2_loop, worst of OUT1 at VCM2 and 0.25 V either side, degrees | 66.8 | 64.9 | 69.9 |

Each figure is one nominal run of `signoff sim signoff/yelmon.toml BENCH --corner CORNER --samples 0`.
OUT1 reached 0.43 to 0.77 V at fast (VCM2 at 0.59 V) in the half-scale loop run, and 0.42 to 0.80 V
in the hand runs at 10 and 90% FS above, so 0.25 V either side of VCM2 covers the loop's range. The block note "First integrator OTA" lists OTA1's states.
