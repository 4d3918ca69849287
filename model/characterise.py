#!/usr/bin/env python3
"""Loop model parameters from block runs."""

import itertools
import math
import os
import re
import resource
import shutil
import subprocess
import sys

import numpy

DECK_DIR = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")
DECKS = ("filter", "input", "dac", "dac_loop", "frontend", "reset")
PERIOD = 50e-9
HIGH_TIME = 25e-9
LATCH_CLOCKS = 40
FOLLOW_HZ = 1e6
DECK_TIMEOUT = 900
NOISE_BAND_HZ = 39e3
# A part of the DAC's noise fit is kept only when it lowers the rms relative error by this much
NOISE_PART_GAIN = 0.01

# Figures each deck must print
REQUIRED = {
    "filter": ["c1_f", "r2_ohm", "rz2_ohm", "c2_f", "filter_done"],
    "input": ["vdd_v", "vcm1_v", "vcm2_v", "iref_a", "sink_0u_a", "sink_20u_a", "sink_100u_a",
              "sink_180u_a", "sum_conductance_s", "dac_normal_a", "sink_test_low_a",
              "dac_test_low_a", "sink_test_high_a", "dac_test_high_a", "mirror_ac_points",
              "input_done"],
    "dac": ["dac_charge_c", "high_time_s", "dac_late_charge_c", "strobe_delay_s", "dac_done"],
    "reset": ["reset_20u_v", "reset_100u_v", "reset_180u_v", "reset_sum_error_v", "reset_done"],
    "dac_loop": ["dac_charge_loop_c", "sum_offset_v", "sum_swing_v", "late_sum_loop_c", "late_c1_loop_v",
                 "dac_loop_done"],
    "frontend": ["vdd_v", "sum_error_v", "out1_error_v", "out2_error_v", "ota2_offset_v",
                 "sum_error_dac_v", "ota1_ac_points", "ota2_follow_points", "ota2_ac_points",
                 "noise_dump_points", "noise_dump_sum_points", "noise_on_sum_points", "frontend_done"]
    + ["latch_input_%d" % k for k in range(LATCH_CLOCKS)]
    + ["latch_bit_%d" % k for k in range(LATCH_CLOCKS)],
}

# Parameter file order, with the unit that each is printed in
PRINTED = [
    ("period", "ns", 1e9),
    ("high_time", "ns", 1e9),
    ("vdd", "v", 1.0),
    ("vcm1", "v", 1.0),
    ("vcm2", "v", 1.0),
    ("sink_gain", "", 1.0),
    ("sink_offset", "ua", 1e6),
    ("sink_curvature", "per_a", 1.0),
    ("sum_conductance", "ns", 1e9),
    ("mirror_pole_hz", "mhz", 1e-6),
    ("test_current_low", "ua", 1e6),
    ("test_current_high", "ua", 1e6),
    ("dac_charge", "fc", 1e15),
    ("dac_late_charge", "fc", 1e15),
    ("c1", "pf", 1e12),
    ("c2", "pf", 1e12),
    ("r2", "kohm", 1e-3),
    ("rz2", "kohm", 1e-3),
    ("ota1_gain", "", 1.0),
    ("ota2_gain", "", 1.0),
    ("ota1_unity_hz", "mhz", 1e-6),
    ("ota2_unity_hz", "mhz", 1e-6),
    ("s2_follow", "", 1.0),
    ("latch_offset", "mv", 1e3),
    ("reset_offset", "mv", 1e3),
    ("reset_gain", "ohm", 1.0),
    ("reset_curvature", "v_per_a2", 1.0),
    ("noise_white", "pa2", 1e24),
    ("noise_flicker", "pa2", 1e24),
    ("dac_sum_white", "pa2", 1e24),
    ("dac_sum_flicker", "pa2", 1e24),
    ("dac_sum_pole", "pa2", 1e24),
    ("dac_sum_pole_hz", "mhz", 1e-6),
    ("dac_sum_rise", "pa2", 1e24),
    ("dac_sum_rise_hz", "mhz", 1e-6),
]

