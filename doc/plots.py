#!/usr/bin/env python3
"""Datasheet plot of a loop run: python3 doc/plots.py RUN_FOLDER OUTPUT.png"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import bitstream  # noqa: E402


def main():
    folder, output = sys.argv[1], sys.argv[2]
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


if __name__ == "__main__":
    main()
