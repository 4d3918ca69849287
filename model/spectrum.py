#!/usr/bin/env python3
"""Bitstream spectrum and SNDR."""

import math

import numpy

# A bit density of 0.1 to 0.9 spans the input's full scale: a +-1 stream swings +-0.8 at full scale
FULL_SCALE_AMPLITUDE = 0.8
SIGNAL_HALF_WIDTH = 2


def read_bits(path, expected=None):
    """Bits of a model run, one 0 or 1 a line."""
    bits = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if text not in ("0", "1"):
                raise ValueError(f"{path}:{number}: {text!r} is not a bit")
            bits.append(int(text))
    if not bits:
        raise ValueError(f"{path}: no bits")
    if expected is not None and len(bits) != expected:
        raise ValueError(f"{path}: {len(bits)} bits, expected {expected}")
    return bits


def coherent_bin(frequency, sample_rate, points):
    """The odd FFT bin nearest to a frequency, so the tone has whole periods in the record."""
    nearest = round(frequency * points / sample_rate)
    if nearest % 2 == 0:
        nearest += 1 if frequency * points / sample_rate > nearest else -1
    return max(nearest, 1)


def power_spectrum(bits):
    """Hann-windowed power per bin of the +-1 stream, in full-scale units."""
    samples = 2.0 * numpy.asarray(bits, dtype=float) - 1.0
    samples -= samples.mean()
    window = numpy.hanning(len(samples) + 1)[:-1]
    spectrum = numpy.fft.rfft(samples * window)

    # Scale so that a full-scale sine reads 0 dB summed over its bins
    scale = (numpy.sum(window) / 2.0 * FULL_SCALE_AMPLITUDE) ** 2 * 1.5
    return numpy.abs(spectrum) ** 2 / scale


def sndr(bits, tone_bin, oversampling):
    """SNDR in dB and the tone's level in dBFS, over the band up to fs/(2*oversampling)."""
    points = len(bits)
    if points < 1024 or points & (points - 1):
        raise ValueError(f"{points} bits: the record must be a power of two of at least 1024")
    band_edge = points // (2 * oversampling)
    if not SIGNAL_HALF_WIDTH < tone_bin <= band_edge - SIGNAL_HALF_WIDTH:
        raise ValueError(f"tone bin {tone_bin} is not inside the band of {band_edge} bins")
    power = power_spectrum(bits)

    # Sum the tone over its window's main lobe and the rest of the band from the first bin
    lobe = slice(tone_bin - SIGNAL_HALF_WIDTH, tone_bin + SIGNAL_HALF_WIDTH + 1)
    signal = float(numpy.sum(power[lobe]))
    band = power[1:band_edge + 1].copy()
    band[tone_bin - SIGNAL_HALF_WIDTH - 1:tone_bin + SIGNAL_HALF_WIDTH] = 0.0
    rest = float(numpy.sum(band))
    if signal <= 0.0 or rest <= 0.0:
        raise ValueError("no signal or no noise in the band")
    return 10.0 * math.log10(signal / rest), 10.0 * math.log10(signal)