# ngspice output that voids a run
FATAL = re.compile(r"^\s*error\b|aborted|timestep too small|no such vector|not available or has zero length"
                   r"|cannot open|could not find|^\s*meas\b.*failed", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class CharacteriseError(RuntimeError):
    """A block run failed or gave no usable figure."""


def finite(value, name):
    if not isinstance(value, float) or not math.isfinite(value):
        raise CharacteriseError("%s is not a finite number: %r" % (name, value))
    return value


# Fits

def parabola(points):
    """Coefficients (a, b, c) of y = a + b*x + c*x^2 through three points."""
    (x1, y1), (x2, y2), (x3, y3) = points
    if len({x1, x2, x3}) != 3:
        raise ValueError("parabola through points at the same x")
    c = ((y3 - y1) / (x3 - x1) - (y2 - y1) / (x2 - x1)) / (x3 - x2)
    b = (y2 - y1) / (x2 - x1) - c * (x1 + x2)
    return y1 - b * x1 - c * x1 * x1, b, c


def parabola_inverse(coefficients, y, near):
    """The x nearest to near where the parabola reaches y."""
    a, b, c = coefficients
    if c == 0 or abs(c * near * near) < 1e-12 * abs(b * near):
        return (y - a) / b
    discriminant = b * b - 4 * c * (a - y)
    if discriminant < 0:
        raise ValueError("the parabola never reaches %g" % y)
    roots = [(-b + sign * math.sqrt(discriminant)) / (2 * c) for sign in (1, -1)]
    return min(roots, key=lambda x: abs(x - near))


def noise_fit(frequencies, density):
    """White and flicker coefficients of S(f) = white + flicker/f.

    Least squares on the relative error, so that the white floor counts as much as the low end.
    """
    if len(frequencies) != len(density) or len(frequencies) < 3:
        raise ValueError("noise fit needs three or more matching points")
    s11 = s12 = s22 = r1 = r2 = 0.0
    for f, s in zip(frequencies, density):
        if f <= 0 or s <= 0:
            raise ValueError("noise fit needs positive frequencies and densities")
        u, v = 1.0 / s, 1.0 / (f * s)
        s11 += u * u
        s12 += u * v
        s22 += v * v
        r1 += u
        r2 += v
    determinant = s11 * s22 - s12 * s12
    if determinant <= 0:
        raise ValueError("noise fit is singular")
    white = (r1 * s22 - r2 * s12) / determinant
    flicker = (s11 * r2 - s12 * r1) / determinant
    return white, flicker


def noise_parts(frequencies, pole_hz, rise_hz):
    """Spectra of the DAC noise parts at unit amplitude: white, flicker, one pole and rise."""
    f = numpy.asarray(frequencies, dtype=float)
    return numpy.stack([numpy.ones_like(f), 1.0 / f, 1.0 / (1.0 + (f / pole_hz) ** 2),
                        f * f / (f * f + rise_hz * rise_hz)], axis=1)


def positive_fit(basis, density, columns):
    """Non-negative amplitudes of the columns that fit density with the least rms relative error."""
    scaled = basis / density[:, None]
    target = numpy.ones(len(density))
    best = None
    for count in range(1, len(columns) + 1):
        for subset in itertools.combinations(columns, count):
            amplitudes = numpy.linalg.lstsq(scaled[:, subset], target, rcond=None)[0]
            if numpy.any(amplitudes < 0):
                continue
            error = math.sqrt(float(numpy.mean((scaled[:, subset] @ amplitudes - 1.0) ** 2)))
            if best is None or error < best[0]:
                full = numpy.zeros(basis.shape[1])
                full[list(subset)] = amplitudes
                best = (error, full)
    return best


def corner_search(frequencies, density, columns):
    """Best fit over the pole and rise corners, on a log grid that narrows around the best point."""
    low, high = math.log10(frequencies[0]), math.log10(frequencies[-1])
    pole_log = rise_log = 0.5 * (low + high)
    span = 0.5 * (high - low)
    best = None
    for _ in range(6):
        poles = numpy.linspace(pole_log - span, pole_log + span, 13) if 2 in columns else [pole_log]
        rises = numpy.linspace(rise_log - span, rise_log + span, 13) if 3 in columns else [rise_log]
        for trial_pole in poles:
            for trial_rise in rises:
                pole = min(max(trial_pole, low), high)
                rise = min(max(trial_rise, low), high)
                if 2 in columns and 3 in columns and pole > rise:
                    continue
                found = positive_fit(noise_parts(frequencies, 10 ** pole, 10 ** rise), density, columns)
                if found is not None and (best is None or found[0] < best[0]):
                    best = (found[0], found[1], 10 ** pole, 10 ** rise)
        pole_log, rise_log = math.log10(best[2]), math.log10(best[3])
        span /= 3
    return best


def dac_noise_fit(frequencies, density):
    """Parts of S(f) = white + flicker/f + pole/(1 + (f/pole_hz)^2) + rise f^2/(f^2 + rise_hz^2).

    Least squares on the relative error with non-negative amplitudes. The one-pole and rise parts
    are kept only when each lowers the rms relative error by NOISE_PART_GAIN, so that a spectrum
    without them gives zero for both. Returns the parts and the rms and largest relative errors.
    """
    if len(frequencies) != len(density) or len(frequencies) < 8:
        raise ValueError("DAC noise fit needs eight or more matching points")
    f = numpy.asarray(frequencies, dtype=float)
    s = numpy.asarray(density, dtype=float)
    if not numpy.all(numpy.isfinite(f)) or not numpy.all(numpy.isfinite(s)):
        raise ValueError("DAC noise fit needs finite frequencies and densities")
    if numpy.any(f <= 0) or numpy.any(s <= 0) or numpy.any(numpy.diff(f) <= 0):
        raise ValueError("DAC noise fit needs rising positive frequencies and positive densities")

    # fit every choice of optional parts, then keep the fewest within NOISE_PART_GAIN of the best
    choices = {}
    for pole_on in (False, True):
        for rise_on in (False, True):
            columns = (0, 1) + ((2,) if pole_on else ()) + ((3,) if rise_on else ())
            choices[(pole_on, rise_on)] = corner_search(f, s, columns)
    if any(found is None for found in choices.values()):
        raise ValueError("DAC noise fit found no non-negative solution")
    least = min(found[0] for found in choices.values())
    ranked = sorted(choices.items(), key=lambda item: (sum(item[0]), item[1][0]))
    (pole_on, rise_on), (error, amplitudes, pole_hz, rise_hz) = next(
        item for item in ranked if item[1][0] <= least + NOISE_PART_GAIN)
    pole_on = pole_on and amplitudes[2] > 0
    rise_on = rise_on and amplitudes[3] > 0

    model = noise_parts(f, pole_hz, rise_hz) @ amplitudes
    return {"white": float(amplitudes[0]), "flicker": float(amplitudes[1]),
            "pole": float(amplitudes[2]) if pole_on else 0.0, "pole_hz": float(pole_hz) if pole_on else 0.0,
            "rise": float(amplitudes[3]) if rise_on else 0.0, "rise_hz": float(rise_hz) if rise_on else 0.0,
            "rms_error": error, "largest_error": float(numpy.max(numpy.abs(model / s - 1.0)))}


def dac_noise_density(fit, frequencies):
    """The fitted DAC noise spectrum at the given frequencies."""
    total = []
    for f in frequencies:
        value = fit["white"] + fit["flicker"] / f
        if fit["pole"] > 0:
            value += fit["pole"] / (1.0 + (f / fit["pole_hz"]) ** 2)
        if fit["rise"] > 0:
            value += fit["rise"] * f * f / (f * f + fit["rise_hz"] ** 2)
        total.append(value)
    return total


def crossing(frequencies, values, level, last=False):
    """Frequency where values fall through level, interpolated on log frequency."""
    found = None
    for k in range(1, len(values)):
        if values[k - 1] >= level > values[k]:
            f1, f2 = math.log(frequencies[k - 1]), math.log(frequencies[k])
            fraction = (values[k - 1] - level) / (values[k - 1] - values[k])
            found = math.exp(f1 + fraction * (f2 - f1))
            if not last:
                return found
    if found is None:
        raise ValueError("no fall through %g" % level)
    return found


def value_at(frequencies, values, frequency):
    """values interpolated at frequency on log frequency."""
    for k in range(1, len(frequencies)):
        if frequencies[k - 1] <= frequency <= frequencies[k]:
            f1, f2 = math.log(frequencies[k - 1]), math.log(frequencies[k])
            fraction = (math.log(frequency) - f1) / (f2 - f1)
            return values[k - 1] + fraction * (values[k] - values[k - 1])
    raise ValueError("%g Hz is outside the sweep" % frequency)


def s2_follow(out1, s2, out2, gain):
    """S2's share of OUT1's swing, 1/(1 + gm2 R2), from the swings of OUT1, S2 and OUT2.

    The swings are phasors against VCM2. R2's current (OUT1 - S2)/R2 reaches OUT2 through Rz2 and
    C2, and OTA2 sinks it as gm2 (S2 - VCM2) + (OUT2 - VCM2) gm2/A2.
    """
    across = s2 + out2 / gain
    if abs(across) == 0 or abs(out1) == 0:
        raise ValueError("S2 follow needs a swing at OUT1 and across OTA2")
    transconductance_r2 = ((out1 - s2) / across).real
    if transconductance_r2 <= -1:
        raise ValueError("gm2 R2 of %g is not physical" % transconductance_r2)
    return 1.0 / (1.0 + transconductance_r2)


def latch_offset(inputs, bits):
    """Input where the decisions turn from 0 to 1, midway between the nearest of each."""
    if len(inputs) != len(bits) or not inputs:
        raise ValueError("latch offset needs one decision per input")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("latch decisions must be 0 or 1")
    zeros = [x for x, bit in zip(inputs, bits) if bit == 0]
    ones = [x for x, bit in zip(inputs, bits) if bit == 1]
    if not zeros or not ones:
        raise ValueError("the inputs never crossed the latch's threshold")
    highest_zero, lowest_one = max(zeros), min(ones)
    if highest_zero >= lowest_one:
        raise ValueError("the decisions are not ordered by input: 0 at %g, 1 at %g"
                         % (highest_zero, lowest_one))
    return 0.5 * (highest_zero + lowest_one)


# ngspice runs and their output

def parse_figures(text, required=()):
    """Figures printed as 'name = number'; raises on an ngspice error or a missing figure."""
    figures = {}
    for line_text in text.splitlines():
        if FATAL.search(line_text):
            raise CharacteriseError("ngspice: " + line_text.strip())
        match = FIGURE.match(line_text)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CharacteriseError("garbled figure: " + line_text.strip())
    missing = [name for name in required if name not in figures]
    if missing:
        raise CharacteriseError("missing figures: " + ", ".join(missing))
    for name in required:
        finite(figures[name], name)
    return figures


def read_table(path, columns, rows):
    """Columns of a wrdata file written with one scale and named vectors."""
    if not os.path.isfile(path):
        raise CharacteriseError("missing data file " + path)
    with open(path) as handle:
        lines = [text.split() for text in handle if text.strip()]
    if not lines or lines[0][0] != "frequency":
        raise CharacteriseError("%s has no header line" % path)
    table = []
    for fields in lines[1:]:
        if len(fields) != columns:
            raise CharacteriseError("%s: garbled line %r" % (path, " ".join(fields)))
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CharacteriseError("%s: garbled line %r" % (path, " ".join(fields)))
        if not all(math.isfinite(value) for value in values):
            raise CharacteriseError("%s: value not finite in %r" % (path, " ".join(fields)))
        table.append(values)
    if len(table) != rows:
        raise CharacteriseError("%s holds %d rows, %d expected" % (path, len(table), rows))
    return [list(column) for column in zip(*table)]


def spiceinit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharacteriseError("PDK_ROOT is not set")
    osdi = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        path = os.path.join(osdi, model + ".osdi")
        if not os.path.isfile(path):
            raise CharacteriseError("missing model " + path)
        lines.append("osdi " + path)
    return "\n".join(lines) + "\n"


def run_deck(name, work_dir, header, netlist):
    """Run one deck in its own folder and return its figures."""
    folder = os.path.join(work_dir, name)
    os.makedirs(folder, exist_ok=True)
    for stale in os.listdir(folder):
        os.remove(os.path.join(folder, stale))
    shutil.copy(header, os.path.join(folder, "header.spice"))
    shutil.copy(netlist, os.path.join(folder, "cells.spice"))
    shutil.copy(os.path.join(DECK_DIR, name + ".sp"), os.path.join(folder, name + ".sp"))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())

    print("running %s" % name, flush=True)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = simulate_deck(name, folder, environment)
    if result.returncode != 0:
        # Run a failed deck once more with a 1 TOhm shunt on every node. A loop filter far off its
        # values can drive the operating point where a resistor's internal node floats, and the
        # shunt moves no figure by more than its picoamperes.
        print("rerunning %s with a shunt on every node" % name, flush=True)
        os.replace(os.path.join(folder, name + ".log"), os.path.join(folder, name + ".failed.log"))
        deck = os.path.join(folder, name + ".sp")
        with open(deck) as handle:
            text = handle.read()
        with open(deck, "w") as handle:
            handle.write(text.replace("\n.control", "\n.option rshunt=1e12\n.control", 1))
        result = simulate_deck(name, folder, environment)
    if result.returncode != 0:
        raise CharacteriseError("ngspice ended with %d on %s" % (result.returncode, name))
    try:
        return parse_figures(result.stdout, REQUIRED[name])
    except CharacteriseError as error:
        raise CharacteriseError("%s: %s (log in %s)" % (name, error, folder))


