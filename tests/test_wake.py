"""Wake bench figure tests."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from window_adc import measure, wake

CASES = Path(__file__).parent / "cases"


def state_lines(vdd=1.2, low=None):
    """The power-down state a wake run prints; low puts the REFUN line's start there."""
    lines = []
    for line in wake.LINES:
        start = low if low is not None and line == "un" else vdd - 0.002
        lines += [f"pd_ref{line}_start_v = {start:g}", f"pd_ref{line}_release_v = {vdd - 0.003:g}"]
    return "\n".join(lines) + "\n"


def wake_folder(tmp_path, waveforms="wake_waveforms.txt", log="wake_run.log", held_input=True):
    """A run folder from the cases; held_input adds a fixed input, which the fixed-input case lacks."""
    if waveforms and not held_input:
        shutil.copy(CASES / waveforms, tmp_path / "wake.txt")
    elif waveforms:
        words = [line.split() for line in (CASES / waveforms).read_text().splitlines()]
        rows = [row[:3] + (["inp", "inn"] if index == 0 else ["0.61", "0.59"]) + row[3:]
                for index, row in enumerate(words)]
        (tmp_path / "wake.txt").write_text("\n".join(" ".join(row) for row in rows) + "\n")
    if log:
        (tmp_path / "run.log").write_text((CASES / log).read_text() + state_lines())
    return tmp_path


def alternating_folder(tmp_path, settle_even, settle_odd, valid_from, release_ns=30.2):
    """Waveforms of a run whose input alternates, +10 mV at the edges 10, 50, 90 ns ... and -10 mV between.

    Rising edges at 10 + 20 k ns; n_H changes 2 ns after each edge. The samples of the positive level
    settle at code 26 from sample settle_even, those of the negative level at code 5 from settle_odd;
    earlier codes lie 4 codes off. VALID rises with sample valid_from.
    """
    step, edges = 0.25, 10.0 + 20.0 * np.arange(18)
    time = np.arange(0.0, 357.0 + step / 2, step)
    clock = np.where(((time - 10.0) % 20.0 < 10.0) & (time >= 10.0), 1.2, 0.0)
    positive = ((time + 15.0) // 20.0) % 2 == 1
    inp = np.where(positive, 0.605, 0.595)
    pd = np.where(time < release_ns, 1.2, 0.0)
    codes, flags = np.zeros_like(time, dtype=int), np.zeros_like(time)
    for index, edge in enumerate(edges):
        settled, start = (26, settle_even) if index % 2 == 0 else (5, settle_odd)
        code = settled if index >= start else settled - 4
        codes[time >= edge + 2.0] = code
        flags[time >= edge + 2.0] = 1.2 if index >= valid_from else 0.0
    bits = [((codes >> bit) & 1) * 1.2 for bit in range(4, -1, -1)]
    table = np.column_stack([time * 1e-9, clock, pd, inp, 1.2 - inp, *bits, flags])
    names = "time clock pd inp inn nh4 nh3 nh2 nh1 nh0 valid"
    np.savetxt(tmp_path / "wake.txt", table, fmt="%.6g", header=names, comments="")
    (tmp_path / "run.log").write_text(f"release_ns = {release_ns}\n" + state_lines())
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
    assert settled == [12]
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


def test_waveforms_without_the_input_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        wake.wake_figures(wake_folder(tmp_path, held_input=False), 1.2)


@pytest.mark.parametrize("settle_even, settle_odd, wake_time", [
    # the later level sets the time: the sample of edge 10 + 20 k ns is read at 15 + 20 k ns
    (8, 11, 15.0 + 20.0 * 10 - 30.2),
    (12, 7, 15.0 + 20.0 * 11 - 30.2),
])
def test_alternating_input_known_answer(tmp_path, settle_even, settle_odd, wake_time):
    folder = alternating_folder(tmp_path, settle_even, settle_odd, valid_from=6)
    figures = wake.wake_figures(folder, 1.2)
    assert figures[0] == pytest.approx(wake_time, abs=0.3)
    assert figures[2] == [26, 5]
    # valid samples from 6 on, before each level settles
    late = [index for index in range(6, 18) if index < (settle_even if index % 2 == 0 else settle_odd)]
    assert figures[1] == len(late)


def test_alternating_input_with_late_valid(tmp_path):
    folder = alternating_folder(tmp_path, 8, 11, valid_from=13)
    wake_time, early = wake.wake_figures(folder, 1.2)[:2]
    assert wake_time == pytest.approx(15.0 + 20.0 * 13 - 30.2, abs=0.3)
    assert early == 0


def test_input_pattern():
    assert wake.input_pattern([1, 1, 1]) == 1
    assert wake.input_pattern([1, -1, 1, -1]) == 2
    assert wake.input_pattern([-1, 1, -1]) == 2
    with pytest.raises(measure.MeasureError):
        wake.input_pattern([1, -1, -1, 1])
    with pytest.raises(measure.MeasureError):
        wake.input_pattern([1])


def test_power_down_state_known_answer(tmp_path):
    (tmp_path / "run.log").write_text(state_lines(1.08))
    assert wake.power_down_state(tmp_path / "run.log", 1.08) == pytest.approx(1.077)


@pytest.mark.parametrize("low", [1.2 - 0.025, 0.0, 0.6])
def test_line_off_vdd_fails(tmp_path, low):
    (tmp_path / "run.log").write_text(state_lines(1.2, low))
    with pytest.raises(measure.MeasureError, match="pd_refun_start_v"):
        wake.power_down_state(tmp_path / "run.log", 1.2)


def test_line_within_the_band_passes(tmp_path):
    (tmp_path / "run.log").write_text(state_lines(1.2, 1.2 - 0.015))
    assert wake.power_down_state(tmp_path / "run.log", 1.2) == pytest.approx(1.185)


def test_missing_power_down_state_fails(tmp_path):
    text = "".join(line + "\n" for line in state_lines().splitlines() if "refdn_release" not in line)
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(measure.MeasureError):
        wake.power_down_state(tmp_path / "run.log", 1.2)


def test_garbled_power_down_state_fails(tmp_path):
    (tmp_path / "run.log").write_text(state_lines().replace("pd_refcp_start_v = 1.198", "pd_refcp_start_v = 1.1x8"))
    with pytest.raises(measure.MeasureError):
        wake.power_down_state(tmp_path / "run.log", 1.2)


def fake_run(tmp_path, monkeypatch, state):
    """wake.run with a simulator that leaves the case waveforms and a log with the given state."""
    def simulate(deck, folder, name):
        wake_folder(Path(folder), log=None)
        return (CASES / "wake_run.log").read_text() + state

    monkeypatch.setattr(wake.spice, "run", simulate)
    monkeypatch.setattr(wake.spice, "logic_cosim", lambda folder: "")
    return wake.run(wake.spice.corner("tt"), "late", tmp_path)


def test_wake_run_from_the_power_down_state_known_answer(tmp_path, monkeypatch):
    wake_time, early, settled = fake_run(tmp_path, monkeypatch, state_lines())[:3]
    assert wake_time == pytest.approx(99.75, abs=0.01) and early == 1 and settled == [12]


def test_wake_run_with_lines_off_vdd_fails(tmp_path, monkeypatch):
    with pytest.raises(measure.MeasureError, match="pd_refun_start_v"):
        fake_run(tmp_path, monkeypatch, state_lines(1.2, 0.0))
