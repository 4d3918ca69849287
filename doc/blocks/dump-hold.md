# Dump hold amplifier

The DAC's dump switch drains into HOLD, a node of yelmon_support that a two-stage amplifier holds at
SUM's voltage, so that the steering node sits at the same voltage in the dump state as during a
pulse. The first stage is a PMOS pair with an NMOS mirror load, and the second stage is an NMOS sink
from HOLD to DUMP. A 2.5 uA PMOS copy of VBP feeds HOLD while the pulse is on, when the dump switch
brings it nothing. The Miller capacitor runs from the sink's gate to HOLD through a series resistor.

| Device | Size (W/L, um) | Current | Purpose |
|---|---|---|---|
| Tail | 2.5/4 | 2.5 uA | copy of VBP |
| Pair | 4/1, own well | 1.3 uA each | senses HOLD_SENSE against SUM |
| Load mirror | 2/2 | 1.3 uA each | long to halve the offset |
| Sink | 50/0.5, 10 fingers | 65 uA dump, 2.5 uA pulse | takes the DAC current into DUMP |
| Standing current | 2.5/4 | 2.5 uA | holds the node during the pulse |
| Miller capacitor | cap_cmim 8.16 x 8.16 | 0.1 pF | dominant pole |
| Series resistor | rppd 0.5/76.92 | 40 kOhm | moves the zero into the left half plane |

## Ports

The pair senses the held node through its own port, so that a testbench can open the loop without
any element inside the cell. Every netlist except the loop bench joins the two ports with one net.

| Port | Direction | Connection |
|---|---|---|
| HOLD | inout | held node: dump switch drain, sink drain, standing current, Miller branch |
| HOLD_SENSE | in | gate of the pair's feedback device; joined to HOLD on the top level |
| DUMP | inout | sink source; VSS on the top level |

## Loop gain

The loop is a unity-gain follower, so its loop gain is the amplifier's open-loop gain. With gm1 and
ro1 for the first stage (the pair's output device against the mirror's output device), gm6 and ro6 for
the sink (ro6 including the standing-current device), C1 on the sink's gate and C2 on HOLD:

    A0  = gm1 ro1 * gm6 ro6
    p1  = 1 / (2 pi ro1 (C1 + Cc (1 + gm6 ro6)))
    fu  = gm1 / (2 pi Cc)
    p2  = gm6 Cc / (2 pi (C1 C2 + Cc (C1 + C2)))
    z   = 1 / (2 pi Cc (Rz - 1/gm6))
    p3  = 1 / (2 pi Rz C1)
    PM  = 90 - atan(fu/p2) - atan(fu/p3) + atan(fu/z) - atan(fu/pm) + atan(fu/2pm)

where pm is the load mirror's pole, gm of the diode over the two load gates. The loop has two
states. In the dump state the sink carries 65 uA (gm6 near 1.3 mS at tt) and p2 lies far above fu.
While the pulse is on, the dump switch is open and the sink carries only the standing 2.5 uA (gm6
near 83 uS), so p2 falls to about four times fu. Without Rz the right-half-plane zero gm6/(2 pi Cc)
then sat near twice fu and the margin was 55 degrees at tt. Rz must exceed 1/gm6 in the pulse state
(12 kOhm at tt) for a left-half-plane zero. p3 falls as Rz grows, to about 43 MHz in the dump state
at 40 kOhm, and the held node recovers a little more slowly after each pulse (charge error +0.104%
at fast against +0.063% at 30 kOhm). 30 kOhm gave 65.8 degrees at tt, and 40 kOhm is used because
the loop bench's operating point converges with it in every case (failure note "Loop bench operating point with the series
resistor").

