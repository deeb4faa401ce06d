"""Model ladder tests."""

import numpy as np
import pytest

from window_adc import model_ladder, trim

VCM = 0.6


def reversed_shift_taps(tables):
    """UP and DN read from the top of their taps down, as a swapped mux would give them."""
    changed = {line: np.array(values, dtype=float) for line, values in tables.items()}
    for line in ("UP", "DN"):
        changed[line] = changed[line][::-1]
    return changed


def test_nominal_ladder_reaches_124_mv_in_2_mv_steps():
    figures = model_ladder.shift_figures(trim.nominal_tables(VCM), VCM)
    print(f"nominal: {figures}")
    for line in "UD":
        assert figures[line]["reach_mv"] == pytest.approx(124.0, abs=1e-6)
        assert figures[line]["step_mv"] == pytest.approx(2.0, abs=1e-6)


def test_reversed_taps_lose_reach_and_step():
    figures = model_ladder.shift_figures(reversed_shift_taps(trim.nominal_tables(VCM)), VCM)
    print(f"reversed: {figures}")
    for line in "UD":
        assert figures[line]["reach_mv"] <= 64.0 + 1e-6
        assert figures[line]["step_mv"] <= 0.0


def test_swapped_direction_is_not_reach():
    tables = {line: np.array(values) for line, values in trim.nominal_tables(VCM).items()}
    tables["UP"], tables["UN"] = tables["UN"].copy(), tables["UP"].copy()
    figures = model_ladder.shift_figures(tables, VCM)
    assert figures["U"]["reach_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["D"]["reach_mv"] == pytest.approx(124.0, abs=1e-6)


@pytest.mark.parametrize("weak", ["U", "D"])
def test_each_line_is_judged_on_its_own(weak):
    tables = {line: np.array(values) for line, values in trim.nominal_tables(VCM).items()}
    # halve one line's span about VCM
    for line in {"U": ("UP", "UN"), "D": ("DP", "DN")}[weak]:
        tables[line] = VCM + (tables[line] - VCM) / 2
    figures = model_ladder.shift_figures(tables, VCM)
    strong = "D" if weak == "U" else "U"
    assert figures[weak]["reach_mv"] == pytest.approx(62.0, abs=1e-6)
    assert figures[strong]["reach_mv"] == pytest.approx(124.0, abs=1e-6)


def test_garbled_table_fails():
    tables = {line: np.array(values) for line, values in trim.nominal_tables(VCM).items()}
    tables["UN"][3] = np.nan
    with pytest.raises(model_ladder.LadderError):
        model_ladder.shift_figures(tables, VCM)


def test_missing_line_fails():
    tables = dict(trim.nominal_tables(VCM))
    del tables["DN"]
    with pytest.raises(KeyError):
        model_ladder.shift_figures(tables, VCM)
