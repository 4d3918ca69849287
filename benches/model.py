#!/usr/bin/env python3
"""SNDR of the loop model with the corner's block parameters."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from characterise import characterise, printed  # noqa: E402
from simulate import SAMPLE_RATE, FULL_SCALE, compile_model, run_loop  # noqa: E402
from spectrum import coherent_bin, sndr  # noqa: E402

OVERSAMPLING = 256
POINTS = 2 ** 17
SETTLING = 1024
NOISE_SEED = 7
MID_SCALE = FULL_SCALE / 2

# -6 dBFS about mid-scale: half of the largest amplitude the range allows
AMPLITUDE = FULL_SCALE / 4


def tone(bits_name, image, work_dir, params, frequency, noise):
    tone_bin = coherent_bin(frequency, SAMPLE_RATE, POINTS)
    hertz = tone_bin * SAMPLE_RATE / POINTS
    bits = run_loop(image, work_dir, bits_name, SETTLING + POINTS, MID_SCALE, AMPLITUDE, hertz,
                    params=params, noise=noise, seed=NOISE_SEED)
    ratio, level = sndr(bits[SETTLING:], tone_bin, OVERSAMPLING)
    return ratio, level, hertz


def main():
    work_dir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "model")
    os.makedirs(work_dir, exist_ok=True)
    try:
        # Measure the blocks at this corner
        params = os.path.join(work_dir, "loop_params.txt")
        blocks = characterise(params, os.path.join(work_dir, "blocks"))

        # Run the model near 19 kHz with noise, without it, and near 2 kHz
        image = compile_model(work_dir)
        ratio, level, hertz = tone("tone_19k", image, work_dir, params, 19e3, True)
        quiet, _, _ = tone("tone_19k_noiseless", image, work_dir, params, 19e3, False)
        low, _, low_hertz = tone("tone_2k", image, work_dir, params, 2e3, True)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for line in printed(blocks):
        print(line)
    print(f"tone_hz = {hertz:.1f}")
    print(f"signal_dbfs = {level:.3f}")
    print(f"sndr_db = {ratio:.2f}")
    print(f"sndr_noiseless_db = {quiet:.2f}")
    print(f"tone_2k_hz = {low_hertz:.1f}")
    print(f"sndr_2k_db = {low:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
