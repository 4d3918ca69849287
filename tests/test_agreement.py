"""Known-answer tests of the agreement bench's transition figures."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import agreement  # noqa: E402
import bitstream  # noqa: E402


def test_transitions_of_a_known_pattern():
    print("0011 repeated 128 times changes state 255 times")
    assert bitstream.transitions([0, 0, 1, 1] * 128) == 255
    assert bitstream.transitions([1] * 512) == 0
    assert bitstream.transitions([0, 1] * 256) == 511


def test_transition_gap_is_relative_to_the_circuit():
    print("the model's 285 against the circuit's 251 is 13.5%, not 11.9%")
    assert agreement.transition_gap_pct(285, 251) == pytest.approx(13.546, abs=1e-3)
    assert agreement.transition_gap_pct(251, 285) == pytest.approx(11.930, abs=1e-3)
    assert agreement.transition_gap_pct(226, 230) == pytest.approx(1.739, abs=1e-3)


def test_transition_gap_of_a_circuit_that_never_switches_raises():
    print("a circuit stream without transitions must stop the bench")
    with pytest.raises(ValueError):
        agreement.transition_gap_pct(300, 0)


def test_circuit_bits_are_written_one_a_line(tmp_path):
    print("circuit.bits holds one decision a line")
    path = tmp_path / "circuit.bits"
    agreement.write_bits(str(path), [True, False, False, True])
    assert path.read_text() == "1\n0\n0\n1\n"
