#!/usr/bin/env python3
"""DAC noise generator of the loop model against the block fit.

python3 model/dac_noise.py MODEL_RUN_FOLDER [OUTPUT.png]
"""

import math
import os
import subprocess
import sys
import tempfile

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import characterise  # noqa: E402
import simulate  # noqa: E402
import spectrum  # noqa: E402

HALF_PERIOD = 25e-9
STEPS = 11
STEP = HALF_PERIOD / STEPS
HALVES = 2 ** 19
SEED = 7
SETTLING = 1024
BAND = simulate.SAMPLE_RATE / 512


def read_params(path):
    params = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and not fields[0].startswith("#"):
                params[fields[0]] = float(fields[1])
    return params


def run_generator(params_path, folder):
    """The generator's three columns: flicker, one-pole and rise, white."""
    image = os.path.join(folder, "dac_noise.vvp")
    sources = [os.path.join(ROOT, "model", "yelmon_loop.sv"), os.path.join(ROOT, "model", "dac_noise_tb.sv")]
    subprocess.run([simulate.tool("iverilog"), "-g2012", "-o", image, *sources], check=True)
    out = os.path.join(folder, "dac_noise.txt")
    print(f"running the generator for {HALVES * STEPS} steps", flush=True)
    subprocess.run([simulate.tool("vvp"), "-n", image, f"+halves={HALVES}", f"+out={out}",
                    f"+loop_params={os.path.abspath(params_path)}", f"+loop_seed={SEED}"],
                   check=True, stdout=subprocess.DEVNULL, cwd=folder)
    table = numpy.loadtxt(out)
    if table.shape != (HALVES * STEPS, 3):
        raise RuntimeError(f"generator wrote {table.shape}, expected {(HALVES * STEPS, 3)}")
    return table.T


