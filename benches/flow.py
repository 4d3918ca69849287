"""Test counter through the stock OpenROAD flow."""

import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = os.path.join(ROOT, "flow", "counter")
CONFIG = os.path.join(DESIGN, "config.mk")
SDC = os.path.join(DESIGN, "constraint.sdc")
TIMING = os.path.join(DESIGN, "timing.tcl")
CORNERS = ["slow", "fast"]
FLOW_TIMEOUT_SECONDS = 1200
TIMING_TIMEOUT_SECONDS = 300


class FlowError(Exception):
    pass


def parse_drc_report(text):
    """Count the violations in the detailed router's report."""
    count = 0
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            count += 1
        elif not stripped.startswith(("srcs:", "bbox", "comment:")):
            raise FlowError(f"unexpected line in the route report: {stripped!r}")
    return count


def parse_route_metrics(text):
    """Return the router's violation and antenna counts from its metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}")
    figures = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metrics hold no count {key}")
        figures.append(value)
    return tuple(figures)


def parse_timing(text):
    """Return the worst setup and hold slacks, in ns, of one corner's timing log."""
    section = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.M | re.S)
    if not section:
        raise FlowError("timing log has no check_setup section")
    if section.group(1).strip():
        raise FlowError(f"check_setup reports: {section.group(1).strip()}")
    slacks = {}
    for kind in ("max", "min"):
        values = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise FlowError(f"expected one 'worst slack {kind}' line, found {len(values)}")
        try:
            slacks[kind] = float(values[0])
        except ValueError:
            raise FlowError(f"garbled slack {values[0]!r}")
        if slacks[kind] != slacks[kind] or abs(slacks[kind]) > 1e6:
            raise FlowError(f"slack {values[0]!r} is not a number of ns")
    return slacks["max"], slacks["min"]


def run(command, log_path, cwd, env, timeout):
    """Run a tool into a log, and fail on a non-zero exit."""
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=timeout)
    except FileNotFoundError as error:
        raise FlowError(f"cannot start {command[0]}: {error}")
    except subprocess.TimeoutExpired:
        raise FlowError(f"{os.path.basename(command[0])} took longer than {timeout} s, see {log_path}")
    if result.returncode != 0:
        raise FlowError(f"{os.path.basename(command[0])} exited with {result.returncode}, see {log_path}")


def read(path):
    """Read a report that the flow must have written."""
    if not os.path.isfile(path):
        raise FlowError(f"missing {path}")
    with open(path) as handle:
        return handle.read()


def flow_variables(make, work, env, names):
    """Ask the flow's Makefile for the values of its variables."""
    command = [make, "-s", "-f", os.path.join(env["FLOW_HOME"], "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}"] + [f"print-{name}" for name in names]
    result = subprocess.run(command, cwd=work, env=env, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise FlowError(f"make print failed: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow gives no {name}")
    return values


def run_flow():
    """Run the flow and the per-corner timing, and return the figures."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    make = shutil.which("make")
    openroad = shutil.which("openroad")
    if not make or not openroad:
        raise FlowError("make or openroad is not on the PATH")

    # Prepare a clean work folder outside the sources
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    os.makedirs(work, exist_ok=True)
    for folder in ("objects", "logs", "results", "reports"):
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)
    env = dict(os.environ, FLOW_HOME=flow_home, TMPDIR="/tmp", WORK_HOME=work)
    env.setdefault("NUM_CORES", str(len(os.sched_getaffinity(0))))
    print(f"working in {work} on {env['NUM_CORES']} cores", flush=True)

    # Run the flow from synthesis to the final report
    print("running the stock flow", flush=True)
    run([make, "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"],
        os.path.join(work, "flow.log"), work, env, FLOW_TIMEOUT_SECONDS)
    paths = flow_variables(make, work, env, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES",
                                             "FAST_LIB_FILES"])

    # Count the route's violations two ways
    print("reading the route reports", flush=True)
    drc_count = parse_drc_report(read(os.path.join(paths["REPORTS_DIR"], "5_route_drc.rpt")))
    metric_count, antenna_nets = parse_route_metrics(read(os.path.join(paths["LOG_DIR"], "5_2_route.json")))
    if metric_count != drc_count:
        raise FlowError(f"route report lists {drc_count} violations and its metrics {metric_count}")
    figures = {"route_violations": drc_count + antenna_nets}

    # Time each corner with its own Liberty alone
    for corner in CORNERS:
        libraries = paths[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"expected one {corner} Liberty, found {libraries}")
        print(f"timing the {corner} corner with {os.path.basename(libraries[0])}", flush=True)
        corner_env = dict(env, COUNTER_LIBERTY=libraries[0], COUNTER_SDC_FILE=SDC,
                          COUNTER_ODB=read_path(paths["RESULTS_DIR"], "6_final.odb"),
                          COUNTER_SPEF=read_path(paths["RESULTS_DIR"], "6_final.spef"))
        log_path = os.path.join(work, f"timing_{corner}.log")
        run([openroad, "-no_init", "-no_splash", "-exit", TIMING], log_path, work, corner_env,
            TIMING_TIMEOUT_SECONDS)
        setup, hold = parse_timing(read(log_path))
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    return figures


def read_path(folder, name):
    """Give the path of a result that must exist."""
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise FlowError(f"missing {path}")
    return path


def main():
    try:
        figures = run_flow()
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
