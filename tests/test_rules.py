"""Known-answer tests of the LU.b and wide-metal rule checks."""

import math
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

HERE = os.path.dirname(__file__)
RULES = os.path.join(HERE, "..", "layout", "rules.py")
sys.path.insert(0, os.path.join(HERE, "..", "layout"))
sys.path.insert(0, os.path.join(HERE, "cases"))
import rule_cases  # noqa: E402
import rules  # noqa: E402

LU_B_TOLERANCE = 0.002
SPACE_TOLERANCE = 0.0005


def run(*arguments):
    result = subprocess.run([sys.executable, RULES, *arguments], capture_output=True, text=True, timeout=300)
    print(result.stderr, end="")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"rules\.(\w+) = (\S+)", line)
        if match:
            figures[match.group(1)] = match.group(2)
    return result, figures


def value(text):
    return None if text == "none" else float(text)


@pytest.mark.parametrize("name, build, status, expected", rule_cases.CASES, ids=[case[0] for case in rule_cases.CASES])
def test_known_answer(tmp_path, name, build, status, expected):
    result, figures = run(rule_cases.write(tmp_path, name, build))
    print(result.stdout, end="")
    assert result.returncode == status

    # Compare the listed figures
    for figure, answer in expected.items():
        found = value(figures[figure])
        if answer is None or math.isinf(answer):
            assert found == answer, figure
        elif figure.endswith("_violations"):
            assert found == answer, figure
        else:
            tolerance = LU_B_TOLERANCE if figure.startswith("lu_b") else SPACE_TOLERANCE
            assert found == pytest.approx(answer, abs=tolerance), figure

    # Check the counts not listed and the violation lines
    rule_counts = [int(figures[figure]) for figure in figures
                   if figure.endswith("_violations") and not figure.startswith(("lu_b", "wide_metal"))]
    assert sum(rule_counts) == int(figures["wide_metal_violations"])
    for figure in figures:
        if figure.endswith("_violations") and figure not in expected and figure != "wide_metal_violations":
            assert figures[figure] == "0", figure
    lines = [line for line in result.stdout.splitlines() if line.startswith("violation")]
    assert len(lines) == int(figures["lu_b_violations"]) + int(figures["wide_metal_violations"])


def test_every_rule_reported(tmp_path):
    build = rule_cases.line_pair(rule_cases.METAL1, 0.5, 0.2, 0.25, 5)
    _, figures = run(rule_cases.write(tmp_path, "m1_pass", build))
    names = {f"{layer}_{rule}" for layer in ["metal1", "metal2", "metal3", "metal4", "metal5"] for rule in "ef"}
    names.add("topmetal2_br")
    for name in names:
        assert f"{name}_worst_um" in figures and f"{name}_violations" in figures


def test_violation_lines_name_rule_and_place(tmp_path):
    result, _ = run(rule_cases.write(tmp_path, "m3_miss", rule_cases.line_pair(rule_cases.METAL3, 0.5, 0.2, 0.23, 5)))
    assert "violation Mn.e Metal3 space 0.230 um (at least 0.24) at (0.500, 0.000; 0.730, 5.000)" in result.stdout
    result, _ = run(rule_cases.write(tmp_path, "lu_far_end", rule_cases.lu_far_end))
    assert ("violation LU.b N+ Activ at (0.000, 0.000; 40.000, 1.000): part beyond 20 um at (18.000, 0.000; 40.000, 1.000)"
            in result.stdout)


def no_figures(result):
    return not any(line.startswith("rules.") for line in result.stdout.splitlines())


def test_missing_file(tmp_path):
    result, _ = run(str(tmp_path / "absent.gds"))
    assert result.returncode == 2
    assert no_figures(result)
    assert "no such file" in result.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("HEADER 600\nBGNLIB\nthis is not a stream\n")
    result, _ = run(str(path))
    assert result.returncode == 2
    assert no_figures(result)


def test_truncated_file(tmp_path):
    path = rule_cases.write(tmp_path, "whole", rule_cases.lu_pass)
    with open(path, "rb") as stream:
        data = stream.read()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[: len(data) // 2])
    result, _ = run(str(cut))
    assert result.returncode == 2
    assert no_figures(result)


@pytest.mark.parametrize("name, build", rule_cases.EMPTY_CASES, ids=[case[0] for case in rule_cases.EMPTY_CASES])
def test_nothing_to_check(tmp_path, name, build):
    result, _ = run(rule_cases.write(tmp_path, name, build))
    assert result.returncode == 2
    assert no_figures(result)
    assert "nothing to check" in result.stderr or "can apply" in result.stderr


def test_cell_choice(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    rule_cases.lu_far_end(layout, layout.create_cell("FAR"))
    path = rule_cases.write(tmp_path, "two_tops", rule_cases.lu_pass, layout)

    # Refuse a guess between two top cells
    result, _ = run(path)
    assert result.returncode == 2
    assert no_figures(result)

    # Measure the cell that is named
    result, figures = run(path, "--cell", "TOP")
    assert result.returncode == 0
    assert float(figures["lu_b_worst_um"]) == pytest.approx(14.3178, abs=LU_B_TOLERANCE)
    result, figures = run(path, "--cell", "FAR")
    assert result.returncode == 1
    assert float(figures["lu_b_worst_um"]) == pytest.approx(42.0, abs=LU_B_TOLERANCE)
    result, _ = run(path, "--cell", "NOSUCH")
    assert result.returncode == 2
    assert no_figures(result)


def test_reach_is_euclidean():
    # A tie 3 um right of and 4 um above the area's far corner is 5 um away
    area = db.Region(db.Box(0, 0, 1000, 1000))
    ties = db.Region(db.Box(4000, 5000, 4500, 5500))
    assert rules.reach(area, ties) == pytest.approx(math.hypot(4000, 5000), abs=2)


def test_layer_table_matches_kit():
    deck = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks",
                        "layers_def.drc")
    with open(deck) as stream:
        kit = {name: (int(layer), int(datatype))
               for name, layer, datatype in re.findall(r"^(\w+) = get_polygons\((\d+), (\d+)\)", stream.read(), re.M)}
    for name, numbers in rules.LAYERS.items():
        deck_name = name.lower().replace(".", "_") if "." in name else f"{name.lower()}_drw"
        assert kit[deck_name] == numbers, name
