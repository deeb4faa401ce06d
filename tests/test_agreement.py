"""Model against transistors on the ramp."""

import numpy as np
import pytest

from window_adc import measure, ramp, trim


def trimmed_result(centre, selects, gains):
    tables = trim.nominal_tables()
    codes = {"CP": 17, "CN": 15, "UP": 10, "UN": 10, "DP": 5, "DN": 5}
    return {"tables_v": {line: list(values) for line, values in tables.items()}, "centre_mv": list(centre),
            "gains": {str(index): gain for index, gain in gains.items()},
            "final": {"codes": codes, "selects": list(selects)}}


def test_line_references_follow_the_codes():
    result = trimmed_result([0.0] * 31, ["C"] * 29 + ["U", "D"], {})
    references = ramp.line_references(result)
    print(f"references: C {references[0]:.2f}, U {references[29]:.2f}, D {references[30]:.2f} mV")
    assert references[0] == pytest.approx(4.0, abs=1e-6)
    assert references[29] == pytest.approx(40.0, abs=1e-6)
    assert references[30] == pytest.approx(-20.0, abs=1e-6)


def test_model_codes_shift_by_gain_times_reference():
    # slice 0 on REFU with a gain of 0.5 moves from -30 to -10 mV, slice 1 on REFD from 30 to 20 mV
    centre = [-30.0, 30.0] + [100.0] * 29
    result = trimmed_result(centre, ["U", "D"] + ["C"] * 29, {0: 0.5, 1: 0.5})
    inputs = [-20.0, -11.0, -9.0, 19.0, 21.0, 29.0, 31.0]
    codes = ramp.model_codes(result, inputs)
    print(f"codes {list(codes)}")
    assert list(codes) == [0, 0, 1, 1, 2, 2, 2]


def test_rms_codes():
    assert ramp.rms_codes([1, 2, 3, 4], [1, 2, 3, 4]) == 0
    assert ramp.rms_codes([1, 2, 3, 4], [2, 2, 3, 2]) == pytest.approx(np.sqrt(5 / 4))
    assert ramp.rms_codes([2, 2, 3, 2], [1, 2, 3, 4]) == pytest.approx(np.sqrt(5 / 4))
    with pytest.raises(measure.MeasureError):
        ramp.rms_codes([1, 2, 3], [1, 2])
    with pytest.raises(measure.MeasureError):
        ramp.rms_codes([], [])