def simulate_deck(name, folder, environment):
    """One ngspice run of a block deck in its folder, its output kept in the deck's log."""
    try:
        # Keep ngspice's notes apart: its stdout is block-buffered into the pipe, so a note on stderr
        # (gmin stepping, for one) could land inside a printed figure's line.
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                timeout=DECK_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CharacteriseError("%s ran past %d s" % (name, DECK_TIMEOUT))
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout)
        handle.write("\n* ngspice's messages\n" + result.stderr)
    return result


def check_range(name, value, low, high):
    if not low <= value <= high:
        raise CharacteriseError("%s = %g lies outside %g to %g" % (name, value, low, high))


# Parameters from the figures

def characterise(out_path, work_dir, header=None, netlist=None, details=None):
    """Run the blocks at the corner in header, write the parameter file and return its values.

    details, when given, receives the figures that check the parameters.
    """
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not os.path.isfile(header):
        raise CharacteriseError("no corner header (SIGNOFF_HEADER)")
    if not netlist or not os.path.isfile(netlist):
        raise CharacteriseError("no cell netlist (SIGNOFF_NETLIST)")
    os.makedirs(work_dir, exist_ok=True)
    figures = {name: run_deck(name, work_dir, header, netlist) for name in DECKS}
    filter_, input_, dac, dac_loop, front = (figures[name] for name in DECKS[:5])
    extra = {} if details is None else details

    # check the operating points
    check_range("iref_a", input_["iref_a"], 12.4e-6, 12.6e-6)
    check_range("sum_error_v", front["sum_error_v"], -5e-3, 5e-3)
    check_range("sum_error_dac_v", front["sum_error_dac_v"], -5e-3, 5e-3)
    check_range("out1_error_v", front["out1_error_v"], -10e-3, 10e-3)
    check_range("out2_error_v", front["out2_error_v"], -10e-3, 10e-3)
    check_range("sum_offset_v", dac_loop["sum_offset_v"], -10e-3, 10e-3)

    params = {"period": PERIOD, "high_time": HIGH_TIME, "vdd": input_["vdd_v"],
              "vcm1": input_["vcm1_v"], "vcm2": input_["vcm2_v"]}

    # fit the sink line, its bow and the test currents
    points = [(20e-6, input_["sink_20u_a"]), (100e-6, input_["sink_100u_a"]),
              (180e-6, input_["sink_180u_a"])]
    curve = parabola(points)
    params.update(sink_offset=curve[0], sink_gain=curve[1], sink_curvature=curve[2],
                  sum_conductance=input_["sum_conductance_s"])

    # fit OUT1's reset state above VCM1, which the reset switch's drop moves with the sink current
    reset = figures["reset"]
    check_range("reset_sum_error_v", reset["reset_sum_error_v"], -10e-3, 10e-3)
    curve_reset = parabola([(20e-6, reset["reset_20u_v"]), (100e-6, reset["reset_100u_v"]),
                            (180e-6, reset["reset_180u_v"])])
    params.update(reset_offset=curve_reset[0], reset_gain=curve_reset[1], reset_curvature=curve_reset[2])
    # Test mode loads VBP with the test units, so its DAC runs below normal mode's. Refer the test
    # sink to normal mode's DAC, so that the test current gives test mode's density in the model.
    for level, nominal in (("low", 20e-6), ("high", 180e-6)):
        sink = input_["sink_test_%s_a" % level]
        same_density = sink * input_["dac_normal_a"] / input_["dac_test_%s_a" % level]
        params["test_current_" + level] = parabola_inverse(curve, same_density, nominal)
        extra["test_current_%s_same_sink_ua" % level] = 1e6 * parabola_inverse(curve, sink, nominal)

    # find the mirror pole
    rows = int(input_["mirror_ac_points"])
    frequency, magnitude = read_table(os.path.join(work_dir, "input", "mirror_ac.txt"), 2, rows)
    relative_db = [20 * math.log10(value / magnitude[0]) for value in magnitude]
    params["mirror_pole_hz"] = crossing(frequency, relative_db, -3.0)

    # take the DAC and loop filter values
    params.update(dac_charge=dac["dac_charge_c"], c1=filter_["c1_f"], c2=filter_["c2_f"],
                  r2=filter_["r2_ohm"], rz2=filter_["rz2_ohm"])

    # read the OTA gains at 100 Hz, above the servos' LC resonance and below the OTAs' first poles
    for ota in ("ota1", "ota2"):
        rows = int(front["%s_ac_points" % ota])
        frequency, loop_db, gain_magnitude = read_table(
            os.path.join(work_dir, "frontend", "%s_ac.txt" % ota), 3, rows)
        params[ota + "_gain"] = value_at(frequency, gain_magnitude, 100.0)
        extra[ota + "_gain_8mhz"] = value_at(frequency, gain_magnitude, 8e6)
        params[ota + "_unity_hz"] = crossing(frequency, loop_db, 0.0, last=True)

    # Take the late charge where the model integrates it, on C1 with OTA1 in place. Besides the
    # steering switch's tail, it holds the charge that SUM's capacitance gives up after the pulse.
    params["dac_late_charge"] = params["c1"] * dac_loop["late_c1_loop_v"]
    extra["dac_late_charge_held_fc"] = 1e15 * dac["dac_late_charge_c"]
    extra["dac_late_charge_sum_fc"] = 1e15 * dac_loop["late_sum_loop_c"]

    # find how far S2 follows OUT1, well below OTA2's own poles
    rows = int(front["ota2_follow_points"])
    frequency, *swing = read_table(os.path.join(work_dir, "frontend", "ota2_follow.txt"), 7, rows)
    out1, s2, out2 = (complex(value_at(frequency, swing[2 * k], FOLLOW_HZ),
                              value_at(frequency, swing[2 * k + 1], FOLLOW_HZ)) for k in range(3))
    params["s2_follow"] = s2_follow(out1, s2, out2, params["ota2_gain"])

    # find the latch threshold
    inputs = [front["latch_input_%d" % k] for k in range(LATCH_CLOCKS)]
    bits = [int(front["latch_bit_%d" % k]) for k in range(LATCH_CLOCKS)]
    if any(abs(x) > 0.05 for x in inputs):
        raise CharacteriseError("latch input left +-50 mV, a measure failed")
    params["latch_offset"] = latch_offset(inputs, bits)

    # fit the noise
    noise, fit = noise_parameters(os.path.join(work_dir, "frontend"), front)
    params.update(noise)
    extra["dac_sum_fit_rms_error_pct"] = 100 * fit["rms_error"]
    extra["dac_sum_fit_largest_error_pct"] = 100 * fit["largest_error"]

    # Pass on what the blocks measure, even far from the design values, so that a circuit fault
    # shows in the model's figures instead of stopping the run
    check_range("c1", params["c1"], 0.0, 1e-9)
    check_range("c2", params["c2"], 0.0, 1e-9)
    check_range("dac_charge", params["dac_charge"], 0.0, 1e-9)
    check_range("dac_late_charge", params["dac_late_charge"], 0.0, params["dac_charge"])
    check_range("s2_follow", params["s2_follow"], 0.0, 1.0)
    check_range("r2", params["r2"], 0.0, 1e9)
    check_range("rz2", params["rz2"], 0.0, 1e9)

    # A negative noise fit would silence that source in the model
    for name in ("noise_white", "noise_flicker", "dac_sum_white", "dac_sum_flicker", "dac_sum_pole",
                 "dac_sum_rise"):
        check_range(name, params[name], 0.0, 1.0)
    for name in ("dac_sum_pole", "dac_sum_rise"):
        if params[name] > 0:
            check_range(name + "_hz", params[name + "_hz"], 1.0, 1e10)
    for name, value in params.items():
        finite(float(value), name)

    write_params(out_path, params, os.environ.get("SIGNOFF_CORNER", "unnamed"))
    extra["dac_high_time_ns"] = 1e9 * dac["high_time_s"]
    extra["strobe_delay_ns"] = 1e9 * dac["strobe_delay_s"]
    extra["dac_current_ua"] = 1e6 * input_["dac_normal_a"]
    extra["ota2_offset_mv"] = 1e3 * front["ota2_offset_v"]
    extra["dac_charge_loop_fc"] = 1e15 * dac_loop["dac_charge_loop_c"]
    extra["loop_sum_offset_mv"] = 1e3 * dac_loop["sum_offset_v"]
    extra["loop_sum_swing_mv"] = 1e3 * dac_loop["sum_swing_v"]

    # predict the densities, with the held and the in-loop charge
    for level, current in (("20u", 20e-6), ("180u", 180e-6)):
        sink = params["sink_offset"] + params["sink_gain"] * current + params["sink_curvature"] * current ** 2
        extra["density_" + level] = sink * PERIOD / params["dac_charge"]
        extra["density_%s_loop_charge" % level] = sink * PERIOD / dac_loop["dac_charge_loop_c"]
    return params


