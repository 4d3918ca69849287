"""Known-answer tests of the loop model's parameter fits."""

import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import characterise  # noqa: E402


def test_parabola_through_three_points():
    def curve(x):
        return 3.125e-6 + 0.125 * x - 0.5 * x * x

    points = [(x, curve(x)) for x in (20e-6, 100e-6, 180e-6)]
    a, b, c = characterise.parabola(points)
    assert a == pytest.approx(3.125e-6, rel=1e-9)
    assert b == pytest.approx(0.125, rel=1e-9)
    assert c == pytest.approx(-0.5, rel=1e-6)


def test_parabola_inverse_picks_the_root_near_the_guess():
    coefficients = (1.0, -3.0, 1.0)
    assert characterise.parabola_inverse(coefficients, 1.0, 2.5) == pytest.approx(3.0)
    assert characterise.parabola_inverse(coefficients, 1.0, 0.2) == pytest.approx(0.0, abs=1e-12)


def test_parabola_inverse_of_a_straight_line():
    assert characterise.parabola_inverse((3.125e-6, 0.125, 0.0), 5.625e-6, 20e-6) == \
        pytest.approx(20e-6, rel=1e-12)


def test_noise_fit_recovers_white_and_flicker():
    frequencies = [150 * 10 ** (k / 20) for k in range(50)]
    density = [2.6e-22 + 1.25e-18 / f for f in frequencies]
    white, flicker = characterise.noise_fit(frequencies, density)
    assert white == pytest.approx(2.6e-22, rel=1e-9)
    assert flicker == pytest.approx(1.25e-18, rel=1e-9)


def test_noise_fit_of_white_noise_alone():
    frequencies = [150.0, 1e3, 1e4, 39e3]
    white, flicker = characterise.noise_fit(frequencies, [4e-22] * 4)
    assert white == pytest.approx(4e-22, rel=1e-9)
    assert abs(flicker) < 1e-30


def test_noise_fit_rejects_a_negative_density():
    with pytest.raises(ValueError):
        characterise.noise_fit([150.0, 1e3, 1e4], [1e-22, -1e-22, 1e-22])


SWEEP = [150 * 10 ** (k / 20) for k in range(117)]


def dac_spectrum(white, flicker, pole=0.0, pole_hz=1.0, rise=0.0, rise_hz=1.0):
    return [white + flicker / f + pole / (1 + (f / pole_hz) ** 2) + rise * f * f / (f * f + rise_hz ** 2)
            for f in SWEEP]


def test_dac_noise_fit_recovers_every_part():
    print("DAC noise fit of a spectrum built from known parts, 150 Hz to 100 MHz")
    density = dac_spectrum(8.4e-24, 1.28e-19, 4.2e-23, 1.4e5, 3.5e-23, 1.8e7)
    fit = characterise.dac_noise_fit(SWEEP, density)
    assert fit["white"] == pytest.approx(8.4e-24, rel=0.03)
    assert fit["flicker"] == pytest.approx(1.28e-19, rel=0.03)
    assert fit["pole"] == pytest.approx(4.2e-23, rel=0.03)
    assert fit["pole_hz"] == pytest.approx(1.4e5, rel=0.03)
    assert fit["rise"] == pytest.approx(3.5e-23, rel=0.03)
    assert fit["rise_hz"] == pytest.approx(1.8e7, rel=0.03)
    assert fit["largest_error"] < 0.01


def test_dac_noise_fit_recovers_parts_under_ripple():
    print("the same spectrum with a 2% ripple, as a block run's spectrum may have")
    clean = dac_spectrum(8.4e-24, 1.28e-19, 4.2e-23, 1.4e5, 3.5e-23, 1.8e7)
    density = [s * (1 + 0.02 * math.sin(1.7 * k)) for k, s in enumerate(clean)]
    fit = characterise.dac_noise_fit(SWEEP, density)
    for part, value in (("white", 8.4e-24), ("flicker", 1.28e-19), ("pole", 4.2e-23),
                        ("pole_hz", 1.4e5), ("rise", 3.5e-23), ("rise_hz", 1.8e7)):
        assert fit[part] == pytest.approx(value, rel=0.05), part


