# Loop model

model/yelmon_loop.sv is a real-number model of the converter's loop, for the records that are too
long for transistors: the spectrum, the SNDR and the test counter's window of 4160 clocks. It has the
converter's pins (CLK, RST, TEST, TSEL, the input current as a real, and the bit) and runs in Icarus.
Every parameter comes from block runs at the corner (model/characterise.py, described in the note on
the loop model's parameters), and the model holds the design values when it is given none.

## Equations

The model integrates between clock and reset edges in steps of at most 2.5 ns.

| Part | Equation |
|---|---|
| Input | i = Iin (TEST low) or the test current of TSEL, plus the input noise n_in |
| Mirror | i_m follows g_s (i + n_in) + k_2 i^2 with the gate line's pole f_m |
| Current sunk from SUM | i_sink = i_m + I_off, where I_off holds the pedestal |
| DAC | i_dac = Q_dac / T_high + n_dac, in the high phase after a 1 only, n_dac referred to SUM |
| SUM error | v_e = -(OUT1 - VCM2) / A1 |
| First integrator | C1 dOUT1/dt = -(i_dac - i_sink - G_sum v_e) |
| OTA1 settling | OUT1 as OTA2 sees it lags OUT1 with 1/(2 pi f_u1) |
| Second integrator | x = OUT1 - VCM2, y = OUT2 - VCM2: y = -(x Rz2/R2 + V_C2) / (1 + (1 + Rz2/R2)/A2), C2 dV_C2/dt = (x + y/A2)/R2 |
| OTA2 settling | OUT2 lags y + VCM2 with 1/(2 pi f_u2) |
| Comparator | at each falling edge, the bit is 1 when VCM2 - OUT2 > V_os |
| Reset | OUT1 = VCM1 + a_r + b_r i + c_r i^2 (the reset switch's drop), V_C2 = 0 and the bit at 0; the first decision is at the first falling edge after the release |

The second integrator's finite gain matters: OTA2's gain of about 20 puts the integrator's pole near
40 kHz and delivers about 0.93 of the zero's step, which the node equations above carry.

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