def noise_parameters(folder, front):
    """Noise parameters from the front end's three .noise runs, and the DAC fit's details."""
    spectra = {}
    for name in ("noise_dump", "noise_dump_sum", "noise_on_sum"):
        rows = int(front[name + "_points"])
        spectra[name] = read_table(os.path.join(folder, name + ".txt"), 2, rows)
    frequency = spectra["noise_dump"][0]
    if any(spectra[name][0] != frequency for name in spectra):
        raise CharacteriseError("the noise runs have different frequencies")

    # fit the input path's noise at IIN in the band
    band = [k for k, f in enumerate(frequency) if f <= NOISE_BAND_HZ]
    dump_psd = [spectra["noise_dump"][1][k] ** 2 for k in band]
    params = {}
    params["noise_white"], params["noise_flicker"] = noise_fit([frequency[k] for k in band], dump_psd)

    # fit the DAC's noise at SUM over the whole sweep, as the excess of the DAC-on spectrum
    dac_psd = [b * b - a * a for a, b in zip(spectra["noise_dump_sum"][1], spectra["noise_on_sum"][1])]
    try:
        fit = dac_noise_fit(frequency, dac_psd)
    except ValueError as error:
        raise CharacteriseError("DAC noise fit: %s" % error)
    for part in ("white", "flicker", "pole", "pole_hz", "rise", "rise_hz"):
        params["dac_sum_" + part] = fit[part]
    return params, fit


