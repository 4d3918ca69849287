"""Known-answer tests of the crossing runs' reader."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "crossings"))
import run  # noqa: E402


def test_figures_and_rows():
    text = ("mirror slow: iref_ua=12.5, ratio_change_pct=0.0241, pin_v=0.331, qone=-9.8e-12..-9.6e-12\n"
            "row mirror_ratio_change, met on the schematic: 0.0241 % (at most 0.2) at slow\n"
            "Not a sign-off.\n")
    figures, rows = run.parse("mirror", "slow", text)
    assert figures["ratio_change_pct"] == "0.0241"
    assert figures["pin_v"] == "0.331"
    assert figures["qone"] == "-9.8e-12..-9.6e-12"
    assert rows == ["mirror_ratio_change, met on the schematic: 0.0241 % (at most 0.2) at slow"]


def test_other_corner_is_not_read():
    figures, rows = run.parse("mirror", "slow", "mirror fast: pin_v=0.2\n")
    assert figures == {}
    assert rows == []


def test_garbled_output_gives_no_figures():
    figures, rows = run.parse("loop", "tt", "ngspice: timestep too small\n\x00\x01")
    assert figures == {}
    assert rows == []


def test_figures_of_a_swept_row():
    text = ("gate_loop slow cpd=2p: pm_deg=66.19, ugf_mhz=3.1\n"
            "gate_loop slow cpd=20p: pm_deg=71.26, ugf_mhz=1.2\n")
    figures, rows = run.parse("gate_loop", "slow", text)
    assert figures["pm_deg"] == "66.19"
