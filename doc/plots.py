#!/usr/bin/env python3
"""Datasheet plots from signoff's run folders.

python3 doc/plots.py loop LOOP_RUN_FOLDER OUTPUT.png
python3 doc/plots.py overload OVERLOAD_RUN_FOLDER OUTPUT.png
python3 doc/plots.py spectrum MODEL_RUN_FOLDER OUTPUT.png
python3 doc/plots.py transfer OUTPUT.png MODEL_RUN_FOLDER... [--circuit AGREEMENT_RUN_FOLDER...]
"""

import math
import os
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import bitstream  # noqa: E402
import overload  # noqa: E402
import simulate  # noqa: E402
import spectrum  # noqa: E402


def loop_plot(folder, output):
    print(f"reading {folder}")
    meta = bitstream.read_meta(os.path.join(folder, "loop.meta"))
    waves = bitstream.read_waves(os.path.join(folder, "loop.dat"))

    # Show 8 clocks before the release and 40 after it
    start = meta["release"] - 8 * meta["period"]
    stop = meta["release"] + 40 * meta["period"]
    rows = [i for i, t in enumerate(waves["time"]) if start <= t <= stop]
    time_us = [waves["time"][i] * 1e6 for i in rows]

    figure, axes = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True, height_ratios=[3, 1])
    for stem, label in (("out1", "OUT1"), ("out2", "OUT2"), ("sum", "SUM"), ("vcm1", "VCM1")):
        wave = bitstream.find(waves, stem)
        axes[0].plot(time_us, [wave[i] for i in rows], label=label, linewidth=0.9)
    axes[0].axvline(meta["release"] * 1e6, color="grey", linestyle=":", linewidth=0.8)
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", ncol=4, fontsize=8)
    bit = bitstream.find(waves, "bit")
    axes[1].plot(time_us, [bit[i] for i in rows], color="black", linewidth=0.8)
    axes[1].set_ylabel("BIT (V)")
    axes[1].set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def overload_plot(folder, output, average=32):
    print(f"reading {folder}")
    meta = bitstream.read_meta(os.path.join(folder, "overload.meta"))
    waves = bitstream.read_waves(os.path.join(folder, "overload.dat"))
    step = overload.step_index(meta)
    bits = bitstream.decisions(meta, waves, step + overload.WAIT + overload.WINDOW)
    first = bitstream.first_decision(meta)
    period = meta["period"]

    # Show 40 clocks before the step to the end of the counted window
    start = first + (step - 40) * period
    stop = first + len(bits) * period
    rows = [i for i, t in enumerate(waves["time"]) if start <= t <= stop]
    time_us = [waves["time"][i] * 1e6 for i in rows]
    window_us = [(first + (step + overload.WAIT) * period) * 1e6, stop * 1e6]

    # Average the bits over the clocks before each decision
    clocks = range(step - 40, len(bits))
    decided_us = [(first + k * period) * 1e6 for k in clocks]
    running = [sum(bits[k - average + 1:k + 1]) / average for k in clocks]

    figure, axes = plt.subplots(3, 1, figsize=(7, 5), sharex=True, height_ratios=[3, 2, 1])
    for stem, label in (("out1", "OUT1"), ("out2", "OUT2")):
        wave = bitstream.find(waves, stem)
        axes[0].plot(time_us, [wave[i] for i in rows], label=label, linewidth=0.9)
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", ncol=2, fontsize=8)
    axes[1].plot(decided_us, running, color="black", linewidth=0.9, label=f"mean of the last {average} bits")
    axes[1].axhline(meta["ideal"], color="grey", linestyle=":", linewidth=0.8)
    axes[1].set_ylabel("density")
    axes[1].legend(loc="upper right", fontsize=8)
    bit = bitstream.find(waves, "bit")
    axes[2].plot(time_us, [bit[i] for i in rows], color="black", linewidth=0.4)
    axes[2].set_ylabel("BIT (V)")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.axvline(meta["step"] * 1e6, color="grey", linestyle="--", linewidth=0.8)
        axis.axvspan(*window_us, color="grey", alpha=0.12, linewidth=0)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def spectrum_plot(folder, output):
    # Read the model's record near 19 kHz and drop its settling clocks
    print(f"reading {folder}")
    bits = spectrum.read_bits(os.path.join(folder, "tone_19k.bits"))
    points = 1 << (len(bits).bit_length() - 1)
    bits = bits[len(bits) - points:]
    power = spectrum.power_spectrum(bits)
    hertz = [k * simulate.SAMPLE_RATE / points for k in range(len(power))]

    figure, axes = plt.subplots(figsize=(7, 3.6))
    axes.semilogx(hertz[1:], [10 * math.log10(max(p, 1e-30)) for p in power[1:]], linewidth=0.5,
                  color="black")
    axes.axvline(simulate.SAMPLE_RATE / 512, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlim(hertz[1], simulate.SAMPLE_RATE / 2)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS per bin")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def corner_of(folder):
    return os.path.basename(os.path.normpath(folder)).split("_")[0]


def transfer_plot(output, models, circuits):
    # Sweep the model over the range with each corner's parameters
    levels = [k / 20 for k in range(21)]
    clocks, settling = 8192, 1024
    figure, axes = plt.subplots(figsize=(7, 3.6))
    colours = {}
    for folder in models:
        params = os.path.join(folder, "loop_params.txt")
        work = tempfile.mkdtemp(prefix="transfer_")
        image = simulate.compile_model(work)
        errors = []
        for level in levels:
            bits = simulate.run_loop(image, work, f"level_{level:.2f}", settling + clocks, level * simulate.FULL_SCALE,
                                params=params)
            density = sum(bits[settling:]) / clocks
            errors.append((density - 0.1 - 0.8 * level) / 0.8 * 100)
        line, = axes.plot([200 * level for level in levels], errors, marker=".", linewidth=0.9,
                          label=f"model, {corner_of(folder)}, 8192 clocks")
        colours[corner_of(folder)] = line.get_color()

    # Mark the 512-clock means after reset of the agreement runs, the circuit's and the model's
    for folder in circuits:
        with open(os.path.join(folder, "command.log")) as handle:
            figures = dict(line.split(" = ") for line in handle.read().splitlines() if " = " in line)
        level = float(folder.rstrip("/").split("level_")[1].split("_")[0])
        for name, marker in (("circuit_ones", "s"), ("model_ones", "o")):
            error = (float(figures[name]) / bitstream.CLOCKS - 0.1 - 0.8 * level) / 0.8 * 100
            axes.plot([200 * level], [error], marker=marker, linestyle="none", markersize=5,
                      color=colours.get(corner_of(folder), "black"),
                      fillstyle="full" if marker == "s" else "none")
    axes.plot([], [], marker="s", linestyle="none", color="black", markersize=4,
              label="transistors, 512 clocks after reset")
    axes.plot([], [], marker="o", linestyle="none", color="black", markersize=4, fillstyle="none",
              label="model, 512 clocks after reset")
    axes.set_xlabel("input current (uA)")
    axes.set_ylabel("transfer error (% FS)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def main():
    kind = sys.argv[1]
    if kind == "loop":
        loop_plot(sys.argv[2], sys.argv[3])
    elif kind == "overload":
        overload_plot(sys.argv[2], sys.argv[3])
    elif kind == "spectrum":
        spectrum_plot(sys.argv[2], sys.argv[3])
    elif kind == "transfer":
        arguments = sys.argv[3:]
        split = arguments.index("--circuit") if "--circuit" in arguments else len(arguments)
        transfer_plot(sys.argv[2], arguments[:split], arguments[split + 1:])
    else:
        raise SystemExit(f"unknown plot {kind}")


if __name__ == "__main__":
    main()