def write_params(path, params, corner):
    names = [name for name, _, _ in PRINTED]
    with open(path, "w") as handle:
        handle.write("# yelmon loop model parameters from block runs at corner %s\n" % corner)
        for name in names:
            handle.write("%s %.10g\n" % (name, params[name]))


def printed(params):
    """The parameters as figure lines in convenient units."""
    lines = []
    for name, unit, scale in PRINTED:
        label = name[:-3] if name.endswith("_hz") and unit == "mhz" else name
        suffix = "_" + unit if unit else ""
        lines.append("%s%s = %.8g" % (label, suffix, params[name] * scale))
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: characterise.py OUTFILE", file=sys.stderr)
        return 2
    out_path = os.path.abspath(argv[1])
    work_dir = os.path.join(os.path.dirname(out_path), "characterise")
    details = {}
    try:
        params = characterise(out_path, work_dir, details=details)
    except (CharacteriseError, ValueError) as error:
        print("characterise: " + str(error), file=sys.stderr)
        return 1

    # report in convenient units
    # signoff reads no dotted name and shows these under the bench's own name, as params.NAME.
    for line in printed(params):
        print(line)
    for name, value in details.items():
        print("%s = %.8g" % (name, value))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("ngspice_cpu_s = %.1f" % (usage.ru_utime + usage.ru_stime))
    print("wrote " + out_path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
