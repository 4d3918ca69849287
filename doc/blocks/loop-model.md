# Loop model

model/yelmon_loop.sv is a real-number model of the converter's loop, for the records that are too
long for transistors: the spectrum, the SNDR and the test counter's window of 4160 clocks. It has the
converter's pins (CLK, RST, TEST, TSEL, the input current as a real, and the bit) and runs in Icarus.
Every parameter comes from block runs at the corner (model/characterise.py, described in the note on
the loop model's parameters), and the model holds the design values when it is given none.

## Equations

The model integrates between clock and reset edges in steps of at most 2.5 ns. The OTA lags are
stepped exactly for an input that ramps linearly over each step, so their time constants hold at
that step.

| Part | Equation |
|---|---|
| Input | i = Iin (TEST low) or the test current of TSEL, plus the input noise n_in |
| Mirror | i_m follows g_s (i + n_in) + k_2 i^2 with the gate line's pole f_m |
| Current sunk from SUM | i_sink = i_m + I_off, where I_off holds the pedestal |
| DAC | i_dac = (Q_dac - Q_late) / T_high + g_s n_dac, in the high phase after a 1 only |
| Late charge | i_late = Q_late / 2 ns for 2 ns after each falling edge that ends a pulse |
| SUM error | v_e = -(OUT1 - VCM2) / A1 |
| First integrator | C1 dOUT1/dt = -(i_dac + i_late - i_sink - G_sum v_e) |
| OTA1 settling | OUT1 as OTA2 sees it lags OUT1 with 1/(2 pi f_u1) |
| S2 | x = OUT1 - VCM2, y = OUT2 - VCM2, s = S2 - VCM2: s = k_s x - (1 - k_s) y/A2, with k_s = 1/(1 + g_m2 R2) |
| Second integrator | y = -((Rz2/R2 - (1 + Rz2/R2) k_s) x + V_C2) / (1 + (1 + Rz2/R2)(1 - k_s)/A2), C2 dV_C2/dt = (x - s)/R2 |
| OTA2 settling | OUT2 lags y + VCM2 with 1/(2 pi f_u2) |
| Comparator | at each falling edge, the bit is 1 when VCM2 - OUT2 > V_os |
| Reset | OUT1 = VCM1 + a_r + b_r i + c_r i^2 (the reset switch's drop), V_C2 = 0 and the bit at 0; the first decision is at the first falling edge after the release |

The second integrator's finite gain matters. OTA2's gain of about 20 puts the integrator's pole near
40 kHz. OTA2 is a transconductor, so S2 must move by R2's current over g_m2 for OTA2 to carry that
current, and S2 follows OUT1 by k_s, about 4% at tt. Both together deliver about 0.83 of the zero's
step at tt, where the gain alone would deliver 0.93.

Q_late is the part of each pulse that reaches C1 after the decision: the steering switch's tail
after DACON falls, and the charge that SUM's capacitance holds while OTA1 sinks the pulse. The
model moves it past the falling edge, so the decision does not see it.

## Noise

ngspice has no periodic noise analysis, so the noise is an estimate from .noise. The block runs fit
S(f) = S_w + K/f to the input-referred density from 150 Hz to 39 kHz at 100 uA twice: with the DAC
on the dump node (the mirror, pedestal and integrators, n_in) and with the DAC held on SUM, whose
excess is the DAC's own noise (n_dac). The model gates n_dac with the DAC pulse, so its share follows
the pulse's on-time, a quarter at mid-scale.

White noise is a Gaussian draw each step of length dt, with variance S_w/(2 dt). Flicker noise is the
sum of 12 one-pole sources from 10 Hz up, half a decade apart, each with variance K ln(sqrt 10), which
gives K/f within the poles' span. Every draw comes from a fixed seed (+loop_seed).

## Use

| Plusarg | Meaning |
|---|---|
| +loop_params=FILE | parameter file, one name and value a line; an unknown name or unreadable line stops the run |
| +loop_noise=1 | noise sources on |
| +loop_seed=N | seed of the noise sources (default 1) |

model/loop_tb.sv runs the model from reset with a DC or sine input and writes one bit a line;
model/simulate.py compiles and runs it, and model/spectrum.py gives the SNDR at OSR 256 from a
Hann-windowed FFT, with the tone summed over its main lobe and everything else from the first bin to
fs/512 counted as noise and distortion. The model bench (benches/model.py) discards 1024 settling
clocks and analyses 2^17.

## Agreement with the transistors

The agreement bench runs the block runs, the model and the whole circuit (the core from its extracted
layout) over the same 512 clocks from the same reset state. Ones counted in the `.ci/run` on commit
03eeafd, model against circuit, with the ideal count:

| Input | Ideal | tt | slow | fast |
|---|---|---|---|---|
| 10% (20 uA) | 92.16 | 91 / 91 | 91 / 91 | 91 / 92 |
| 50% (100 uA) | 256.00 | 255 / 255 | 256 / 256 | 256 / 257 |
| 90% (180 uA) | 419.84 | 419 / 419 | 421 / 421 | 421 / 422 |

One count is 0.24% of full scale against the 0.5% row. The reset state matters at slow: there OUT1
starts 321 mV above VCM1 at 180 uA, which is worth about 2.4 pulses. The means agree, but the
patterns do not: at 50% the circuit changes state 251 times in 512 clocks at tt (299 at slow, 230 at
fast) and the model 342 times (392, 307), so the circuit's switching energy lies lower. The cause is
not found; the SNDR without noise is 0.8 dB lower with a slower OTA2 that reproduces the circuit's
pattern.
