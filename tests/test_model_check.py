"""Model threshold check tests."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from window_adc import blocks, model, spice, thresholds

CASES = Path(__file__).parent / "cases"
LABELS = ["C", "U", "D"]


def line_sets(values):
    return {line: np.array(value, dtype=float) for line, value in zip(model.LINES, values)}


def test_threshold_error_known_answer():
    predicted = np.full(31, 2.0)
    bisected = np.full(31, 2.0)
    bisected[:4] = 0.0
    rms, worst, worst_slice = model.threshold_error(predicted, bisected)
    print(f"rms {rms:.4f} mV, worst {worst:.4f} mV at slice {worst_slice}")
    assert rms == pytest.approx(np.sqrt(16 / 31))
    assert (worst, worst_slice) == (pytest.approx(2.0), 0)


def test_check_figures_over_three_lines():
    # differences of 1 mV on every REFC slice, 3 mV on REFU slice 4 and -2 mV on REFD slice 30
    predicted = line_sets([np.ones(31), np.zeros(31), np.zeros(31)])
    bisected = line_sets([np.zeros(31), np.zeros(31), np.zeros(31)])
    bisected["U"][4] = -3.0
    bisected["D"][30] = 2.0
    figures = model.check_figures(predicted, bisected)
    print(figures)
    assert figures["rms_mv"] == pytest.approx(np.sqrt((31 + 9 + 4) / 93))
    assert figures["rms_c_mv"] == pytest.approx(1.0)
    assert figures["rms_u_mv"] == pytest.approx(3 / np.sqrt(31))
    assert figures["rms_d_mv"] == pytest.approx(2 / np.sqrt(31))
    assert (figures["max_mv"], figures["worst_line"], figures["worst_slice"]) == (pytest.approx(3.0), "U", 4)


def test_check_figures_find_the_worst_in_either_order():
    predicted = line_sets([np.zeros(31)] * 3)
    bisected = line_sets([np.zeros(31)] * 3)
    bisected["U"][4], bisected["D"][30] = 2.5, -1.5
    first = model.check_figures(predicted, bisected)
    bisected["U"][4], bisected["D"][30] = 1.5, -2.5
    second = model.check_figures(predicted, bisected)
    print(first["worst_line"], first["worst_slice"], second["worst_line"], second["worst_slice"])
    assert (first["worst_line"], first["worst_slice"], first["max_mv"]) == ("U", 4, pytest.approx(2.5))
    assert (second["worst_line"], second["worst_slice"], second["max_mv"]) == ("D", 30, pytest.approx(2.5))


@pytest.mark.parametrize("damage", ["no line", "short", "not a number", "array"])
def test_check_figures_refuse_missing_or_garbled_input(damage):
    predicted = line_sets([np.zeros(31)] * 3)
    bisected = line_sets([np.zeros(31)] * 3)
    if damage == "no line":
        del bisected["D"]
    elif damage == "short":
        predicted["U"] = np.zeros(30)
    elif damage == "not a number":
        bisected["C"][7] = np.nan
    else:
        bisected = np.zeros(31)
    print(f"check with {damage}")
    with pytest.raises(model.ModelError):
        model.check_figures(predicted, bisected)


class Known:
    """Parameters with fixed thresholds on the three lines."""
    shift_mv = 50.0

    def thresholds(self, seed):
        return {"C": np.full(31, 10.0), "U": np.full(31, 30.0), "D": np.full(31, -20.0)}

    def linear_thresholds(self, seed):
        return {"C": np.zeros(31), "U": np.full(31, 50.0), "D": np.full(31, -50.0)}


def test_effective_thresholds_add_each_line_times_its_gain():
    # gains U 0.4, D 0.6, C 0.5; lines at REFC +4 mV, REFU +20 mV and REFD -30 mV
    tables = {line: np.full(32, 0.6) for line in blocks.BUFFER_LINES}
    tables["CP"][17] = 0.604
    tables["UP"][3], tables["UN"][5] = 0.61, 0.59
    tables["DP"][8], tables["DN"][9] = 0.585, 0.615
    codes = {"CP": 17, "CN": 16, "UP": 3, "UN": 5, "DP": 8, "DN": 9}
    found = model.effective_thresholds(Known(), 7, tables, codes)
    print({line: float(values[0]) for line, values in found.items()})
    assert found["C"] == pytest.approx(np.full(31, 10.0 + 0.5 * 4))
    assert found["U"] == pytest.approx(np.full(31, 10.0 + 0.4 * 20))
    assert found["D"] == pytest.approx(np.full(31, 10.0 + 0.6 * -30))
    linear = model.effective_thresholds(Known(), 7, tables, codes, linear=True)
    assert linear["U"] == pytest.approx(np.full(31, 20.0))


def test_check_deck_switches_the_selects_in_turn():
    corner = spice.corner("ss")
    references = {line: 0.6 + 0.001 * number for number, line in enumerate(blocks.BUFFER_LINES)}
    job = blocks.check_job(corner, 2, 7, references, {"C": -12.0, "U": 20.0, "D": -40.0}, "unused")
    _, index, seed, volts, line, searches, _ = job
    assert (index, seed, line, volts) == (2, 7, "C", references)
    assert [search.label for search in searches] == LABELS
    assert [(search.low_mv, search.high_mv) for search in searches] == [(-20.0, -4.0), (12.0, 28.0), (-48.0, -32.0)]
    deck = thresholds.trip_deck(corner, index, None, volts, line, core=CASES / "adc_core_lines.spice", searches=searches)
    control = deck[deck.index(".control"):]
    print(control)

    # the deck starts on REFC, REFU is SEL 01 and REFD is SEL 10, each restored to 00
    assert "vsel1 sel1 0 dc 0\n" in deck and "vsel0 sel0 0 dc 0\n" in deck
    assert "vrefup refup_source 0 dc 0.602000" in deck
    order = ["echo trip_mv_C", "alter vsel1 dc = 0\nalter vsel0 dc = 1.08", "echo trip_mv_U",
             "alter vsel1 dc = 0\nalter vsel0 dc = 0", "alter vsel1 dc = 1.08\nalter vsel0 dc = 0", "echo trip_mv_D"]
    places = [control.index(text) for text in order]
    assert places == sorted(places)
    assert control.count("alter vsel") == 8
    assert control.rstrip().endswith("alter vsel1 dc = 0\nalter vsel0 dc = 0\n.endc\n.end")


def test_check_job_refuses_a_missing_line():
    corner = spice.corner("ss")
    references = {line: 0.6 for line in blocks.BUFFER_LINES}
    with pytest.raises(blocks.BlockError, match="REFD"):
        blocks.check_job(corner, 3, 7, references, {"C": 0.0, "U": 20.0}, "unused")
    del references["DN"]
    with pytest.raises(blocks.BlockError, match="DN"):
        blocks.check_job(corner, 3, 7, references, {"C": 0.0, "U": 20.0, "D": -20.0}, "unused")


def test_check_log_gives_every_line():
    found = blocks.trip_values((CASES / "check_trip.log").read_text(), LABELS)
    print(found)
    assert found == {"C": -11.6406, "U": 21.1719, "D": -38.9531}


@pytest.mark.parametrize("case", ["check_trip_missing.log", "check_trip_garbled.log"])
def test_check_log_missing_or_garbled_fails(case):
    with pytest.raises((blocks.BlockError, spice.SpiceError)):
        blocks.trip_values((CASES / case).read_text(), LABELS)


def burn(seconds):
    """A child process that spends the given CPU time."""
    code = f"import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end: pass\nprint('done')"
    return subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True).stdout.strip()


def test_timed_counts_the_cpu_of_the_runs_it_started():
    result, cpu = blocks.timed(burn, 0.4)
    print(f"{result}, {cpu:.2f} CPU s")
    assert result == "done"
    assert 0.35 < cpu < 1.0
