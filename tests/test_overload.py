"""Known-answer tests of the overload recovery measurement."""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import overload  # noqa: E402

PERIOD = 50e-9
FALL = 25.05e-9
RELEASE = 812.5e-9
FIRST = FALL + 16 * PERIOD
STEP = RELEASE + 300 * PERIOD
GRID = 1e-9


def synthetic(bits, out1=None, out2=None):
    """Waves of a run whose k-th decision after the release is bits[k]."""
    stop = FIRST + (len(bits) + 2) * PERIOD
    columns = {"time": [], "v(bit)": [], "v(xdut.out1)": [], "v(xdut.out2)": []}
    t = 0.0
    while t <= stop + 1e-15:
        k = int((t - FIRST) // PERIOD) if t >= FIRST else -1
        level = bits[k] if 0 <= k < len(bits) else 0
        columns["time"].append(t)
        columns["v(bit)"].append(1.2 * level)
        columns["v(xdut.out1)"].append(0.5 + (out1(t) if out1 else 0.0))
        columns["v(xdut.out2)"].append(0.55 + (out2(t) if out2 else 0.0))
        t += GRID
    return columns


def meta(ideal=0.5, end=None):
    return {"release": RELEASE, "period": PERIOD, "fall": FALL, "step": STEP, "ideal": ideal, "vdd": 1.2,
            "end": end if end is not None else FIRST + 640 * PERIOD}


def stream(after, run=0):
    """300 ones of overload, a run of ones, zeros until the window, then a known pattern."""
    head = [1] * 300 + [1] * run + [0] * (64 - run)
    return head + after[:256] + [0] * 4


def test_step_index():
    # The release is a quarter period before the falling edge, so the 300th decision follows the step
    assert overload.step_index(meta()) == 300


def test_known_recovery_error():
    window = [1 if k % 4 == 0 else 0 for k in range(256)]
    figures = overload.measure(meta(), synthetic(stream(window)))
    assert figures["recovery_ones"] == 64
    assert figures["recovery_error_pct"] == pytest.approx((0.25 - 0.5) / 0.8 * 100)


def test_sign_of_error():
    high = [1, 1, 1, 0] * 64
    low = [1, 0, 0, 0] * 64
    assert overload.measure(meta(), synthetic(stream(high)))["recovery_error_pct"] == pytest.approx(31.25)
    assert overload.measure(meta(), synthetic(stream(low)))["recovery_error_pct"] == pytest.approx(-31.25)


def test_wait_not_counted():
    # Ones in the 64-clock wait must not count, the window's own must
    window = [1, 0] * 128
    figures = overload.measure(meta(), synthetic(stream(window, run=64)))
    assert figures["recovery_ones"] == 128
    assert figures["recovery_error_pct"] == pytest.approx(0.0)


def test_run_after_step():
    # The overload's 300 ones come before the step and must not count
    figures = overload.measure(meta(), synthetic(stream([1, 0] * 128, run=20)))
    assert figures["ones_after_step"] == 20
    assert figures["overload_density"] == pytest.approx(1.0)
    window = [0] * 100 + [1] * 37 + [0] * 119
    assert overload.measure(meta(), synthetic(stream(window, run=5)))["ones_after_step"] == 37


@pytest.mark.parametrize("late", [False, True])
def test_extremes_in_either_order(late):
    peak = STEP + (100 if late else -100) * PERIOD
    dip = STEP + (-100 if late else 100) * PERIOD

    def swing(t):
        if abs(t - peak) < 0.5e-9:
            return 0.4
        if abs(t - dip) < 0.5e-9:
            return -0.3
        return 0.0

    figures = overload.measure(meta(), synthetic(stream([1, 0] * 128), out1=swing, out2=swing))
    assert figures["out1_max_v"] == pytest.approx(0.9)
    assert figures["out1_min_v"] == pytest.approx(0.2)
    assert figures["out2_max_v"] == pytest.approx(0.95)
    assert figures["out2_min_v"] == pytest.approx(0.25)


def test_short_run_fails():
    with pytest.raises(ValueError):
        overload.measure(meta(end=STEP + 200 * PERIOD), synthetic(stream([1, 0] * 128)))


def test_missing_step_fails():
    record = meta()
    del record["step"]
    with pytest.raises(ValueError):
        overload.measure(record, synthetic(stream([1, 0] * 128)))


def test_step_before_release_fails():
    with pytest.raises(ValueError):
        overload.measure({**meta(), "step": RELEASE - 10 * PERIOD}, synthetic(stream([1, 0] * 128)))


def write_run(folder, waves, meta_text):
    names = list(waves)
    with open(folder / "overload.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(waves[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    (folder / "overload.meta").write_text(meta_text)


def run_script(folder):
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "overload.py")
    return subprocess.run([sys.executable, script], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


META = (f"release {RELEASE}\nperiod {PERIOD}\nfall {FALL}\nstep {STEP}\nideal 0.5\nvdd 1.2\n"
        f"end {FIRST + 640 * PERIOD}\n")


def test_script_prints_figures(tmp_path):
    write_run(tmp_path, synthetic(stream([1, 0] * 128)), META)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "recovery_error_pct = 0\n" in result.stdout
    assert "ones_after_step = 1\n" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "recovery_error_pct" not in result.stdout


def test_garbled_data_fails(tmp_path):
    write_run(tmp_path, synthetic(stream([1, 0] * 128)), META)
    with open(tmp_path / "overload.dat", "a") as handle:
        handle.write("1.0e-6 nan 0.5\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "recovery_error_pct" not in result.stdout
