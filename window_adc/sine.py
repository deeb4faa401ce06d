"""Coherently sampled sine and its SNDR."""

import math

import numpy as np

SAMPLE_RATE = 50e6
SAMPLES = 4096
# 83 periods in 4096 samples is 1.013 MHz, the prime count of periods nearest 1 MHz, so every sample
# falls on its own phase.
PERIODS = 83


class SineError(ValueError):
    pass


def frequency(samples=SAMPLES, periods=PERIODS):
    return SAMPLE_RATE * periods / samples


def inputs(amplitude, centre=0.0, samples=SAMPLES, periods=PERIODS):
    """The sine's samples, in the units of amplitude and centre."""
    if samples < 8 or not 0 < periods < samples / 2 or math.gcd(samples, periods) != 1:
        raise SineError(f"{periods} periods in {samples} samples is not coherent sampling")
    if not math.isfinite(amplitude) or amplitude <= 0:
        raise SineError(f"amplitude {amplitude!r} must be positive")
    phase = 2 * np.pi * periods * np.arange(samples) / samples
    return centre + amplitude * np.sin(phase)


def sndr_db(codes, periods=PERIODS):
    """SNDR in dB of each row of codes: the sine's bin against every other bin but DC."""
    codes = np.atleast_2d(np.asarray(codes, dtype=float))
    if codes.shape[-1] < 8 or not np.all(np.isfinite(codes)):
        raise SineError("codes must be finite, at least 8 samples a row")
    if not 0 < periods < codes.shape[-1] / 2:
        raise SineError(f"bin {periods} is outside the spectrum of {codes.shape[-1]} samples")
    power = np.abs(np.fft.rfft(codes, axis=-1)) ** 2
    power[:, 0] = 0
    if codes.shape[-1] % 2 == 0:
        power[:, -1] /= 2
    signal = power[:, periods]
    rest = power.sum(axis=-1) - signal
    with np.errstate(divide="ignore"):
        return 10 * np.log10(signal / rest)