def welch(values, step, length):
    """One-sided density of a sequence of step means, Hann windows overlapping by half."""
    window = numpy.hanning(length)
    starts = range(0, len(values) - length + 1, length // 2)
    power = numpy.mean([numpy.abs(numpy.fft.rfft(window * values[s:s + length])) ** 2 for s in starts], axis=0)
    return numpy.arange(len(power)) / (length * step), 2 * step * power / numpy.sum(window ** 2)


def generator_spectrum(total):
    """Density of the generator from the full record above 100 kHz and from block means below."""
    high_f, high_s = welch(total, STEP, 2 ** 16)
    block = 2 * STEPS * 20
    means = total[:len(total) // block * block].reshape(-1, block).mean(axis=1)
    low_f, low_s = welch(means, STEP * block, 2 ** 11)

    # skip the bins next to zero, where the window leaks the flicker part's low end
    low = (low_f >= 3 * low_f[1]) & (low_f < 5e4)
    high = high_f >= 5e4
    frequency = numpy.concatenate([low_f[low], high_f[high]])
    density = numpy.concatenate([low_s[low], high_s[high]])

    # average into bins of a twentieth of a decade
    edges = 10 ** numpy.arange(2.0, 8.35, 0.05)
    centres, means_out = [], []
    for lower, upper in zip(edges[:-1], edges[1:]):
        inside = (frequency >= lower) & (frequency < upper)
        if numpy.any(inside):
            centres.append(math.sqrt(lower * upper))
            means_out.append(numpy.mean(density[inside]))
    return numpy.array(centres), numpy.array(means_out)


def step_mean_density(fit, frequency):
    """The fitted density as the means over the model's steps see it: sinc squared and its images."""
    total = numpy.zeros_like(frequency)
    rate = 1 / STEP
    for image in range(-3, 4):
        f = numpy.abs(frequency + image * rate)
        f = numpy.where(f == 0, 1e-3, f)
        total += numpy.array(characterise.dac_noise_density(fit, f)) * numpy.sinc(f * STEP) ** 2
    return total


def in_band(values, gate):
    """Mean density of the gated sequence from the first bin to the band edge."""
    gated = values[:len(gate)] * gate
    points = 2 ** int(math.log2(len(gated)))
    frequency, density = welch(gated[:points], STEP, points // 16)
    inside = (frequency > 0) & (frequency <= BAND)
    return float(numpy.mean(density[inside]))


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    folder = os.path.abspath(argv[1])
    params = read_params(os.path.join(folder, "loop_params.txt"))
    fit = {part: params["dac_sum_" + part] for part in ("white", "flicker", "pole", "pole_hz", "rise", "rise_hz")}

    # read the block runs' DAC noise at SUM
    blocks = os.path.join(folder, "blocks", "frontend")
    measured_f, dump = numpy.loadtxt(os.path.join(blocks, "noise_dump_sum.txt"), skiprows=1).T
    _, on = numpy.loadtxt(os.path.join(blocks, "noise_on_sum.txt"), skiprows=1).T
    measured = on ** 2 - dump ** 2

    # run the generator ungated
    with tempfile.TemporaryDirectory() as scratch:
        flicker, smooth, white = run_generator(os.path.join(folder, "loop_params.txt"), scratch)
    total = flicker + smooth + white
    frequency, density = generator_spectrum(total)
    expected = step_mean_density(fit, frequency)
    for f in (1e3, 3e4, 3e5, 3e6, 2e7, 4e7, 1e8):
        k = int(numpy.argmin(numpy.abs(frequency - f)))
        print(f"generator at {frequency[k] / 1e6:.4g} MHz: {math.sqrt(density[k]) * 1e12:.2f} pA/rtHz, "
              f"fit over the step {math.sqrt(expected[k]) * 1e12:.2f}")

    # gate it with the model's DAC pulses: the high phase of each clock after a 1
    bits = numpy.array(spectrum.read_bits(os.path.join(folder, "tone_19k.bits"))[SETTLING:], dtype=float)
    clocks = min(len(bits), len(total) // (2 * STEPS))
    gate = numpy.repeat(numpy.stack([bits[:clocks], numpy.zeros(clocks)], axis=1).ravel(), STEPS)
    on_time = float(numpy.mean(gate))
    gated = in_band(total, gate)

    # compare with the fit's in-band level drawn white and gated, as the model drew it before
    band_f = numpy.arange(1, 257) * BAND / 256
    band_mean = float(numpy.mean(characterise.dac_noise_density(fit, band_f)))
    smooth_mean = float(numpy.mean(characterise.dac_noise_density(dict(fit, flicker=0.0), band_f)))
    if fit["white"] <= 0:
        raise RuntimeError("the fit has no white part to scale")
    white_gated = in_band(flicker + white * math.sqrt(smooth_mean / fit["white"]), gate)

    # and with the hand estimate: the in-band density with the on-time squared, 20 MHz's with the rest
    near_clock = characterise.dac_noise_density(fit, [20e6])[0]
    hand = on_time ** 2 * band_mean + (on_time - on_time ** 2) * near_clock
    print(f"on_time = {on_time:.4f}")
    print(f"fit_band_mean_pa2 = {band_mean * 1e24:.2f}")
    print(f"fit_20mhz_pa2 = {near_clock * 1e24:.2f}")
    print(f"gated_in_band_pa2 = {gated * 1e24:.3f}")
    print(f"gated_in_band_as_white_pa2 = {white_gated * 1e24:.3f}")
    print(f"hand_estimate_pa2 = {hand * 1e24:.3f}")

    if len(argv) == 3:
        plot(argv[2], measured_f, measured, fit, frequency, density, expected)
    return 0


def plot(output, measured_f, measured, fit, frequency, density, expected):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 3.6))
    scale = 1e12
    axes.loglog(measured_f, numpy.sqrt(numpy.maximum(measured, 1e-40)) * scale, "o", markersize=2.5,
                color="black", label="block .noise (DAC on less dump)")
    axes.loglog(measured_f, numpy.sqrt(characterise.dac_noise_density(fit, measured_f)) * scale,
                color="tab:blue", linewidth=1.0, label="fit")
    axes.loglog(frequency, numpy.sqrt(expected) * scale, color="tab:blue", linestyle="--", linewidth=0.8,
                label="fit as step means")
    axes.loglog(frequency, numpy.sqrt(density) * scale, color="tab:red", linewidth=0.8,
                label="model generator, ungated")
    for harmonic in (20e6, 40e6, 60e6):
        axes.axvline(harmonic, color="grey", linestyle=":", linewidth=0.6)
    axes.set_xlim(100, 2e8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("DAC noise at SUM (pA/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
