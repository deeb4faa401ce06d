"""Sine and SNDR tests."""

import numpy as np
import pytest

from window_adc import sine


def test_frequency_and_coherence():
    assert sine.frequency() == pytest.approx(1.0132e6, rel=1e-4)
    samples = sine.inputs(2.0, centre=1.0)
    assert samples.mean() == pytest.approx(1.0, abs=1e-12)
    assert samples.max() == pytest.approx(3.0, abs=1e-3)
    with pytest.raises(sine.SineError):
        sine.inputs(1.0, periods=64)
    with pytest.raises(sine.SineError):
        sine.inputs(-1.0)


def test_sndr_of_known_distortion():
    samples = np.arange(sine.SAMPLES)
    signal = np.sin(2 * np.pi * sine.PERIODS * samples / sine.SAMPLES)
    harmonic = 0.1 * np.sin(2 * np.pi * 3 * sine.PERIODS * samples / sine.SAMPLES)
    print(f"sine with a third harmonic 20 dB down: {sine.sndr_db(signal + harmonic)[0]:.3f} dB")
    assert sine.sndr_db(signal + harmonic)[0] == pytest.approx(20.0, abs=0.01)
    assert sine.sndr_db(signal + 0.05 * np.sign(signal) + 5.0)[0] > sine.sndr_db(signal + harmonic)[0]

    # a DC offset is no error, a component in another bin is
    rows = sine.sndr_db(np.vstack([signal + 3.0, signal + 0.01 * np.cos(2 * np.pi * 7 * samples / sine.SAMPLES)]))
    assert rows[0] > 200
    assert rows[1] == pytest.approx(40.0, abs=0.01)


def test_garbled_codes_fail():
    with pytest.raises(sine.SineError):
        sine.sndr_db([1.0, np.nan] * 2048)
    with pytest.raises(sine.SineError):
        sine.sndr_db([1.0, 2.0, 3.0])