def test_dac_noise_fit_invents_no_pole():
    print("a white and flicker spectrum must give no pole and no rise")
    fit = characterise.dac_noise_fit(SWEEP, dac_spectrum(8.4e-24, 1.28e-19))
    assert fit["white"] == pytest.approx(8.4e-24, rel=0.01)
    assert fit["flicker"] == pytest.approx(1.28e-19, rel=0.01)
    assert fit["pole"] == 0.0 and fit["pole_hz"] == 0.0
    assert fit["rise"] == 0.0 and fit["rise_hz"] == 0.0


def test_dac_noise_fit_of_a_pole_without_a_rise():
    print("a spectrum with a pole and no rise keeps the pole alone")
    fit = characterise.dac_noise_fit(SWEEP, dac_spectrum(8.4e-24, 1.28e-19, 4.2e-23, 1.4e5))
    assert fit["pole"] == pytest.approx(4.2e-23, rel=0.03)
    assert fit["pole_hz"] == pytest.approx(1.4e5, rel=0.03)
    assert fit["rise"] == 0.0


@pytest.mark.parametrize("change", ["negative", "nan", "short", "unequal", "unordered"])
def test_dac_noise_fit_rejects_bad_input(change):
    print(f"DAC noise fit of a {change} spectrum must raise")
    frequencies = list(SWEEP)
    density = dac_spectrum(8.4e-24, 1.28e-19, 4.2e-23, 1.4e5)
    if change == "negative":
        density[40] = -1e-24
    elif change == "nan":
        density[40] = float("nan")
    elif change == "short":
        frequencies, density = frequencies[:5], density[:5]
    elif change == "unequal":
        density = density[:-1]
    else:
        frequencies[40], frequencies[41] = frequencies[41], frequencies[40]
    with pytest.raises(ValueError):
        characterise.dac_noise_fit(frequencies, density)


def write_noise_runs(folder, quiet_dac=False, drop=None, garble=None):
    dump = [math.sqrt(2.6e-22 + 1.26e-18 / f) for f in SWEEP]
    dump_sum = [0.125 * value for value in dump]
    dac = dac_spectrum(8.4e-24, 1.28e-19, 4.2e-23, 1.4e5, 3.5e-23, 1.8e7)
    on_sum = [math.sqrt(a * a + d) for a, d in zip(dump_sum, dac)]
    if quiet_dac:
        on_sum = [0.9 * a for a in dump_sum]
    for name, values in (("noise_dump", dump), ("noise_dump_sum", dump_sum), ("noise_on_sum", on_sum)):
        if name == drop:
            continue
        lines = [" frequency  %s_density" % name]
        lines += [" %.9e  %.9e" % (f, v) for f, v in zip(SWEEP, values)]
        if name == garble:
            lines[60] = " %.9e  1.2e-1x" % SWEEP[59]
        (folder / (name + ".txt")).write_text("\n".join(lines) + "\n")
    return {name + "_points": float(len(SWEEP)) for name in ("noise_dump", "noise_dump_sum", "noise_on_sum")}


def test_noise_parameters_from_the_runs(tmp_path):
    print("noise parameters from three written .noise runs")
    points = write_noise_runs(tmp_path)
    params, fit = characterise.noise_parameters(str(tmp_path), points)
    assert params["noise_white"] == pytest.approx(2.6e-22, rel=1e-6)
    assert params["noise_flicker"] == pytest.approx(1.26e-18, rel=1e-6)
    assert params["dac_sum_white"] == pytest.approx(8.4e-24, rel=0.03)
    assert params["dac_sum_pole_hz"] == pytest.approx(1.4e5, rel=0.03)
    assert params["dac_sum_rise_hz"] == pytest.approx(1.8e7, rel=0.03)


