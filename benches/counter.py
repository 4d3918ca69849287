"""Test counter benches in Icarus."""

import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOOP_SEED = 1
TIMEOUT_SECONDS = 600

BENCHES = [
    {
        "name": "counter_tb",
        "sources": ["model/yelmon_loop.sv", "logic/yelmon_counter.sv", "benches/counter/counter_tb.sv"],
        "plusargs": ["+loop_noise=1", f"+loop_seed={LOOP_SEED}"],
        "summary": "failures",
    },
    {
        "name": "counter_reset_tb",
        "sources": ["logic/yelmon_counter.sv", "benches/counter/counter_reset_tb.sv"],
        "plusargs": [],
        "summary": "unknown_outputs",
    },
]


class BenchError(Exception):
    pass


def parse_summary(text, item):
    """Return N from the one line 'counter ITEM N' of a bench's output."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(f"counter {item}")]
    if len(lines) != 1:
        raise BenchError(f"expected one 'counter {item}' line, found {len(lines)}")
    match = re.fullmatch(rf"counter {item} (\d+)", lines[0])
    if not match:
        raise BenchError(f"garbled summary line: {lines[0]!r}")
    return int(match.group(1))


def run(command, log_path):
    """Run a tool, keep its output in a log, and return the output."""
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    except FileNotFoundError as error:
        raise BenchError(f"cannot start {command[0]}: {error}")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{os.path.basename(command[0])} took longer than {TIMEOUT_SECONDS} s")
    output = result.stdout + result.stderr
    with open(log_path, "w") as log:
        log.write(output)
    if result.returncode != 0:
        raise BenchError(f"{os.path.basename(command[0])} exited with {result.returncode}, see {log_path}")
    return output


def run_bench(bench, work, iverilog, vvp):
    """Compile and run one bench, and return its summary count."""
    image = os.path.join(work, bench["name"] + ".vvp")
    sources = [os.path.join(ROOT, source) for source in bench["sources"]]
    for source in sources:
        if not os.path.isfile(source):
            raise BenchError(f"missing source {source}")

    # Compile
    print(f"compiling {bench['name']}", flush=True)
    run([iverilog, "-g2012", "-o", image] + sources, os.path.join(work, bench["name"] + ".compile.log"))

    # Simulate
    print(f"running {bench['name']}", flush=True)
    output = run([vvp, "-n", image] + bench["plusargs"], os.path.join(work, bench["name"] + ".log"))
    for line in output.splitlines():
        print("  " + line.replace("=", ":"), flush=True)
    return parse_summary(output, bench["summary"])


def main():
    # Find the tools
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if not iverilog or not vvp:
        print("counter: iverilog or vvp is not on the PATH", file=sys.stderr)
        return 1

    work = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="counter-")
    os.makedirs(work, exist_ok=True)
    print(f"working in {work}", flush=True)

    # Run both benches before printing any figure
    counts = {}
    try:
        for bench in BENCHES:
            counts[bench["summary"]] = run_bench(bench, work, iverilog, vvp)
    except BenchError as error:
        print(f"counter: {error}", file=sys.stderr)
        return 1

    for item, value in counts.items():
        print(f"{item} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
