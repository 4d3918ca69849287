#!/usr/bin/env python3
"""SNDR of the loop model with the corner's block parameters."""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from characterise import characterise, printed  # noqa: E402
from simulate import SAMPLE_RATE, FULL_SCALE, compile_model, run_loop  # noqa: E402
from spectrum import coherent_bin, sndr  # noqa: E402

OVERSAMPLING = 256
POINTS = 2 ** 17
SETTLING = 1024
NOISE_SEED = 7
SEEDS = (7, 8, 9)
# Icarus runs at once, at most three, and never more than the cores this process may use
WORKERS = min(3, len(os.sched_getaffinity(0)))
MID_SCALE = FULL_SCALE / 2

# -6 dBFS about mid-scale: half of the largest amplitude the range allows
AMPLITUDE = FULL_SCALE / 4


def tone(bits_name, image, work_dir, params, frequency, noise, seed=NOISE_SEED):
    tone_bin = coherent_bin(frequency, SAMPLE_RATE, POINTS)
    hertz = tone_bin * SAMPLE_RATE / POINTS
    started = time.monotonic()
    bits = run_loop(image, work_dir, bits_name, SETTLING + POINTS, MID_SCALE, AMPLITUDE, hertz,
                    params=params, noise=noise, seed=seed)
    print(f"model: {bits_name} took {time.monotonic() - started:.0f} s", flush=True)
    ratio, level = sndr(bits[SETTLING:], tone_bin, OVERSAMPLING)
    return ratio, level, hertz


def main():
    work_dir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "model")
    os.makedirs(work_dir, exist_ok=True)
    try:
        # Measure the blocks at this corner
        params = os.path.join(work_dir, "loop_params.txt")
        checks = {}
        blocks = characterise(params, os.path.join(work_dir, "blocks"), details=checks)

        # Run the model near 19 kHz with three noise seeds, without noise, and near 2 kHz
        image = compile_model(work_dir)
        runs = {"tone_19k" if seed == NOISE_SEED else f"tone_19k_seed{seed}": (19e3, True, seed)
                for seed in SEEDS}
        runs["tone_19k_noiseless"] = (19e3, False, NOISE_SEED)
        runs["tone_2k"] = (2e3, True, NOISE_SEED)
        print(f"model: {len(runs)} runs, {WORKERS} at once", flush=True)
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = {name: pool.submit(tone, name, image, work_dir, params, *run)
                       for name, run in runs.items()}
            results = {name: future.result() for name, future in futures.items()}
    except (OSError, RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    ratio, level, hertz = results["tone_19k"]
    seeded = {seed: results["tone_19k" if seed == NOISE_SEED else f"tone_19k_seed{seed}"][0]
              for seed in SEEDS}
    for line in printed(blocks):
        print(line)
    for name in ("dac_sum_fit_rms_error_pct", "dac_sum_fit_largest_error_pct"):
        print(f"{name} = {checks[name]:.2f}")
    print(f"tone_hz = {hertz:.1f}")
    print(f"signal_dbfs = {level:.3f}")
    print(f"sndr_db = {ratio:.2f}")
    for seed, value in seeded.items():
        print(f"sndr_seed{seed}_db = {value:.2f}")
    print(f"sndr_worst_db = {min(seeded.values()):.2f}")
    print(f"sndr_noiseless_db = {results['tone_19k_noiseless'][0]:.2f}")
    print(f"tone_2k_hz = {results['tone_2k'][2]:.1f}")
    print(f"sndr_2k_db = {results['tone_2k'][0]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
