"""Reference level tests."""

from pathlib import Path

import numpy as np
import pytest

from window_adc import blocks, crossings, levels, spice

CASES = Path(__file__).parent / "cases"
SIGNS = {"CP": 1, "CN": 1, "UP": 1, "UN": -1, "DP": -1, "DN": 1}
FIRST_TAPS = {"CP": 16, "CN": 16, "UP": 32, "UN": 32, "DP": 32, "DN": 32}
OFFSETS_MV = {"CP": 1.0, "CN": -0.5, "UP": 2.0, "UN": 0.0, "DP": -3.0, "DN": 0.25}


def taps(vcm=0.6):
    return {line: vcm + (FIRST_TAPS[line] + SIGNS[line] * np.arange(32) - 32) * 0.002 for line in FIRST_TAPS}


def fake_runs(monkeypatch, mux, seed, offsets_mv):
    """The mux run and the buffer sweep replaced by known tables, each buffer a unity follower with an offset."""
    inputs = blocks.SWEEP_LOW + blocks.SWEEP_STEP * np.arange(161)
    curves = {(seed, line): inputs + offset / 1000 for line, offset in offsets_mv.items()}
    monkeypatch.setattr(blocks, "run_mux", lambda job: mux)
    monkeypatch.setattr(blocks, "run_sweep", lambda job: (inputs, curves))


def test_simulate_gives_each_tap_plus_its_buffer_offset(monkeypatch, tmp_path):
    fake_runs(monkeypatch, taps(), 7, OFFSETS_MV)
    table = levels.simulate(spice.corner("ss"), 7, tmp_path)
    for line, values in table.items():
        print(f"{line}: {values[0]:.4f} to {values[-1]:.4f} V")
        assert values == pytest.approx(taps()[line] + OFFSETS_MV[line] / 1000, abs=1e-9)
    assert table["UN"][5] == pytest.approx(0.590, abs=1e-9)
    assert table["DP"][5] == pytest.approx(0.587, abs=1e-9)

    # the crossings read the same tables from levels.log
    logged = crossings.level_table((tmp_path / "levels.log").read_text())
    assert all(logged[line] == pytest.approx(table[line], abs=1e-9) for line in levels.LINES)


def test_simulate_fails_on_a_reversed_line_and_keeps_its_record(monkeypatch, tmp_path):
    mux = taps()
    mux["UN"] = mux["UN"][::-1]
    fake_runs(monkeypatch, mux, 7, OFFSETS_MV)
    with pytest.raises(spice.SpiceError, match="UN"):
        levels.simulate(spice.corner("ss"), 7, tmp_path)
    steps = crossings.level_steps(crossings.level_table((tmp_path / "levels.log").read_text()))
    print(steps)
    assert steps["step_min_mv"] == pytest.approx(-2.0)


def test_simulate_fails_without_the_seeds_buffers(monkeypatch, tmp_path):
    fake_runs(monkeypatch, taps(), 8, OFFSETS_MV)
    with pytest.raises(blocks.BlockError, match="seed 7"):
        levels.simulate(spice.corner("ss"), 7, tmp_path)


def test_simulate_fails_on_a_tap_beyond_the_sweep(monkeypatch, tmp_path):
    mux = taps()
    mux["DN"] = mux["DN"] + 0.03
    fake_runs(monkeypatch, mux, 7, OFFSETS_MV)
    with pytest.raises(blocks.BlockError, match="DN"):
        levels.simulate(spice.corner("ss"), 7, tmp_path)


def test_mux_deck_has_no_buffers_and_the_operating_points_deck_has_the_seed():
    corner = spice.corner("ss")
    mux = levels.levels_deck(corner, None, buffers=False)
    full = levels.levels_deck(corner, 7)
    assert " refbuf\n" not in mux and "alter @" not in mux
    assert mux.count("\nop\n") == full.count("\nop\n") == levels.CODES
    assert "echo mux_dn_31 = $&mux_dn_31" in mux and "echo level_dn_31 = $&level_dn_31" in full
    assert full.count(" refbuf\n") == 6 and "alter @n.xbufcp." in full
