#!/usr/bin/env python3
"""Loop model against the whole circuit over the same 512 clocks."""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from bitstream import CLOCKS, FULL_SCALE_SPAN, decisions, read_meta, read_waves, transitions  # noqa: E402
from characterise import characterise  # noqa: E402
from simulate import FULL_SCALE, compile_model, run_loop  # noqa: E402


def transition_gap_pct(model_transitions, circuit_transitions):
    """The model's transitions off the circuit's, in % of the circuit's."""
    if circuit_transitions <= 0:
        raise ValueError("the circuit's bits never changed state")
    return 100.0 * abs(model_transitions - circuit_transitions) / circuit_transitions


def write_bits(path, bits):
    with open(path, "w") as handle:
        handle.writelines(f"{int(bit)}\n" for bit in bits)


def circuit_deck(level):
    """The whole-circuit loop deck with the corner's header and netlist, at one input level."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(os.path.join(ROOT, "benches", "common", "whole.inc")) as handle:
        stimulus = handle.read()
    stimulus, count = re.subn(r"^\.param level=\S+", f".param level={level:.6g}", stimulus, flags=re.M)
    if count != 1:
        raise ValueError("the stimulus has no '.param level=' line")
    with open(os.path.join(ROOT, "benches", "loop.sp")) as handle:
        deck = handle.read()
    control = deck[deck.index(".control"):deck.index(".endc") + len(".endc")]
    return "\n".join([
        "yelmon agreement: whole circuit over 512 clocks after reset",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(ROOT, 'spice', 'yelmon.spice')}",
        stimulus,
        control,
        ".end",
        "",
    ])


def run_circuit(level, work_dir):
    """The whole circuit's bits over the 512 clocks, also left in circuit.bits."""
    os.makedirs(work_dir, exist_ok=True)
    deck = os.path.join(work_dir, "loop.sp")
    with open(deck, "w") as handle:
        handle.write(circuit_deck(level))
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH")
    print(f"circuit: whole loop at {level:.0%} of full scale", flush=True)
    result = subprocess.run([ngspice, "-b", deck], capture_output=True, text=True, cwd=work_dir)
    with open(os.path.join(work_dir, "loop.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice stopped with code {result.returncode}, see {work_dir}/loop.log")
    meta = read_meta(os.path.join(work_dir, "loop.meta"))
    bits = decisions(meta, read_waves(os.path.join(work_dir, "loop.dat")))
    write_bits(os.path.join(work_dir, "circuit.bits"), bits)
    return bits


def main():
    work_dir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "agreement")
    try:
        level = float(os.environ["SIGNOFF_LEVEL"])
    except (KeyError, ValueError):
        print("agreement: SIGNOFF_LEVEL is missing or not a number", file=sys.stderr)
        return 1
    try:
        # Measure the blocks, then run the model from the same reset state
        params = os.path.join(work_dir, "loop_params.txt")
        characterise(params, os.path.join(work_dir, "blocks"))
        image = compile_model(work_dir)
        bits = run_loop(image, work_dir, "agreement", CLOCKS, level * FULL_SCALE, params=params)
        model_ones = sum(bits)
        model_transitions = transitions(bits)

        # Run the whole circuit on the same clocks
        circuit = run_circuit(level, os.path.join(work_dir, "circuit"))
        circuit_ones = sum(circuit)
        circuit_transitions = transitions(circuit)
        transition_gap = transition_gap_pct(model_transitions, circuit_transitions)
    except (KeyError, OSError, RuntimeError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1

    ideal = (0.1 + 0.8 * level) * CLOCKS
    print(f"model_ones = {model_ones}")
    print(f"circuit_ones = {circuit_ones}")
    print(f"ideal_ones = {ideal:.2f}")
    print(f"model_transitions = {model_transitions}")
    print(f"circuit_transitions = {circuit_transitions}")
    print(f"transition_gap_pct = {transition_gap:.2f}")
    print(f"gap_pct = {abs(model_ones - circuit_ones) / CLOCKS / FULL_SCALE_SPAN * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
