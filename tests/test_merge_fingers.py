"""Known-answer tests of the finger merge of the extracted core."""

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "layout", "merge_fingers.py")
CASE = os.path.join(HERE, "cases", "fingers.spice")


def merge(tmp_path, source=CASE):
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, SCRIPT, str(source), str(target)], capture_output=True, text=True)
    return result, target


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_parallel_fingers_become_one_device(tmp_path):
    result, target = merge(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = devices(target.read_text())
    nmos = [line for line in lines if "sg13_lv_nmos" in line]
    assert len(nmos) == 1
    assert " w=30u l=10u ng=3 " in nmos[0] + " "
    # the swapped finger's areas follow its ends: drain A gets 1.9 + 1.9 + 1.9, source VSS 3.4 + 1.9 + 1.9
    fields = dict(item.split("=") for item in nmos[0].split()[6:])
    drain, source = nmos[0].split()[1], nmos[0].split()[3]
    areas = {drain: float(fields["ad"].rstrip("p")), source: float(fields["as"].rstrip("p"))}
    assert abs(areas["A"] - 5.7) < 1e-9
    assert abs(areas["VSS"] - 7.2) < 1e-9


def test_shorted_dummy_dropped_and_lengths_kept_apart(tmp_path):
    result, target = merge(tmp_path)
    text = target.read_text()
    assert "VSS VSS VSS VSS" not in text
    pmos = [line for line in devices(text) if "sg13_lv_pmos" in line]
    assert len(pmos) == 2
    assert "Cw0 A VSS 1.5e-15" in text
    assert re.search(r"merged 6 fingers into 3 devices, dropped 1 shorted", result.stdout)


def test_floating_body_joined_to_its_strongest_neighbour(tmp_path):
    result, target = merge(tmp_path)
    text = target.read_text()
    netlist = [line for line in text.splitlines() if not line.startswith("*")]
    assert not any("body" in line.split() for line in netlist)
    assert "Rfloat0" not in text
    assert "Cw2 B A 5e-17" in text
    assert "Cw3 VSS A 2.6e-16" in text
    assert "Cw1" not in text
    assert "X6 A B VSS rppd" in text
    assert "joined floating net body to A" in result.stdout


def test_extra_parameters_kept(tmp_path):
    _, target = merge(tmp_path)
    assert all("pre_layout=0" in line for line in devices(target.read_text()) if "sg13_lv" in line)


def test_garbled_value_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    with open(CASE) as handle:
        bad.write_text(handle.read().replace("ad=1.9p", "ad=1.9q", 1))
    result, _ = merge(tmp_path, bad)
    assert result.returncode != 0


def test_missing_subcircuit_fails(tmp_path):
    bad = tmp_path / "empty.spice"
    bad.write_text("* nothing here\n")
    result, _ = merge(tmp_path, bad)
    assert result.returncode != 0


def test_missing_file_fails(tmp_path):
    result, _ = merge(tmp_path, tmp_path / "absent.spice")
    assert result.returncode != 0


def test_neighbouring_bodies_join_their_own_ends(tmp_path):
    result, target = merge(tmp_path, os.path.join(HERE, "cases", "bodies.spice"))
    assert result.returncode == 0, result.stderr
    text = target.read_text()
    assert "joined floating net body1 to S1" in result.stdout
    assert "joined floating net body2 to S2" in result.stdout
    assert "Cw3 S1 S2 1.1e-15" in text
    assert "Cw2 VSS S1 3.3e-14" in text
    assert "Rfloat" not in text
    assert not any(net in line.split() for line in text.splitlines() for net in ("body1", "body2"))


def test_body_with_no_wired_neighbour_fails(tmp_path):
    lonely = tmp_path / "lonely.spice"
    lonely.write_text(".subckt lonely A B\nX0 A B 0 rppd l=1u w=2u b=0\nCw0 body other 1e-16\n"
                      "Rfloat0 body 0 1e15\nRfloat1 other 0 1e15\n.ends lonely\n")
    result, _ = merge(tmp_path, lonely)
    assert result.returncode != 0
    assert "couples to no wired net" in result.stderr


def test_dummy_and_series_halves_join_their_own_ends(tmp_path):
    result, target = merge(tmp_path, os.path.join(HERE, "cases", "dummies.spice"))
    assert result.returncode == 0, result.stderr
    text = target.read_text()
    assert "joined floating net dummy to VDD" in result.stdout
    assert "joined floating net upper to R" in result.stdout
    assert "joined floating net lower to R" in result.stdout
    assert "X0 VDD VDD VSS rppd" in text
    assert "Cw2 VSS VDD 1.7e-14" in text