@pytest.mark.parametrize("fault", ["missing", "garbled", "below the dump state"])
def test_noise_parameters_fail_on_bad_runs(tmp_path, fault):
    print(f"a {fault} DAC-on run must stop the parameter extraction")
    if fault == "missing":
        points = write_noise_runs(tmp_path, drop="noise_on_sum")
    elif fault == "garbled":
        points = write_noise_runs(tmp_path, garble="noise_on_sum")
    else:
        points = write_noise_runs(tmp_path, quiet_dac=True)
    with pytest.raises(characterise.CharacteriseError):
        characterise.noise_parameters(str(tmp_path), points)


def test_crossing_of_a_single_pole_loop():
    # |T| = 1000/sqrt(1 + (f/10 kHz)^2) crosses unity near 10 MHz
    frequencies = [10 ** (k / 20) for k in range(200)]
    gain_db = [20 * math.log10(1000 / math.sqrt(1 + (f / 1e4) ** 2)) for f in frequencies]
    unity = characterise.crossing(frequencies, gain_db, 0.0, last=True)
    assert unity == pytest.approx(1e7, rel=0.01)


def test_crossing_takes_the_first_or_the_last_fall():
    frequencies = [1.0, 10.0, 100.0, 1000.0, 10000.0]
    values = [1.0, -1.0, 1.0, 1.0, -1.0]
    assert characterise.crossing(frequencies, values, 0.0) == pytest.approx(math.sqrt(10.0))
    assert characterise.crossing(frequencies, values, 0.0, last=True) == \
        pytest.approx(math.sqrt(1e7))


def test_crossing_ignores_a_rise():
    with pytest.raises(ValueError):
        characterise.crossing([1.0, 10.0, 100.0], [-1.0, 1.0, 2.0], 0.0)


def test_value_at_interpolates_on_log_frequency():
    assert characterise.value_at([10.0, 1000.0], [2.0, 4.0], 100.0) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        characterise.value_at([10.0, 1000.0], [2.0, 4.0], 1e4)


def test_latch_offset_from_a_ramp():
    inputs = [-5e-3 + 0.25e-3 * k for k in range(40)]
    bits = [1 if x > -2.2e-3 else 0 for x in inputs]
    offset = characterise.latch_offset(inputs, bits)
    assert offset == pytest.approx(-2.125e-3, abs=1e-9)


def test_latch_offset_keeps_its_sign():
    inputs = [-1e-3, 0.0, 1e-3, 2e-3, 3e-3]
    assert characterise.latch_offset(inputs, [0, 0, 0, 1, 1]) == pytest.approx(1.5e-3)


def test_latch_offset_needs_a_crossing():
    with pytest.raises(ValueError):
        characterise.latch_offset([1e-3, 2e-3], [0, 0])


def test_latch_offset_rejects_unordered_decisions():
    with pytest.raises(ValueError):
        characterise.latch_offset([0.0, 1e-3, 2e-3, 3e-3], [0, 1, 0, 1])


def test_figures_are_read_from_ngspice_output():
    text = "Doing analysis at TEMP = 27\nc1_f = 1.5035e-11\nlatch_bit_3 = 1\nq = 1 from= 2\n"
    figures = characterise.parse_figures(text, ["c1_f", "latch_bit_3"])
    assert figures["c1_f"] == pytest.approx(1.5035e-11)
    assert figures["latch_bit_3"] == 1.0
    assert "q" not in figures


def test_missing_figure_raises():
    with pytest.raises(characterise.CharacteriseError):
        characterise.parse_figures("c1_f = 1.5e-11\n", ["c1_f", "c2_f"])


def test_garbled_figure_raises():
    with pytest.raises(characterise.CharacteriseError):
        characterise.parse_figures("c1_f = 1.5e-1x\n", ["c1_f"])


def test_nan_figure_raises():
    with pytest.raises(characterise.CharacteriseError):
        characterise.parse_figures("c1_f = nan\n", ["c1_f"])


def test_ngspice_error_raises():
    text = "c1_f = 1.5e-11\nError: measure  q_none  :  failed\n"
    with pytest.raises(characterise.CharacteriseError):
        characterise.parse_figures(text, ["c1_f"])