The operating-point figures below come from an `op` of the dump_hold_loop circuit at each corner and
state, with C1 and C2 summed from the devices' gate, junction and gate-drain capacitances there. The bench figures come from `signoff sim signoff/yelmon.toml dump_hold_loop --corner CORNER
--samples 0`.

| Corner | State | gm1, uS | gm6, uS | C1, fF | C2, fF | A0 predicted / bench, dB | fu predicted / bench, MHz | p2, MHz | z, MHz | PM predicted / bench, deg |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | dump | 22.9 | 1287 | 93 | 138 | 55.6 / 55.4 | 32.2 / 32.9 | 568 | 41 | 77.4 / 98.3 |
| tt | pulse | 22.4 | 83 | 38 | 51 | 55.6 / 55.4 | 33.9 / 27.8 | 122 | 57 | 76.4 / 70.5 |
| slow | dump | 26.0 | 1567 | 100 | 126 | 57.1 / 57.0 | 36.0 / 43.6 | 706 | 41 | 76.3 / 104.2 |
| slow | pulse | 25.6 | 106 | 37 | 54 | 58.0 / 57.8 | 42.0 / 35.3 | 153 | 52 | 80.8 / 78.3 |
| fast | dump | 19.6 | 1042 | 92 | 229 | 53.0 / 52.8 | 27.1 / 26.6 | 311 | 41 | 75.2 / 83.6 |
| fast | pulse | 14.2 | 65 | 41 | 50 | 26.2 / 24.8 | 20.6 / 11.4 | 94 | 65 | 77.2 / 80.8 |

The predicted fu is the crossing of the equation's magnitude, so it includes the zero. The gain
agrees within 1.4 dB. The crossing agrees within 22% except at fast in the pulse state, where it
comes out almost twice the bench's: there the sink's gate sits at 40 mV, so the mirror's output
device runs in triode and the first stage has little gain left. The phase margin is predicted to
within 6 degrees in the pulse state, but 8 to 28 degrees low in the dump state. The equation leaves out the devices' overlap and transcapacitances, and in the dump state
the bench shows more lead from the zero than p3 takes away. Use the equation to choose sizes, and
the bench to judge them. The pulse state at tt is the worst case of the three corners, and the
dump_hold_phase_margin row takes the worse of the two states.

## Loop bench

The dump_hold_loop bench runs the support cell with the core, the bias cell, OTA1 with C1, the
second integrator and the latch, as the ota1_loop bench does. DC servos through 1 GH chokes hold OUT1
and OUT2 at VCM2, and DACON and DACONB come through 50 Ohm. A Tian probe sits between HOLD and
HOLD_SENSE. The bench runs the dump state (DACON low) and the pulse state (DACON high) with the
photodiode at 0, 100 and 200 uA. A bench current source returns the mirror current into SUM, less the
DAC's 62.5 uA in the pulse state, so that the servo carries under 1 uA. It reports the worst of the six
margins as pm_deg, and no margin unless SUM is within 5 mV of VCM1 and, in the dump states, HOLD is
within 50 mV of SUM. The amplifier's currents do not depend on the input, so the three inputs give the
same margin within 0.01 degrees. Ten mismatch samples at tt (kit mismatch models, seeds 1 to 10, hand
runs of the bench's deck at 100 uA) gave 69.9 to 71.6 degrees in the pulse state.

The figures below come from `signoff sim signoff/yelmon.toml dump_hold_loop --corner CORNER
--samples 0` at 100 uA.

| Figure | tt | slow | fast |
|---|---|---|---|
| Phase margin, dump state, deg | 98.5 | 104.2 | 84.3 |
| Phase margin, pulse state, deg | 70.5 | 78.3 | 80.7 |
| Unity-gain frequency, dump / pulse, MHz | 32.9 / 27.8 | 43.6 / 35.3 | 26.7 / 11.5 |
| HOLD minus SUM, dump state, mV | -0.13 | 0.63 | -1.21 |

## Offset and pulse charge

The 2/2 load halves the amplifier's offset. Over 30 mismatch samples at tt (kit mismatch models, seeds
1 to 30, HOLD minus SUM in the dump state) the 3 sigma spread is 9.6 mV, against 20.8 mV with the
earlier 2/0.5 load. The design review's case 6.4 gave -0.36 to +0.49% of charge per pulse at fast for
17 mV, so the new spread should move the charge by about a quarter of a percent either way at fast.
That scaling was not simulated.

The series resistor and the longer load move the charge per pulse by 0.05% at most, and the transfer
rows by 0.03% FS. Each figure below is one nominal run at each corner, before and after the change.

| Figure | tt before / after | slow before / after | fast before / after |
|---|---|---|---|
| dac_charge charge_error_pct | +0.191 / +0.224 | +0.241 / +0.249 | +0.059 / +0.104 |
| dac_charge steer_step_mv | -0.57 / -1.44 | -0.10 / -0.33 | -1.37 / -2.34 |
| transfer gain_error_pct | -0.103 / -0.130 | -0.375 / -0.387 | +0.962 / +0.933 |
| transfer offset_pct | -0.054 / -0.050 | -0.080 / -0.077 | +0.027 / +0.039 |

The loop bench (512 clocks at half scale, and test mode with TSEL low and high) runs at all three
corners with the 40 kOhm amplifier: mean error -0.24, 0.00 and +0.24% FS, longest run 3, 4 and 4
bits, and SUM from 0.401 to 0.475 V at tt, 0.365 to 0.427 V at slow and 0.432 to 0.523 V at fast.

## Power-up

The power_up bench ramps VDD and IREF from zero in 1 us, with the photodiode at 100 uA, RST held and
the clock stopped, and follows the mirror output at the core's SUM pin. HOLD follows SUM and VCM1
within 1 mV after 5.5 us at tt, 5.3 us at slow and 2.0 us at fast, well before the mirror settles.

| Figure | tt | slow | fast |
|---|---|---|---|
| Mirror output within 0.1% FS, us | 16.2 | 13.7 | 15.1 |
| VBP within 1 mV, us | 10.9 | 9.7 | 7.6 |
| IGATE within 1 mV, us | 15.7 | 13.2 | 14.7 |
| HOLD within 1 mV, us | 5.5 | 5.3 | 2.0 |

The mirror output took longer than the 15 us that the datasheet first allowed at tt and fast, so the
datasheet now holds RST for 20 us after power-up, and the own row power_up_settling judges that time
(16.3, 14.8 and 11.1 us at tt, slow and fast in the CI run with the extracted core that the README
names). VBP slews on the
12.5 uA reference alone, and the gate line, which the follower has lifted to about 1.1 V while the
photocurrent holds the input node above VDD, then falls through the follower's 7.5 uA sink, which is
itself a copy of VBP.
