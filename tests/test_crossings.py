"""Range crossing tests."""

from pathlib import Path

import numpy as np
import pytest

from window_adc import crossings, levels, spice

CASES = Path(__file__).parent / "cases"
LIMITS = {"resolve.resolve_ns": (None, 4.0)}


def resolve_rows(case):
    found = crossings.read_figures((CASES / case).read_text())
    return {row.figure: row for row in crossings.judge_figures("ss_1p32V_m40C", "resolve", found, LIMITS)}


def level_table(steps_mv):
    """Six lines stepping 2 mV a code in their own directions, with some steps replaced."""
    table = {}
    for line, direction in crossings.DIRECTIONS.items():
        steps = np.full(levels.CODES - 1, 2.0)
        for index, step in steps_mv.get(line, {}).items():
            steps[index] = step
        table[line] = 0.6 + direction * np.concatenate([[0.0], np.cumsum(steps)]) / 1000
    return table


def test_known_log_gives_its_figures():
    print("crossings: resolve log excerpt at ff, 1.08 V, 105 C")
    rows = resolve_rows("crossings_resolve.log")
    assert rows["resolve_ns"].value == pytest.approx(0.541103)
    assert rows["resolve_ns"].verdict == "pass"
    assert rows["trip_mv"].value == pytest.approx(0.0366211)
    assert rows["trip_mv"].verdict == "no limit"


def test_missing_figure_is_a_failed_run():
    rows = resolve_rows("crossings_resolve_no_figure.log")
    assert rows["resolve_ns"].verdict == "failed run"
    assert rows["resolve_ns"].value is None
    assert "resolve_ns" in rows["resolve_ns"].reason


def test_garbled_figure_is_a_failed_run():
    rows = resolve_rows("crossings_resolve_garbled.log")
    assert rows["resolve_ns"].verdict == "failed run"


def test_limit_catches_a_miss_in_both_directions():
    assert crossings.judge(3.9, (None, 4.0))[0] == "pass"
    assert crossings.judge(4.1, (None, 4.0)) == ("miss", "0.1 above")
    assert crossings.judge(51.0, (50.0, None))[0] == "pass"
    assert crossings.judge(49.0, (50.0, None)) == ("miss", "1 below")
    assert crossings.judge(0.4, (0.5, 4.0))[0] == "miss"
    assert crossings.judge(4.5, (0.5, 4.0))[0] == "miss"
    assert crossings.judge(2.0, (0.5, 4.0))[0] == "pass"
    assert crossings.judge(-1e9, (None, None))[0] == "no limit"


def test_limits_from_the_rows():
    known = crossings.limits()
    assert known["resolve.resolve_ns"] == (None, 4)
    assert known["refbuf_ac.phase_margin_deg"] == (50, None)
    assert known["pd_current.ipd_ua"] == (None, 10)

    # the stretch row of 100 ns must not tighten the wake limit
    assert known["wake.wake_ns"] == (None, 200)
    assert known["wake.early_valid_codes"] == (None, 0)


def test_level_steps_pick_the_worst_line_in_either_order():
    print("crossings: level steps with the smallest step on CP, then on UN")
    first = crossings.level_steps(level_table({"CP": {3: 1.0}, "UN": {5: 3.0}}))
    second = crossings.level_steps(level_table({"CP": {3: 3.0}, "UN": {5: 1.0}}))
    assert first == pytest.approx({"step_min_mv": 1.0, "step_max_mv": 3.0})
    assert second == pytest.approx({"step_min_mv": 1.0, "step_max_mv": 3.0})


def test_level_steps_catch_a_reversed_line():
    table = level_table({})
    table["DP"] = table["DP"][::-1]
    steps = crossings.level_steps(table)
    assert steps["step_min_mv"] == pytest.approx(-2.0)
    assert crossings.judge(steps["step_min_mv"], (0.5, None))[0] == "miss"


def test_level_steps_need_every_line():
    table = level_table({})
    del table["DN"]
    with pytest.raises(spice.SpiceError):
        crossings.level_steps(table)


def test_level_table_needs_every_code():
    text = "\n".join(f"level_{line.lower()}_{code} = 0.6" for line in levels.LINES for code in range(levels.CODES))
    assert crossings.level_table(text)["CP"].shape == (levels.CODES,)
    with pytest.raises(spice.SpiceError):
        crossings.level_table(text.replace("level_dn_31 = 0.6", ""))


def test_wake_post_output_gives_its_figures():
    found = crossings.read_figures((CASES / "crossings_wake_post.txt").read_text())
    rows = {row.figure: row for row in crossings.judge_figures(
        "ff_1p08V_105C", "wake", found, {"wake.wake_ns": (None, 200), "wake.early_valid_codes": (None, 0)})}
    assert rows["wake_ns"].value == pytest.approx(144.8)
    assert rows["wake_ns"].verdict == "pass"
    assert rows["early_valid_codes"].value == 2
    assert rows["early_valid_codes"].verdict == "miss"


def test_deck_gets_header_and_absolute_includes():
    corner = crossings.crossings()[0]
    deck = crossings.bench_deck("refbuf_dc", corner).splitlines()
    assert deck[0] == (crossings.BENCHES / "refbuf_dc.sp").read_text().splitlines()[0]
    assert deck[1].startswith(".lib ") and "mos_ff" in deck[1]
    assert ".param vdd=1.08" in deck and ".temp 105" in deck
    includes = [line.split(None, 1)[1].strip('"') for line in deck if line.lower().startswith(".include")]
    assert includes and all(Path(path).is_absolute() and Path(path).is_file() for path in includes)


def test_missing_include_fails(tmp_path, monkeypatch):
    (tmp_path / "broken.sp").write_text("* broken bench\n.include ../spice/nokit.spice\n.end\n")
    monkeypatch.setattr(crossings, "BENCHES", tmp_path)
    with pytest.raises(spice.SpiceError, match="nokit"):
        crossings.bench_deck("broken", crossings.crossings()[0])


def test_document_lists_failed_runs():
    rows = [crossings.Row("ff_1p08V_105C", "resolve", "resolve_ns", 4.2, (None, 4), "miss", "0.2 above"),
            crossings.Row("ss_1p32V_m40C", "levels", "", None, (None, None), "failed run", "no levels.log")]
    text = crossings.document(rows, "abc123")
    assert "generated by ``make crossings``" in "\n".join(text.splitlines()[:5])
    assert "failed run" in text and "no levels.log" in text and "at most 4" in text
    assert "1 misses and 1 failed runs" in text