def test_failed_measure_raises():
    text = " meas tran q_at find v(ql) at=1.9e-06 failed!\nlatch_bit_3 = 1\n"
    with pytest.raises(characterise.CharacteriseError):
        characterise.parse_figures(text, ["latch_bit_3"])


def test_timestep_failure_raises():
    text = "doAnalyses: TRAN:  Timestep too small; time = 1e-07\nc1_f = 1.5e-11\n"
    with pytest.raises(characterise.CharacteriseError):
        characterise.parse_figures(text, ["c1_f"])


def test_table_is_read(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency  loop_db  gain_mag\n 1.0e+00  3.0e+01  5.1e+03\n 1.0e+01  2.0e+01  5.0e+03\n")
    frequency, loop_db, gain = characterise.read_table(str(path), 3, 2)
    assert frequency == [1.0, 10.0]
    assert loop_db == [30.0, 20.0]
    assert gain == [5100.0, 5000.0]


def test_missing_table_raises(tmp_path):
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_table(str(tmp_path / "absent.txt"), 2, 1)


def test_short_table_raises(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency  sink_mag\n 1.0e+03  1.2e-01\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_table(str(path), 2, 2)


def test_garbled_table_raises(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency  sink_mag\n 1.0e+03  1.2e-01\n 2.0e+03\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_table(str(path), 2, 2)


def test_table_without_header_raises(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1.0e+03  1.2e-01\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_table(str(path), 2, 1)


def test_missing_corner_files_raise(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(characterise.CharacteriseError):
        characterise.characterise(str(tmp_path / "params.txt"), str(tmp_path / "work"))


def test_failed_ngspice_run_raises(tmp_path, monkeypatch):
    # a stand-in ngspice that prints one figure and fails
    tool = tmp_path / "bin"
    tool.mkdir()
    fake = tool / "ngspice"
    fake.write_text("#!/bin/sh\necho 'c1_f = 1.5e-11'\nexit 1\n")
    fake.chmod(0o755)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("PATH", str(tool) + os.pathsep + os.environ["PATH"])
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    with pytest.raises(characterise.CharacteriseError):
        characterise.characterise(str(tmp_path / "params.txt"), str(tmp_path / "work"),
                                  header=str(header), netlist=str(netlist))
    assert not (tmp_path / "params.txt").exists()


def follow_swings(follow, gain=19.8, ratio=0.6, charge=0.3 - 0.2j):
    """OUT1, S2 and OUT2 swings of the second integrator with OTA2 as a transconductor."""
    out1 = 1.0 + 0.0j
    out2 = -((ratio - (1 + ratio) * follow) * out1 + charge) / (1 + (1 + ratio) * (1 - follow) / gain)
    s2 = follow * out1 - (1 - follow) * out2 / gain
    return out1, s2, out2


@pytest.mark.parametrize("follow", [0.04, 0.08])
def test_s2_follow_recovers_gm2_r2(follow):
    print(f"S2 follows OUT1 by {follow}")
    out1, s2, out2 = follow_swings(follow)
    assert characterise.s2_follow(out1, s2, out2, 19.8) == pytest.approx(follow, rel=1e-9)


def test_s2_follow_needs_the_output_term():
    print("S2's swing alone over OUT1's is not the follow figure")
    out1, s2, out2 = follow_swings(0.04)
    assert abs(s2 / out1) > 0.055
    assert characterise.s2_follow(out1, s2, out2, 19.8) < 0.045


def test_s2_follow_without_a_swing_raises():
    print("no swing across OTA2 must raise")
    with pytest.raises(ValueError):
        characterise.s2_follow(1.0 + 0j, 0.0 + 0j, 0.0 + 0j, 19.8)


DAC_CONTROL = open(os.path.join(characterise.DECK_DIR, "dac.sp")).read()
DAC_CONTROL = DAC_CONTROL[DAC_CONTROL.index(".control"):DAC_CONTROL.index(".endc") + len(".endc")]

# A stand-in DAC: the bench's current into SUM less 62.5 uA pulses of 25 ns from 301 ns, each
# ending 0.955 ns after the strobe, where CLKS crosses mid-supply as CLK falls
DAC_STAND_IN = """* stand-in DAC for the measures of the dac deck
.param vdd=1.2
vclk clk 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
%s
vsumx sumx 0 0
vsum sumx sum 0
iload sum 0 dc 10u
idac 0 sum pulse(0 62.5u 301n 10p 10p 24.99n 50n)
.tran 0.1n 600n 0 20p
"""


def run_stand_in(tmp_path, name, text):
    deck = tmp_path / (name + ".sp")
    deck.write_text(text + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    return characterise.parse_figures(result.stdout + result.stderr, characterise.REQUIRED[name])


def run_dac_measures(tmp_path, strobe):
    return run_stand_in(tmp_path, "dac", DAC_STAND_IN % strobe + DAC_CONTROL)


def test_late_charge_of_a_known_pulse(tmp_path):
    print("a pulse that ends 0.955 ns after the strobe leaves 59.7 fC for after it")
    figures = run_dac_measures(tmp_path, "bclks clks 0 v={vdd} - v(clk)")
    assert figures["dac_charge_c"] == pytest.approx(62.5e-6 * 25e-9, rel=1e-3)
    assert figures["dac_late_charge_c"] == pytest.approx(62.5e-6 * 0.955e-9, rel=0.01)
    assert figures["strobe_delay_s"] == pytest.approx(50e-12, abs=5e-12)


def test_late_charge_without_a_strobe_raises(tmp_path):
    print("a deck whose strobe never rises must raise")
    with pytest.raises(characterise.CharacteriseError):
        run_dac_measures(tmp_path, "vclks clks 0 0")


DAC_LOOP_CONTROL = open(os.path.join(characterise.DECK_DIR, "dac_loop.sp")).read()
DAC_LOOP_CONTROL = DAC_LOOP_CONTROL[DAC_LOOP_CONTROL.index(".control"):
                                    DAC_LOOP_CONTROL.index(".endc") + len(".endc")]

# A stand-in first integrator: SUM held, 15 pF to OUT1, and 62.5 uA pulses of 25 ns out of OUT1 in
# every other clock from 51 ns, each ending 0.95 ns after the clock's falling edge
DAC_LOOP_STAND_IN = """* stand-in integrator for the measures of the dac_loop deck
vclk clk 0 pulse(0 1.2 0 100p 100p 24.9n 50n)
vsum sum 0 0.4
vvcm1 vcm1 0 0.4
c1 sum out1 15p
r1 out1 0 1g
vdac pulse_node out1 0
idac pulse_node 0 pulse(0 %s 51n 10p 10p 24.99n 100n)
"""


def run_dac_loop_measures(tmp_path, current):
    return run_stand_in(tmp_path, "dac_loop", DAC_LOOP_STAND_IN % current + DAC_LOOP_CONTROL)


def test_late_charge_on_c1_of_a_known_pulse(tmp_path):
    print("a pulse that ends 0.95 ns after the strobe leaves 59.4 fC, 3.96 mV on 15 pF, for after it")
    figures = run_dac_loop_measures(tmp_path, "62.5u")
    assert figures["dac_charge_loop_c"] == pytest.approx(62.5e-6 * 25e-9, rel=0.01)
    assert figures["late_sum_loop_c"] == pytest.approx(62.5e-6 * 0.95e-9, rel=0.03)
    assert figures["late_c1_loop_v"] == pytest.approx(62.5e-6 * 0.95e-9 / 15e-12, rel=0.03)


def test_late_charge_on_c1_keeps_its_sign(tmp_path):
    print("a pulse of the other sign gives a negative late charge")
    figures = run_dac_loop_measures(tmp_path, "-62.5u")
    assert figures["late_c1_loop_v"] == pytest.approx(-62.5e-6 * 0.95e-9 / 15e-12, rel=0.03)
