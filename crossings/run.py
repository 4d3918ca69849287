#!/usr/bin/env python3
"""Crossing runs: each block's shortest bench at the corners that cross the specification's ranges."""

import concurrent.futures
import datetime
import os
import re
import subprocess
import sys

CONFIG = "crossings/crossings.toml"
OUT = "build/crossings"
DOC = "doc/crossings.md"

# Slow and cold is the locked slow corner; the rest are defined in crossings.toml
CORNERS = {
    "slow": "ss MOS, 1.08 V, -40 C, wcs passives",
    "fast_hot_low": "ff MOS, 1.08 V, 105 C, bcs passives",
    "tt_wcs": "tt MOS, 1.2 V, 27 C, wcs passives",
    "tt_bcs": "tt MOS, 1.2 V, 27 C, bcs passives",
    "ss_bcs": "ss MOS, 1.08 V, -40 C, bcs passives",
    "ff_wcs": "ff MOS, 1.32 V, 105 C, wcs passives",
}

# Each block's shortest bench, and the figures that show it working
BENCHES = {
    "mirror": ("input mirror and test source", ["ratio_change_pct", "pin_v", "pedestal_ua"]),
    "transfer": ("DAC, pedestal and test currents", ["gain_error_pct", "offset_pct", "test_current_lo_pct", "test_current_hi_pct"]),
    "ota1_loop": ("first integrator", ["pm_deg", "ugf_mhz"]),
    "ota2_loop": ("second integrator and loop filter", ["pm_deg", "ugf_mhz"]),
    "rzdrv": ("comparator and DAC drive", ["pulse_error_ps"]),
    "noise": ("front-end noise (estimate from .noise)", ["inband_na"]),
    "gate_loop": ("input mirror's gate-line driver", ["pm_deg"]),
    "mirror_eq_loop": ("input mirror's Vds equalizer", ["pm_deg"]),
    "dac_charge": ("DAC charge per pulse with the held dump node", ["charge_error_pct"]),
    "loop_half": ("whole circuit at half scale", ["mean_error_pct", "longest_run", "out1_min_v", "out1_max_v", "sum_min_v", "sum_max_v"]),
}

FIGURE = re.compile(r"([A-Za-z0-9_]+)=([-+0-9.eE]+(?:\.\.[-+0-9.eE]+)?)")


def run(bench, corner):
    # Run one bench at one corner in its own log
    log = os.path.join(OUT, f"{bench}.{corner}.txt")
    folder = os.path.join(OUT, "runs", f"{bench}.{corner}")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", folder]
    print(f"running {bench} at {corner}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    print(f"finished {bench} at {corner} (exit {result.returncode})", flush=True)
    return bench, corner, result.returncode, result.stdout + result.stderr


def parse(bench, corner, text):
    # Read the figures of the first line and the verdict of each row
    figures, rows = {}, []
    first = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}(?: [^:]*)?:")
    for line in text.splitlines():
        match = first.match(line)
        if match and not figures:
            figures.update(dict(FIGURE.findall(line[match.end():])))
        elif line.startswith("row "):
            rows.append(line[4:].strip())
    return figures, rows


def write_doc(results):
    lines = [
        "# Crossings",
        "",
        "This file is written by crossings/run.py (`make crossings`), which runs each block's shortest",
        "bench once at the corners that cross the specification's ranges, on the schematic, with one",
        "nominal sample. These runs are outside CI. A row marked missed here is either kept as an own",
        "corner of the configuration or listed in signoff/pending. The loop bench is not run again at",
        "slow, which CI runs.",
        "",
        f"Run on {datetime.date.today().isoformat()}.",
        "",
        "| Corner | Conditions |",
        "|---|---|",
    ]
    lines += [f"| {name} | {text} |" for name, text in CORNERS.items()]
    for bench, (what, keys) in BENCHES.items():
        lines += ["", f"## {bench}: {what}", "", "| Corner | " + " | ".join(keys) + " | Rows |",
                  "|---|" + "---|" * len(keys) + "---|"]
        for corner in CORNERS:
            code, figures, rows = results.get((bench, corner), (None, {}, []))
            if code is None:
                cells = ["not run"] * len(keys)
            else:
                cells = [figures.get(key, "none") for key in keys]
            verdicts = "; ".join(rows) if rows else ("bench failed, see its log" if code else "no row")
            lines.append(f"| {corner} | " + " | ".join(cells) + f" | {verdicts} |")
    with open(DOC, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {DOC}")


def main():
    os.makedirs(OUT, exist_ok=True)

    # The loop bench's slow run is part of CI, so the crossings skip it there
    jobs = [(bench, corner) for bench in BENCHES for corner in CORNERS
            if not (bench == "loop_half" and corner == "slow")]

    # Write the file again from the logs of the last runs, with --report
    if sys.argv[1:] == ["--report"]:
        results = {}
        for bench, corner in jobs:
            log = os.path.join(OUT, f"{bench}.{corner}.txt")
            if not os.path.exists(log):
                raise SystemExit(f"no log {log}: run the crossings first")
            with open(log) as handle:
                text = handle.read()
            figures, rows = parse(bench, corner, text)
            results[(bench, corner)] = (0 if figures or rows else 1, figures, rows)
        write_doc(results)
        return

    workers = int(sys.argv[1]) if len(sys.argv) > 1 else max(1, (os.cpu_count() or 2) - 1)

    # Start the long loop runs first
    jobs.sort(key=lambda job: job[0] != "loop_half")
    results, failed = {}, 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for bench, corner, code, text in pool.map(lambda job: run(*job), jobs):
            figures, rows = parse(bench, corner, text)
            results[(bench, corner)] = (code, figures, rows)
            failed += code != 0
    write_doc(results)
    print(f"{len(jobs)} runs, {failed} exited non-zero")


if __name__ == "__main__":
    main()
