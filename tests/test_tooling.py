"""Runner, level table and generated include tests."""

import os
from pathlib import Path

import numpy as np
import pytest

from window_adc import levels, mismatch, ramp, spice, thresholds

ROOT = Path(__file__).resolve().parent.parent


def test_values_read_printed_figures():
    text = "trip_mv = -12.5\niavdd               =  -1.765676e-03 from=  7.0e-08 to=  1.1e-07\nother text\n"
    found = spice.values(text, "trip_mv", "iavdd")
    assert found["trip_mv"] == -12.5
    assert found["iavdd"] == pytest.approx(-1.765676e-03)


def test_values_missing_figure_fails():
    with pytest.raises(spice.SpiceError):
        spice.values("trip_mv = 3\n", "trip_mv", "resolve_ns")


def test_error_lines_are_caught():
    assert spice.ERROR.search("Error: Transient op failed, timestep too small")
    assert spice.ERROR.search("doAnalyses: TRAN:  Timestep too small; initial timepoint")
    assert spice.ERROR.search("meas tran decided find v(dout) at=1 failed!")
    assert not spice.ERROR.search("Note: Starting dynamic gmin stepping")


def test_corners_come_from_the_locked_file():
    slow = spice.corner("ss")
    assert slow.name == "ss_1p08V_m40C" and slow.vdd == 1.08 and slow.temp == -40 and slow.res == "wcs"
    assert spice.corner("ff_1p32V_105C").param("vcm") == 0.6
    with pytest.raises(spice.SpiceError):
        spice.corner("nokit")


def nominal_table(vcm=0.6):
    taps = {"CP": 16, "CN": 16, "UP": 32, "UN": 32, "DP": 32, "DN": 32}
    signs = {"CP": 1, "CN": 1, "UP": 1, "UN": -1, "DP": -1, "DN": 1}
    return {line: vcm + (taps[line] + signs[line] * np.arange(32) - 32) * 0.002 for line in taps}


def test_level_table_accepts_its_own_directions():
    levels.check(nominal_table(), spice.corner("tt"))


def test_level_table_with_a_line_reversed_fails():
    table = nominal_table()
    table["UN"] = table["UN"][::-1]
    with pytest.raises(spice.SpiceError):
        levels.check(table, spice.corner("tt"))


def test_level_table_with_a_doubled_step_fails():
    table = nominal_table()
    table["CP"] = 0.6 + (np.arange(32) - 16) * 0.005
    with pytest.raises(spice.SpiceError):
        levels.check(table, spice.corner("tt"))


def test_ramp_runs_low_to_high_over_forty_cycles():
    steps = ramp.ramp_inputs(-30.0, 30.0)
    assert len(steps) == 40 and steps[0] == -30.0 and steps[-1] == 30.0
    assert np.all(np.diff(steps) > 0)


def test_trip_deck_names_the_slice_draw():
    corner = spice.corner("tt")
    deck = thresholds.trip_deck(corner, 5, 7, thresholds.nominal_references(corner), "U")
    expected = mismatch.alter_lines(7, {"xslice": "slice5"}).splitlines()[0]
    assert expected in deck
    assert "vsel1 sel1 0 dc 0" in deck and "vsel0 sel0 0 dc 1.2" in deck


def test_ramp_deck_pins_follow_the_trim(tmp_path):
    # Slice 0 on REFU (SEL1:0 = 01) and slice 30 on REFD (SEL61:60 = 10), CP code 17 and DN code 1.
    selects = ["U"] + ["C"] * 29 + ["D"]
    word = 1 | (2 << 60)
    final = {"median_mv": 0.0, "sigma_os_mv": 30.0, "sel_word": word, "selects": selects,
             "codes": {"CP": 17, "CN": 16, "UP": 15, "UN": 15, "DP": 15, "DN": 1},
             "rq_table": [8 * number - 124 for number in range(32)]}
    deck, inputs = ramp.ramp_deck(spice.corner("tt"), 7, {"final": final}, tmp_path)
    lines = deck.splitlines()
    start = lines.index("xadc vdda 0 vref inp inn clock pd")
    sel = lines[start + 1].split()[1:]
    codes = lines[start + 2].split()[1:]
    assert len(sel) == 62 and sel[0] == "vdd" and sel[1] == "0" and sel[-1] == "vdd" and sel[-2] == "0"
    assert sel.count("vdd") == 2
    assert codes[:5] == ["vdd", "0", "0", "0", "vdd"]
    assert codes[25:] == ["0", "0", "0", "0", "vdd"]
    assert len(inputs) == ramp.LEAD_CYCLES + ramp.CYCLES + ramp.LATENCY_CYCLES + 1
    assert inputs[ramp.LEAD_CYCLES] == -30.0 and inputs[ramp.LEAD_CYCLES + ramp.CYCLES - 1] == 30.0
    assert '"+rq_table=./rq_table.hex"' in deck
    assert (tmp_path / "rq_table.hex").read_text().splitlines()[:2] == ["184", "18c"]


