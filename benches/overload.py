#!/usr/bin/env python3
"""Recovery of the loop from overload."""

import math
import os
import sys

import bitstream

WAIT = 64
WINDOW = 256


def longest_ones(bits):
    longest = length = 0
    for bit in bits:
        length = length + 1 if bit else 0
        longest = max(longest, length)
    return longest


def step_index(meta):
    """Index of the first decision after the step, counted from the first after the release."""
    if "step" not in meta:
        raise ValueError("no step in the run's record")
    first = bitstream.first_decision(meta)
    step = math.ceil((meta["step"] - first) / meta["period"])
    if step < 1:
        raise ValueError("the step comes before the second decision")
    return step


def measure(meta, columns, wait=WAIT, window=WINDOW):
    step = step_index(meta)
    bits = bitstream.decisions(meta, columns, step + wait + window)
    counted = bits[step + wait:]
    ones = sum(counted)
    figures = {
        "step_clock": step,
        "recovery_ones": ones,
        "recovery_error_pct": (ones / window - meta["ideal"]) / bitstream.FULL_SCALE_SPAN * 100,
        "ones_after_step": longest_ones(bits[step:]),
        "overload_density": sum(bits[:step]) / step,
    }

    # Bound the integrators from the release to the end of the window
    times = columns["time"]
    start = meta["release"]
    stop = bitstream.first_decision(meta) + len(bits) * meta["period"]
    rows = [i for i, t in enumerate(times) if start <= t <= stop]
    for stem in ("out1", "out2"):
        wave = bitstream.find(columns, stem)
        figures[f"{stem}_min_v"] = min(wave[i] for i in rows)
        figures[f"{stem}_max_v"] = max(wave[i] for i in rows)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"reading overload.meta and overload.dat in {folder}", file=sys.stderr)
    try:
        meta = bitstream.read_meta(os.path.join(folder, "overload.meta"))
        figures = measure(meta, bitstream.read_waves(os.path.join(folder, "overload.dat")))
    except (OSError, ValueError) as error:
        print(f"overload: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
