"""Tests of the bitstream spectrum and SNDR."""

import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import spectrum  # noqa: E402


def stream(amplitude, sigma, tone_bin, points, seed=3):
    # Build a 'bit' record whose +-1 form is a sine plus white noise
    generator = numpy.random.default_rng(seed)
    index = numpy.arange(points)
    signal = amplitude * numpy.sin(2 * numpy.pi * tone_bin * index / points + 0.3)
    return 0.5 + 0.5 * (signal + sigma * generator.standard_normal(points))


def expected_sndr(amplitude, sigma, tone_bin, points, oversampling):
    band = points // (2 * oversampling) - (2 * spectrum.SIGNAL_HALF_WIDTH + 1)
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * band / (points / 2)))


def test_sndr_of_a_sine_in_white_noise():
    print("sine at -6 dBFS in white noise, 2^16 points, oversampling 64")
    points, tone_bin, oversampling = 2 ** 16, 101, 64
    bits = stream(0.4, 0.05, tone_bin, points)
    ratio, level = spectrum.sndr(bits, tone_bin, oversampling)
    assert ratio == pytest.approx(expected_sndr(0.4, 0.05, tone_bin, points, oversampling), abs=0.5)
    assert level == pytest.approx(20 * math.log10(0.4 / 0.8), abs=0.01)


def test_sndr_follows_the_noise_and_the_band():
    print("twice the noise power, and twice the band, each cost 3 dB")
    points, tone_bin = 2 ** 16, 101
    base, _ = spectrum.sndr(stream(0.4, 0.05, tone_bin, points), tone_bin, 64)
    louder, _ = spectrum.sndr(stream(0.4, 0.05 * math.sqrt(2), tone_bin, points), tone_bin, 64)
    wider, _ = spectrum.sndr(stream(0.4, 0.05, tone_bin, points), tone_bin, 32)
    assert base - louder == pytest.approx(3.01, abs=0.5)
    assert base - wider == pytest.approx(3.01, abs=0.5)


def test_full_scale_reads_zero_dbfs():
    print("a sine that spans densities 0.1 to 0.9 reads 0 dBFS")
    points, tone_bin = 2 ** 14, 21
    bits = stream(0.8, 0.01, tone_bin, points)
    _, level = spectrum.sndr(bits, tone_bin, 16)
    assert level == pytest.approx(0.0, abs=0.01)


def test_coherent_bin_is_odd_and_near():
    print("coherent tone bins")
    assert spectrum.coherent_bin(19e3, 20e6, 2 ** 17) == 125
    assert spectrum.coherent_bin(2e3, 20e6, 2 ** 17) == 13
    assert spectrum.coherent_bin(20e6 / 2 ** 17 * 40, 20e6, 2 ** 17) in (39, 41)


def test_record_and_band_are_checked():
    print("records that are not a power of two, and tones outside the band")
    with pytest.raises(ValueError):
        spectrum.sndr([0, 1] * 700, 11, 4)
    with pytest.raises(ValueError):
        spectrum.sndr(stream(0.4, 0.05, 101, 2 ** 14), 101, 256)
    with pytest.raises(ValueError):
        spectrum.sndr(stream(0.4, 0.05, 1, 2 ** 14), 1, 16)


def test_bits_file(tmp_path):
    print("bit files: good, garbled, short, empty and missing")
    good = tmp_path / "good.bits"
    good.write_text("0\n1\n1\n0\n")
    assert spectrum.read_bits(good, expected=4) == [0, 1, 1, 0]
    garbled = tmp_path / "garbled.bits"
    garbled.write_text("0\n1\nx\n0\n")
    with pytest.raises(ValueError):
        spectrum.read_bits(garbled)
    with pytest.raises(ValueError):
        spectrum.read_bits(good, expected=5)
    empty = tmp_path / "empty.bits"
    empty.write_text("")
    with pytest.raises(ValueError):
        spectrum.read_bits(empty)
    with pytest.raises(OSError):
        spectrum.read_bits(tmp_path / "missing.bits")
