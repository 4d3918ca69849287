"""Known-answer tests of the bitstream measurement."""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bitstream  # noqa: E402

PERIOD = 50e-9
FALL = 25.05e-9
RELEASE = 812.5e-9
STEP = 1e-9
END = 26.45e-6


def synthetic(bits, before=1, after=1, out1=None):
    """Waves of a run whose k-th decision after the release is bits[k]."""
    first = FALL + 16 * PERIOD
    stop = first + (len(bits) + 2) * PERIOD
    times, bit, wave1, wave2, sum_, vcm1 = [], [], [], [], [], []
    t = 0.0
    while t <= stop + 1e-15:
        k = int((t - first) // PERIOD) if t >= first else -1
        if k < 0:
            level = before
        elif k < len(bits):
            level = bits[k]
        else:
            level = after
        times.append(t)
        bit.append(1.2 * level)
        wave1.append(0.55 + (out1(t) if out1 else 0.0))
        wave2.append(0.55)
        sum_.append(0.42)
        vcm1.append(0.42)
        t += STEP
    return {"time": times, "v(xdut.bit)": bit, "v(xdut.out1)": wave1, "v(xdut.out2)": wave2,
            "v(xdut.sum)": sum_, "v(xdut.vcm1)": vcm1}


def meta(ideal=0.5):
    return {"release": RELEASE, "period": PERIOD, "fall": FALL, "ideal": ideal, "vdd": 1.2, "end": END}


def test_known_density():
    bits = [1 if k % 10 < 3 else 0 for k in range(512)]
    figures = bitstream.measure(meta(), synthetic(bits))
    assert figures["ones"] == sum(bits)
    assert figures["mean_error_pct"] == pytest.approx((sum(bits) / 512 - 0.5) / 0.8 * 100)



def test_known_run_lengths():
    # Runs before the release and after the window must not count
    bits = [1, 1, 0] * 100 + [0] * 6 + [1] * 4 + [0, 1] * 101
    figures = bitstream.measure(meta(), synthetic(bits, before=0, after=0))
    assert figures["longest_zeros"] == 7
    assert figures["longest_ones"] == 4
    assert figures["longest_run"] == 7
    figures = bitstream.measure(meta(), synthetic([0, 1] * 256, before=1, after=1))
    assert figures["longest_run"] == 1
    assert figures["transitions"] == 511


def test_known_transitions():
    # Two changes in every three bits, none inside the long runs
    bits = [1, 1, 0] * 100 + [0] * 6 + [1] * 4 + [0] * 202
    figures = bitstream.measure(meta(), synthetic(bits, before=0, after=0))
    assert figures["transitions"] == 199 + 1 + 1


def test_window_edges_excluded():
    # Ones before the release and after the window must not count
    figures = bitstream.measure(meta(), synthetic([0] * 512, before=1, after=1))
    assert figures["ones"] == 0
    figures = bitstream.measure(meta(), synthetic([1] * 512, before=0, after=0))
    assert figures["ones"] == 512


def test_first_and_last_bit_counted():
    bits = [0] * 512
    bits[0] = 1
    bits[-1] = 1
    assert bitstream.measure(meta(), synthetic(bits, before=0, after=0))["ones"] == 2


def test_sign_of_error():
    above = bitstream.measure(meta(0.1), synthetic([1] * 256 + [0] * 256))
    below = bitstream.measure(meta(0.9), synthetic([1] * 256 + [0] * 256))
    assert above["mean_error_pct"] == pytest.approx(50.0)
    assert below["mean_error_pct"] == pytest.approx(-50.0)


@pytest.mark.parametrize("late", [False, True])
def test_extremes_in_either_order(late):
    first = FALL + 16 * PERIOD
    peak_time = first + (400 if late else 100) * PERIOD
    dip_time = first + (100 if late else 400) * PERIOD

    def swing(t):
        if abs(t - peak_time) < 0.5e-9:
            return 0.2
        if abs(t - dip_time) < 0.5e-9:
            return -0.15
        return 0.0

    figures = bitstream.measure(meta(), synthetic([0, 1] * 256, out1=swing))
    assert figures["out1_max_v"] == pytest.approx(0.75)
    assert figures["out1_min_v"] == pytest.approx(0.40)


def test_swing_before_release_ignored():
    figures = bitstream.measure(meta(), synthetic([0, 1] * 256, out1=lambda t: 0.3 if t < RELEASE else 0.0))
    assert figures["out1_max_v"] == pytest.approx(0.55)


def write_run(folder, waves, meta_text):
    names = list(waves)
    with open(folder / "loop.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(waves[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    (folder / "loop.meta").write_text(meta_text)


def run_script(folder):
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "bitstream.py")
    return subprocess.run([sys.executable, script, "loop"], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_script_prints_figures(tmp_path):
    write_run(tmp_path, synthetic([1, 0] * 256), f"release {RELEASE}\nperiod {PERIOD}\nfall {FALL}\nideal 0.5\nvdd 1.2\nend {END}\n")
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert "mean_error_pct = 0\n" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "mean_error_pct" not in result.stdout


def test_garbled_data_fails(tmp_path):
    write_run(tmp_path, synthetic([1, 0] * 256), f"release {RELEASE}\nperiod {PERIOD}\nfall {FALL}\nideal 0.5\nend {END}\n")
    with open(tmp_path / "loop.dat", "a") as handle:
        handle.write("1.0e-6 nan\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "mean_error_pct" not in result.stdout


def test_missing_meta_key_fails(tmp_path):
    write_run(tmp_path, synthetic([1, 0] * 256), f"release {RELEASE}\nperiod {PERIOD}\nideal 0.5\nend {END}\n")
    assert run_script(tmp_path).returncode != 0


def test_short_run_fails():
    with pytest.raises(ValueError):
        bitstream.measure(meta(), synthetic([1, 0] * 100))


def test_aborted_run_fails():
    # An aborted transient is padded to its stop time, so its waves cover the window
    bits = [1, 0] * 256
    stopped = {**meta(), "end": RELEASE + 300 * PERIOD}
    with pytest.raises(ValueError):
        bitstream.measure(stopped, synthetic(bits))


def test_run_ending_after_last_bit_passes():
    bits = [1, 0] * 256
    first = FALL + 16 * PERIOD
    ended = {**meta(), "end": first + 511.8 * PERIOD}
    assert bitstream.measure(ended, synthetic(bits))["ones"] == 256
