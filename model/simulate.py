#!/usr/bin/env python3
"""Runs of the loop model in Icarus."""

import os
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", "yelmon_loop.sv"), os.path.join(ROOT, "model", "loop_tb.sv")]
SAMPLE_RATE = 20e6
FULL_SCALE = 200e-6


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise RuntimeError(f"{name} is not on PATH")
    return path


def compile_model(work_dir):
    """Build the model and its run bench once into work_dir."""
    os.makedirs(work_dir, exist_ok=True)
    image = os.path.join(work_dir, "loop.vvp")
    result = subprocess.run([tool("iverilog"), "-g2012", "-o", image, *SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(image):
        raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def run_loop(image, work_dir, name, clocks, iin_dc, iin_amplitude=0.0, iin_hz=0.0, params=None,
             noise=False, seed=1, test=False, tsel=False):
    """Run the model from reset and return its bits, the first decision after release first."""
    from spectrum import read_bits

    bits_path = os.path.join(work_dir, f"{name}.bits")
    command = [tool("vvp"), "-n", image, f"+clocks={clocks}", f"+iin_dc={iin_dc:.9e}",
               f"+iin_amplitude={iin_amplitude:.9e}", f"+iin_hz={iin_hz:.9e}", f"+bits={bits_path}",
               f"+loop_noise={int(noise)}", f"+loop_seed={seed}", f"+test={int(test)}", f"+tsel={int(tsel)}"]
    if params is not None:
        command.append(f"+loop_params={os.path.abspath(params)}")
    print(f"model: {name}, {clocks} clocks", flush=True)
    result = subprocess.run(command, capture_output=True, text=True, cwd=work_dir)
    log = result.stdout + result.stderr
    with open(os.path.join(work_dir, f"{name}.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + log)
    if result.returncode != 0 or "FATAL" in log or "ones in" not in log:
        raise RuntimeError(f"model run {name} failed:\n{log}")
    return read_bits(bits_path, expected=clocks)
