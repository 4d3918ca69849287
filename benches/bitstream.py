#!/usr/bin/env python3
"""Bitstream mean and integrator swings of a whole-circuit run."""

import math
import os
import sys

FULL_SCALE_SPAN = 0.8
CLOCKS = 512


def read_meta(path):
    meta = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}: unreadable line {line.strip()!r}")
            meta[fields[0]] = float(fields[1])
    for key in ("release", "period", "fall", "ideal", "end"):
        if key not in meta:
            raise ValueError(f"{path}: no {key}")
    return meta


def read_waves(path):
    with open(path) as handle:
        names = handle.readline().split()
        if not names or names[0] != "time":
            raise ValueError(f"{path}: no header of vector names")
        columns = {name: [] for name in names}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(names):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
            for name, field in zip(names, fields):
                value = float(field)
                if not math.isfinite(value):
                    raise ValueError(f"{path}:{number}: {field} is not a number")
                columns[name].append(value)
    if len(columns["time"]) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    return columns


def value_at(times, values, when):
    # Interpolate on the uniform grid that ngspice's linearize wrote
    if when < times[0] or when > times[-1]:
        raise ValueError(f"time {when:.4e} s is outside the run")
    step = (times[-1] - times[0]) / (len(times) - 1)
    index = min(int((when - times[0]) / step), len(times) - 2)
    fraction = (when - times[index]) / (times[index + 1] - times[index])
    return values[index] + fraction * (values[index + 1] - values[index])


def find(columns, stem):
    # Match the last part of a node name such as v(xdut.out1)
    for name in columns:
        node = name.lower().removeprefix("v(").removesuffix(")")
        if node.split(".")[-1] == stem:
            return columns[name]
    raise ValueError(f"no vector of node {stem}")


def transitions(bits):
    """Changes of state between consecutive bits."""
    return sum(1 for k in range(1, len(bits)) if bits[k] != bits[k - 1])


def first_decision(meta):
    """Time of the first falling clock edge after the release."""
    edges = math.floor((meta["release"] - meta["fall"]) / meta["period"]) + 1
    return meta["fall"] + edges * meta["period"]


def decisions(meta, columns, clocks=CLOCKS):
    """The bits of a whole-circuit run, the first decision after the release first."""
    times = columns["time"]
    bit = find(columns, "bit")
    high = meta.get("vdd", max(bit)) / 2
    period = meta["period"]

    # Find the first decision: the first falling clock edge after the release
    first = first_decision(meta)

    # Refuse a transient that stopped before the last bit it must count
    last = first + (clocks - 1) * period + 0.75 * period
    if meta["end"] < last:
        raise ValueError(f"the transient ended at {meta['end']:.4e} s, before the last bit at {last:.4e} s")

    # Sample each bit in the high phase that follows its decision
    return [value_at(times, bit, first + k * period + 0.75 * period) > high for k in range(clocks)]


def measure(meta, columns, clocks=CLOCKS):
    times = columns["time"]
    period = meta["period"]
    first = first_decision(meta)
    bits = decisions(meta, columns, clocks)
    ones = sum(bits)

    # Find the longest runs of equal bits
    longest = {True: 0, False: 0}
    length = 0
    for k, level in enumerate(bits):
        length = length + 1 if k and level == bits[k - 1] else 1
        longest[level] = max(longest[level], length)

    # Bound the swings over the same window
    start, stop = first, first + clocks * period
    window = [i for i, t in enumerate(times) if start <= t <= stop]
    figures = {
        "ones": ones,
        "density": ones / clocks,
        "mean_error_pct": (ones / clocks - meta["ideal"]) / FULL_SCALE_SPAN * 100,
        "longest_run": max(longest.values()),
        "longest_ones": longest[True],
        "longest_zeros": longest[False],
        "transitions": transitions(bits),
    }
    for stem, label in (("out1", "out1"), ("out2", "out2"), ("sum", "sum")):
        try:
            wave = find(columns, stem)
        except ValueError:
            continue
        figures[f"{label}_min_v"] = min(wave[i] for i in window)
        figures[f"{label}_max_v"] = max(wave[i] for i in window)
    if "sum_min_v" in figures:
        reference = find(columns, "vcm1")
        figures["sum_excursion_mv"] = 1e3 * max(abs(find(columns, "sum")[i] - reference[i]) for i in window)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    stem = sys.argv[1] if len(sys.argv) > 1 else "loop"
    print(f"reading {stem}.meta and {stem}.dat in {folder}", file=sys.stderr)
    try:
        meta = read_meta(os.path.join(folder, f"{stem}.meta"))
        figures = measure(meta, read_waves(os.path.join(folder, f"{stem}.dat")))
    except (OSError, ValueError) as error:
        print(f"bitstream: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
