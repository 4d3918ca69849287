"""Tests of the loop model with its design values."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import run  # noqa: E402


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return str(folder), run.compile_model(str(folder))


@pytest.mark.parametrize("level", [0.1, 0.5, 0.9])
def test_density_follows_the_input(image, level):
    print(f"model at {level:.0%} of full scale, 512 clocks from reset")
    folder, built = image
    bits = run.run_loop(built, folder, f"level_{level}", 512, level * run.FULL_SCALE)
    ideal = (0.1 + 0.8 * level) * 512

    # The reset state costs about 1.25 pulses, the end state up to one
    assert ideal - 3 <= sum(bits) <= ideal + 1


@pytest.mark.parametrize("tsel, density", [(0, 0.18), (1, 0.82)])
def test_test_mode_replaces_the_input(image, tsel, density):
    print(f"model in test mode, TSEL {tsel}")
    folder, built = image
    bits = run.run_loop(built, folder, f"test_{tsel}", 512, 0.0, test=True, tsel=bool(tsel))
    assert density * 512 - 3 <= sum(bits) <= density * 512 + 1


def test_parameters_override_the_design_values(image, tmp_path):
    print("a DAC charge 10% low raises the density by about 10%")
    folder, built = image
    params = tmp_path / "low_dac.txt"
    params.write_text("# DAC 10% low\ndac_charge 1.40625e-12\n\n")
    bits = run.run_loop(built, folder, "low_dac", 512, 100e-6, params=str(params))
    assert 0.5 / 0.9 * 512 - 3 <= sum(bits) <= 0.5 / 0.9 * 512 + 1


@pytest.mark.parametrize("text", ["dac_gain 1.0\n", "dac_charge\n", "dac_charge one\n"])
def test_bad_parameter_files_stop_the_model(image, tmp_path, text):
    print(f"parameter file {text.strip()!r} must stop the model")
    folder, built = image
    params = tmp_path / "bad.txt"
    params.write_text(text)
    with pytest.raises(RuntimeError):
        run.run_loop(built, folder, "bad", 64, 100e-6, params=str(params))


def test_missing_parameter_file_stops_the_model(image, tmp_path):
    print("a missing parameter file must stop the model")
    folder, built = image
    with pytest.raises(RuntimeError):
        run.run_loop(built, folder, "missing", 64, 100e-6, params=str(tmp_path / "none.txt"))
