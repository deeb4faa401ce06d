"""Wake bench figure tests."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from window_adc import measure, wake

CASES = Path(__file__).parent / "cases"


def wake_folder(tmp_path, waveforms="wake_waveforms.txt", log="wake_run.log"):
    if waveforms:
        shutil.copy(CASES / waveforms, tmp_path / "wake.txt")
    if log:
        shutil.copy(CASES / log, tmp_path / "run.log")
    return tmp_path


def test_clock_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    clock = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 1.2])
    assert wake.clock_edges(time, clock, 0.6) == pytest.approx([1.5, 4.5])


def test_clock_edges_ignore_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    clock = np.array([1.2, 0.0, 0.0, 1.2])
    assert wake.clock_edges(time, clock, 0.6) == pytest.approx([2.5])


def test_wake_time_known_answer(tmp_path):
    # Rising edges at 9.75 + 20 k ns, PD falls at 35 ns, VALID rises at 111 ns, and the code turns 20 at
    # 91 ns, 13 at 131 ns and 12 at 151 ns. The sample at 134.75 ns is the first valid one that stays
    # within a code of 12, and the valid 20 at 114.75 ns is early.
    figures = wake.wake_figures(wake_folder(tmp_path), 1.2)
    wake_time, early, settled = figures[:3]
    assert settled == 12
    assert wake_time == pytest.approx(99.75, abs=0.01)
    assert early == 1


def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        wake.wake_figures(wake_folder(tmp_path, waveforms=None), 1.2)


def test_missing_release_fails(tmp_path):
    shutil.copy(CASES / "log_without_figure.txt", tmp_path / "run.log")
    with pytest.raises(measure.MeasureError):
        wake.wake_figures(wake_folder(tmp_path, log=None), 1.2)


def test_garbled_waveforms_fail(tmp_path):
    shutil.copy(CASES / "wrdata_garbled.txt", tmp_path / "wake.txt")
    with pytest.raises(measure.MeasureError):
        wake.wake_figures(wake_folder(tmp_path, waveforms=None), 1.2)
