"""Re-quantized code on the transistors' ramp."""

import numpy as np
import pytest

from window_adc import measure, ramp

STAIRCASE = [8 * number - 124 for number in range(32)]
LSB = 2.0


def ideal_ramp():
    inputs = np.linspace(-31.0, 31.0, 40)
    n_h = np.clip(np.floor(inputs / LSB + 16), 0, 31).astype(int)
    return inputs, n_h


def test_signed_codes_of_nine_bits():
    print("unsigned 0, 255, 256, 511, 300")
    assert ramp.signed_codes([0, 255, 256, 511, 300]).tolist() == [0, 255, -256, -1, -212]


@pytest.mark.parametrize("codes", [[512], [-1]])
def test_signed_codes_beyond_nine_bits_fail(codes):
    with pytest.raises(measure.MeasureError):
        ramp.signed_codes(codes)


def test_rq_on_an_ideal_ramp_follows_the_table():
    inputs, n_h = ideal_ramp()
    rq = np.array(STAIRCASE)[n_h]
    inl, inl_rq, mismatches = ramp.rq_figures(n_h, rq, np.ones(40, bool), inputs, STAIRCASE, LSB)
    print(f"ideal ramp: n_H INL {inl:.4f} LSB, RQ INL {inl_rq:.4f} LSB, {mismatches} mismatches")
    assert mismatches == 0
    assert inl_rq == pytest.approx(inl, rel=1e-9)
    assert inl < 0.35


def test_rq_of_the_wrong_entry_is_counted():
    inputs, n_h = ideal_ramp()
    shifted = np.array(STAIRCASE)[np.clip(n_h + 1, 0, 31)]
    doubled = 2 * np.array(STAIRCASE)[n_h] // 2 + 8 * (n_h % 2)
    _, _, off_by_one = ramp.rq_figures(n_h, shifted, np.ones(40, bool), inputs, STAIRCASE, LSB)
    _, _, odd_codes = ramp.rq_figures(n_h, doubled, np.ones(40, bool), inputs, STAIRCASE, LSB)
    print(f"mismatches: one entry off {off_by_one}, odd codes moved {odd_codes}")
    assert off_by_one == int(np.sum(np.clip(n_h + 1, 0, 31) != n_h))
    assert odd_codes == int(np.sum(n_h % 2))


def test_rq_mends_a_bunched_staircase():
    inputs, _ = ideal_ramp()
    # thresholds bunched toward the centre; the table places each code at its own input
    steps = np.arange(1, 32) - 16
    thresholds = LSB * steps * (1 + 0.04 * np.abs(steps))
    bunched = np.searchsorted(thresholds, inputs)
    points = np.concatenate(([thresholds[0] - LSB], (thresholds[:-1] + thresholds[1:]) / 2, [thresholds[-1] + LSB]))
    table = np.round(8 * points / LSB).astype(int).tolist()
    rq = np.array(table)[bunched]
    inl, inl_rq, mismatches = ramp.rq_figures(bunched, rq, np.ones(40, bool), inputs, table, LSB)
    print(f"bunched ramp: n_H INL {inl:.3f} LSB, RQ INL {inl_rq:.3f} LSB")
    assert mismatches == 0
    assert inl_rq < 0.7 * inl


def test_rq_not_valid_on_the_ramp_fails():
    inputs, n_h = ideal_ramp()
    flags = np.ones(40, bool)
    flags[7] = False
    with pytest.raises(measure.MeasureError):
        ramp.rq_figures(n_h, np.array(STAIRCASE)[n_h], flags, inputs, STAIRCASE, LSB)


def test_rq_of_another_length_fails():
    inputs, n_h = ideal_ramp()
    with pytest.raises(measure.MeasureError):
        ramp.rq_figures(n_h, np.array(STAIRCASE)[n_h][:-1], np.ones(39, bool), inputs, STAIRCASE, LSB)


def test_rq_table_comes_from_the_thresholds_without_a_stored_one():
    thresholds = [10.0 + LSB * (number - 16) for number in range(1, 32)]
    result = {"final": {"sigma_os_mv": 31.0}, "trimmed_mv": thresholds}
    print(f"table from thresholds: {ramp.rq_table(result)[:3]} ...")
    assert ramp.rq_table(result) == STAIRCASE
    result["final"]["rq_table"] = list(range(32))
    assert ramp.rq_table(result) == list(range(32))