def test_extracted_slice_stands_in_for_the_schematic(monkeypatch):
    extracted = ROOT / "tests" / "cases" / "mismatch_extracted.spice"
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SLICE_NETLIST", str(extracted))
    text = spice.cells(spice.corner("tt"))
    assert str(extracted) in text and "comparator.spice" not in text and "slice.spice\"" not in text
    assert "refbuf.spice" in text and "adc_core.spice" in text
    assert mismatch.netlist_in_use() == extracted.read_text().rstrip("\n")


def test_missing_extracted_slice_fails(monkeypatch):
    monkeypatch.setenv("SLICE_NETLIST", str(ROOT / "build" / "nokit" / "slice.spice"))
    with pytest.raises(spice.SpiceError):
        spice.cells(spice.corner("tt"))


CASES = ROOT / "tests" / "cases"


def fake_ngspice(tmp_path, monkeypatch, notes):
    """An ngspice on PATH that prints a short log and the notes of a case on stderr."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\necho 'Circuit: latch'\ncat '{CASES / notes}' >&2\necho 'settle_ns = 1.5'\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))


@pytest.mark.parametrize("notes", ["fallback_transient_op.log", "fallback_transient_iterations.log"])
def test_fallback_fails_a_deck_with_initial_conditions(tmp_path, monkeypatch, notes):
    fake_ngspice(tmp_path, monkeypatch, notes)
    with pytest.raises(spice.SpiceError, match="drops .ic"):
        spice.run((CASES / "fallback_deck_ic.sp").read_text(), tmp_path / "run")


@pytest.mark.parametrize("notes", ["fallback_transient_op.log", "fallback_transient_iterations.log"])
def test_fallback_passes_a_deck_without_initial_conditions(tmp_path, monkeypatch, notes):
    fake_ngspice(tmp_path, monkeypatch, notes)
    text = spice.run((CASES / "fallback_deck_plain.sp").read_text(), tmp_path / "run")
    assert spice.values(text, "settle_ns")["settle_ns"] == 1.5


def test_converged_operating_point_passes_a_deck_with_initial_conditions(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "fallback_converged.log")
    text = spice.run((CASES / "fallback_deck_ic.sp").read_text(), tmp_path / "run")
    assert "settle_ns" in text


def test_fallback_in_the_log_itself_fails():
    deck = (CASES / "fallback_deck_ic.sp").read_text()
    with pytest.raises(spice.SpiceError):
        spice.check_fallback(deck, "Circuit: latch\n", "Note: Transient op started\n")
    spice.check_fallback(deck, "Circuit: latch\nNote: Starting dynamic gmin stepping\n")


@pytest.mark.parametrize("source_ohms", [(600.0, 150.0), (150.0, 600.0)])
def test_ramp_deck_drives_each_input_through_its_own_impedance(tmp_path, source_ohms):
    final = {"median_mv": 0.0, "sigma_os_mv": 30.0, "sel_word": 0, "selects": ["C"] * 31,
             "codes": {"CP": 16, "CN": 16, "UP": 15, "UN": 15, "DP": 15, "DN": 15},
             "rq_table": [8 * number - 124 for number in range(32)]}
    deck = ramp.ramp_deck(spice.corner("tt"), 7, {"final": final}, tmp_path, source_ohms=source_ohms)[0]
    lines = deck.splitlines()
    assert f"rinp inp_source inp {source_ohms[0]:g}" in lines and f"rinn inn_source inn {source_ohms[1]:g}" in lines
    plain = ramp.ramp_deck(spice.corner("tt"), 7, {"final": final}, tmp_path)[0].splitlines()
    assert f"rinp inp_source inp {thresholds.DRIVER_OHMS:g}" in plain
    assert f"rinn inn_source inn {thresholds.DRIVER_OHMS:g}" in plain


def test_workers_are_capped_at_the_cores(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    assert spice.workers(4) == 2
    assert spice.workers(0) == 1
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(8)))
    assert spice.workers(3) == 3
    assert spice.workers(16) == 8


def test_workers_under_signoff_take_half_the_cores(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_1p20V_27C")
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    assert spice.workers(4) == 1
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0})
    assert spice.workers(3) == 1
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(8)))
    assert spice.workers(3) == 3
    assert spice.workers(16) == 4
