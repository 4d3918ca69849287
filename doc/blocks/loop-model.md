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
| DAC | i_dac = (Q_dac - Q_late) / T_high + n_dac, in the high phase after a 1 only, n_dac referred to SUM |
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

ngspice has no periodic noise analysis, so the noise is an estimate from .noise at 100 uA. The input
path's noise (n_in: the mirror, pedestal and integrators, with the DAC on the dump node) is fitted as
S(f) = S_w + K/f at the photodiode from 150 Hz to 39 kHz and enters ahead of the mirror, which
carries it to SUM.

The DAC's own noise (n_dac) is the excess of the DAC-on spectrum over the dump-state one, referred to
a current into SUM and swept from 150 Hz to 100 MHz. It must be referred to SUM and not to the
photodiode, because above the mirror's pole the photodiode's path falls off and the photodiode-referred
density grows with it (24 pA/rtHz over 8 at 84 MHz against 6.6 pA/rtHz at SUM, at tt). The fit has
four parts:

| Part | Spectrum | Parameters | Source |
|---|---|---|---|
| Floor | S_w | dac_sum_white | the density's floor between 1 and 3 MHz |
| Flicker | K/f | dac_sum_flicker | the units' flicker noise |
| One pole | S_p / (1 + (f/f_p)^2) | dac_sum_pole, dac_sum_pole_hz | the reference unit's noise on VBP, copied by the five DAC units and limited by about 65 pF of gate behind the reference's 1/gm |
| Rise | S_r f^2 / (f^2 + f_r^2) | dac_sum_rise, dac_sum_rise_hz | the density's rise above 3 MHz, from 3.0 pA/rtHz to 6.6 pA/rtHz at 100 MHz |

The rise has a part of its own because the pulse folds the density near 20, 40 and 60 MHz into the
band, and there it is three to five times the floor in power. Its origin in the circuit was not traced.

Every part has its own generator, stepped at every step whether the DAC is on SUM or not, and the
pulse gates their sum, as the circuit does. The mean current over each step is drawn from its exact
distribution, so the charge that a gated step delivers is right however close a part lies to the
step's rate:

- The floor is a Gaussian draw each step of length dt, with variance S_w/(2 dt).
- The rise s/(s + w_r) of white noise equals the derivative of a one-pole process over w_r, so its
  mean over a step is that process's change over w_r dt. The process is stepped exactly.
- The one-pole part's mean is the white drive's mean less the same change of its own process, with
  the two drawn jointly.
- Flicker noise is the sum of 12 one-pole sources from 10 Hz up, half a decade apart, each with
  variance K ln(sqrt 10), which gives K/f within the poles' span. It is drawn once per clock phase,
  because its highest pole (3.2 MHz) lies far below the step's rate and its density near the clock
  is under 0.1% of the floor.

The input path's noise keeps its white and flicker generators and is not gated. Every draw comes from
a fixed seed (+loop_seed).

The figure shows the DAC noise generator ungated against the block run and its fit at tt. The
generator ran 5.77 million steps of 2.27 ns (the model's step in a 25 ns phase) with the parameters
of the model bench at tt, seed 7, through `python3 model/dac_noise.py RUN_FOLDER doc/dac_noise_tt.png`.
The dashed line is the fit as means over the step see it (a sinc squared with its images), and the
generator follows it within 2% in density at 0.3, 3, 21, 42 and 94 MHz (at tt, 4.09, 3.08, 5.40,
6.18 and 6.53 pA/rtHz against 4.02, 3.09, 5.39, 6.18 and 6.44). Below 10 kHz the record holds
few averages, and the estimate scatters by about 20%.

![DAC noise generator at tt](../dac_noise_tt.png)

Gated by the pulses of each corner's 19 kHz record (on-time 0.249 to 0.251), the DAC noise at SUM
has the in-band densities below. The old model drew the in-band level as white noise up to its step
and gated it with the on-time. The estimate by hand passes the in-band density with the on-time
squared and the density at 20 MHz with the rest of the on-time's power. The figures come from
`python3 model/dac_noise.py RUN_FOLDER` on the model bench's run folders of commit 2e0c4c1.

| DAC noise at SUM in band, gated, pA^2/Hz | tt | slow | fast |
|---|---|---|---|
| Model, every part stepped and gated | 7.9 | 8.2 | 11.9 |
| In-band level drawn white and gated, as the old model did | 12.6 | 12.7 | 13.4 |
| Estimate by hand | 9.6 | 7.9 | 12.7 |
| Fitted density at 20 MHz, ungated | 28.1 | 21.5 | 42.8 |

At tt and slow the model lies 35 to 37% below the old model's share, as the estimate by hand
expected. At fast the gain is 11%, because the rise is larger there and starts lower (12 MHz against
18 MHz at tt). The model and the estimate by hand differ by up to 18%, because half of the pulse's
varying power follows the bit pattern and lies near odd multiples of 10 MHz, not at 20 MHz.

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
clocks and analyses 2^17. It runs the tone near 19 kHz with the noise seeds 7, 8 and 9 and prints
each (`sndr_seed7_db` and on) and their worst (`sndr_worst_db`), with `sndr_db` as seed 7's. The tone
near 2 kHz and the run without noise use seed 7. The five runs go to Icarus three at a time, or fewer
when the process may use fewer cores. One run of 2^17 clocks with noise took 86 s at tt, and 19 s
without noise, with two runs at a time. The whole bench took 5 min 6 s at tt that way, about 2 min
of it the block runs, and 5 min 43 s with three runs at a time on a busier machine, where each noisy
run took 132 to 147 s. The figures were the same.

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

These figures come from the circuit with the earlier OTA1 (63 uA output source, 2.34 kOhm zero
resistor). With OTA1 as it is now, and the front-end block run reading OTA1's crossing in the gap
state, the `.ci/run` on a clean clone of commit 356c96b gave:

| Corner | Input | Ones | Transitions | Gap, % of the circuit's |
|---|---|---|---|---|
| tt | 10% | 91 / 91 | 182 / 174 | 4.6 |
| tt | 50% | 255 / 255 | 270 / 240 | 12.5 |
| tt | 90% | 419 / 419 | 167 / 174 | 4.0 |
| slow | 10% | 91 / 91 | 182 / 182 | 0 |
| slow | 50% | 256 / 256 | 320 / 270 | 18.5 |
| slow | 90% | 421 / 421 | 178 / 178 | 0 |
| fast | 10% | 91 / 92 | 150 / 143 | 4.9 |
| fast | 50% | 256 / 258 | 221 / 207 | 6.8 |
| fast | 90% | 421 / 423 | 159 / 149 | 6.7 |

With the degenerated current-source units and the VBNC diode at 1.15/4, the `.ci/run` on a clean
clone of commit 1a86692 gave transition gaps of 2.25, 1.99 and 1.16% at tt (10, 50 and 90%), 0, 1.39
and 0% at slow, and 3.92, 8.89 and 7.09% at fast, every one within the 10% row, and the ones counts
of model and circuit within one count at every point.

The new OTA1 lowered the circuit's count at 50% (251 to 240 at tt, 299 to 270 at slow), and the
model_transitions row misses there at tt and slow. The note on the model's OTA1 crossing among the
design failures gives the attempts.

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
