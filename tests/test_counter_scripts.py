"""Known-answer tests of the counter and flow scripts."""

import os
import stat
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import counter  # noqa: E402
import flow  # noqa: E402

TIMING_LOG = """\
[INFO ODB-0227] LEF file: sg13g2_tech.lef
check_setup begin
check_setup end
Startpoint: bitstream (input port clocked by clk)
                                       18.2037   slack (MET)
worst slack max 18.2037
worst slack min 0.5430
"""

DRC_REPORT = """\
violation type: Short
\tsrcs: net12 net40
\tbbox = ( 31.2, 40.1 ) - ( 31.4, 40.3 ) on Layer Metal2
violation type: Metal2.Spacing
\tsrcs: net7 PIN/VDD
\tbbox = ( 12.0, 8.4 ) - ( 12.2, 8.6 ) on Layer Metal2
"""


def executable(folder, name, body):
    """Write a small shell tool into folder."""
    path = folder / name
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return path


# Summary lines of the Icarus benches

def test_summary_known_count():
    text = "reset\nFAIL at 1.000 us: COUNT 5 against the bench's 6\ncounter failures 3\n$finish called\n"
    assert counter.parse_summary(text, "failures") == 3


def test_summary_picks_its_own_item():
    text = "counter unknown_outputs 7\ncounter failures 0\n"
    assert counter.parse_summary(text, "unknown_outputs") == 7
    assert counter.parse_summary(text, "failures") == 0


@pytest.mark.parametrize("text", [
    "",
    "counter failure 0\n",
    "counter failures\n",
    "counter failures three\n",
    "counter failures -1\n",
    "counter failures 2 of 5\n",
    "counter failures 0\ncounter failures 0\n",
])
def test_summary_missing_or_garbled(text):
    with pytest.raises(counter.BenchError):
        counter.parse_summary(text, "failures")


# The counter script with stand-in tools

@pytest.fixture
def tools(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", str(folder))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    return folder


def test_counter_script_prints_both_counts(tools, capsys):
    executable(tools, "iverilog", ': > "$3"\n')
    executable(tools, "vvp", 'case "$2" in\n*reset*) echo "counter unknown_outputs 2" ;;\n'
                              '*) echo "counter failures 0" ;;\nesac\n')
    assert counter.main() == 0
    out = capsys.readouterr().out
    assert "failures = 0\n" in out
    assert "unknown_outputs = 2\n" in out


@pytest.mark.parametrize("iverilog, vvp", [
    (None, "echo 'counter failures 0'\n"),
    (": > \"$3\"\n", None),
    ("exit 2\n", "echo 'counter failures 0'\n"),
    (": > \"$3\"\n", "echo 'counter failures 0'\nexit 1\n"),
    (": > \"$3\"\n", "echo 'counter failures'\n"),
    (": > \"$3\"\n", "echo 'reset'\n"),
])
def test_counter_script_fails_without_figures(tools, capsys, iverilog, vvp):
    if iverilog is not None:
        executable(tools, "iverilog", iverilog)
    if vvp is not None:
        executable(tools, "vvp", vvp)
    assert counter.main() != 0
    assert " = " not in capsys.readouterr().out


# Route reports

def test_drc_report_counts_violations():
    assert flow.parse_drc_report(DRC_REPORT) == 2
    assert flow.parse_drc_report("") == 0


def test_drc_report_garbled():
    with pytest.raises(flow.FlowError):
        flow.parse_drc_report("Segmentation fault\n")


def test_route_metrics_known_counts():
    text = '{"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 1}'
    assert flow.parse_route_metrics(text) == (3, 1)


@pytest.mark.parametrize("text", [
    "",
    '{"detailedroute__route__drc_errors": 0',
    '{"detailedroute__route__drc_errors": 0}',
    '{"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}',
    '{"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0}',
])
def test_route_metrics_missing_or_garbled(text):
    with pytest.raises(flow.FlowError):
        flow.parse_route_metrics(text)


# Timing logs

def test_timing_known_slacks():
    assert flow.parse_timing(TIMING_LOG) == (18.2037, 0.5430)


def test_timing_keeps_sign_and_order():
    text = TIMING_LOG.replace("max 18.2037", "max -0.2500").replace("min 0.5430", "min 1.7500")
    assert flow.parse_timing(text) == (-0.25, 1.75)


@pytest.mark.parametrize("change", [
    ("worst slack min 0.5430\n", ""),
    ("worst slack max 18.2037\n", ""),
    ("worst slack max 18.2037", "worst slack max INF"),
    ("worst slack min 0.5430", "worst slack min nan"),
    ("worst slack min 0.5430", "worst slack min 0.5430\nworst slack min 0.1000"),
    ("check_setup begin\n", ""),
    ("check_setup end", "Warning: There are 3 unconstrained endpoints.\ncheck_setup end"),
])
def test_timing_missing_or_garbled(change):
    with pytest.raises(flow.FlowError):
        flow.parse_timing(TIMING_LOG.replace(*change))


def test_flow_script_fails_without_flow(monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main() != 0
    assert " = " not in capsys.readouterr().out
