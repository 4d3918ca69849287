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
layout) over the same 512 clocks from the same reset state. It judges the ones counted (the
model_agreement row, at most 0.5% FS apart) and the changes of state (the model_transitions row, the
model's count within 10% of the circuit's). It leaves the circuit's bits in `circuit/circuit.bits`
of its run folder and the model's in `agreement.bits`, so you can run the model by hand against
them. Figures from `signoff sim signoff/yelmon.toml agreement --corner CORNER --samples 0 -j 1
--at level=LEVEL`, model against circuit:

| Corner | Input | Ones | Ideal | Transitions | Gap, % of the circuit's |
|---|---|---|---|---|---|
| tt | 10% | 91 / 91 | 92.16 | 180 / 182 | 1.1 |
| tt | 50% | 255 / 255 | 256.00 | 263 / 251 | 4.8 |
| tt | 90% | 419 / 419 | 419.84 | 179 / 185 | 3.2 |
| slow | 10% | 91 / 91 | 92.16 | 182 / 182 | 0 |
| slow | 50% | 256 / 256 | 256.00 | 326 / 299 | 9.0 |
| slow | 90% | 421 / 421 | 419.84 | 178 / 178 | 0 |
| fast | 10% | 91 / 92 | 92.16 | 142 / 154 | 7.8 |
| fast | 50% | 256 / 257 | 256.00 | 216 / 230 | 6.1 |
| fast | 90% | 420 / 422 | 419.84 | 146 / 139 | 5.0 |

One count is 0.24% of full scale against the 0.5% row. At fast and 90% the model's count lies two
below the circuit's (0.49% FS), because the model's last bits end on two zeros. Over the 512 clocks
the running difference of the two counts stays between -2 and +1. The reset state matters at slow:
there OUT1 starts 321 mV above VCM1 at 180 uA, which is worth about 2.4 pulses.

Near mid-scale the transition count is chaotic. Over 21 inputs from 40 to 60% of full scale at tt
(runs of the model by hand with the tt parameters of the bench's block runs) the model changes state
256 times on average, with a standard deviation of 12 and single counts from 228 to 280. The same
inputs with a step of 0.25 ns in place of 2.5 ns give 260 on average, so the step does not bias the
count. Over seven inputs from 47 to 53%, the mean is 302 at slow (273 to 326) and 219 at fast (213
to 223). A single count at 50% can therefore lie 10 to 25 away from the mean for the same
parameters. At slow the bench's count of 326 lies 24 above that mean and 9.0% above the circuit's
299, so the row holds there with little margin.

The model's response to one pulse matches the circuit's within about 3 mV at the strobe. A fit of
the change of OUT1 from one strobe to the next against the four latest bits, over the circuit's own
bit sequence at 50% and tt, gives -85.7 mV in the clock of the pulse and -18.1 mV in the next for
the circuit, and -86.3 and -17.5 mV for the model driven with the same bits (a scratch copy of the
model that takes its decisions from a file, which is not part of the project). At slow the circuit
keeps about 3 mV more for the next clock than the model (-77.3 and -17.4 against -80.4 and -14.2
mV), because SUM stands about 13.5 mV above VCM1 during the pulse where OTA1's small-signal lag
gives 9 mV. At fast the model keeps about 1.5 mV more than the circuit.
