"""Waveform figure tests."""

from pathlib import Path

import numpy as np
import pytest

from window_adc import measure

CASES = Path(__file__).parent / "cases"


def test_span():
    assert measure.span_codes([3, 5, 9, 7]) == 6
    assert measure.span_codes([7, 9, 5, 3]) == 6
    assert measure.span_codes([0, 31]) == 31


def test_drops():
    assert measure.code_drops([0, 1, 3, 2, 4, 1, 5]) == 4
    assert measure.code_drops([5, 1, 4, 2, 3, 1, 0]) == 9
    assert measure.code_drops(list(range(32))) == 0


@pytest.mark.parametrize("values", [None, [], [4], [1, 2.5, 3], [1, 32], [1, -1], ["a", 2], [1, float("nan")]])
def test_garbled_codes_fail(values):
    with pytest.raises(measure.MeasureError):
        measure.span_codes(values)
    with pytest.raises(measure.MeasureError):
        measure.code_drops(values)


def test_flip_point_takes_the_last_rise():
    ramp = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]
    assert measure.flip_point(ramp, [0, 0, 0, 1, 0, 1, 1, 1]) == pytest.approx(4.5)
    assert measure.flip_point(ramp, [0, 0, 1, 1, 1, 1, 1, 1]) == pytest.approx(1.5)


def test_flip_point_on_a_falling_input_order():
    ramp = [7.0, 6.0, 5.0, 4.0]
    assert measure.flip_point(ramp, [0, 0, 1, 1]) == pytest.approx(5.5)


@pytest.mark.parametrize("bits", [[1, 1, 1, 1], [0, 0, 1, 0], [0, 0, 1], [0, 2, 1, 1]])
def test_flip_point_without_a_clean_rise_fails(bits):
    with pytest.raises(measure.MeasureError):
        measure.flip_point([0.0, 1.0, 2.0, 3.0], bits)


def test_flip_points_and_distances():
    ramp = [0.0, 1.0, 2.0, 3.0, 4.0]
    flips = measure.flip_points(ramp, [[0, 1, 1, 1, 1], [0, 0, 0, 1, 1]])
    assert flips == pytest.approx([0.5, 2.5])
    distances, worst, index = measure.flip_distances(flips, [1.0, 2.0])
    assert distances == pytest.approx([-0.5, 0.5])
    assert worst == pytest.approx(0.5)


def test_worst_distance_in_both_orders():
    distances, worst, index = measure.flip_distances([1.0, 5.0], [2.0, 2.0])
    assert (worst, index) == (pytest.approx(3.0), 1)
    distances, worst, index = measure.flip_distances([5.0, 1.0], [2.0, 2.0])
    assert (worst, index) == (pytest.approx(3.0), 0)
    distances, worst, index = measure.flip_distances([-3.0, 1.5], [0.0, 0.0])
    assert (worst, index) == (pytest.approx(3.0), 0)
    assert distances[0] == pytest.approx(-3.0)


def test_distance_lists_must_match():
    with pytest.raises(measure.MeasureError):
        measure.flip_distances([1.0, 2.0], [1.0])
    with pytest.raises(measure.MeasureError):
        measure.flip_points([0.0, 1.0], [])


def test_gain_ratios():
    ratios = measure.gain_ratios({2: 55.0, 28: -40.0}, {2: -5.0, 28: 20.0}, {2: 60.0, 28: -64.0})
    assert ratios[2] == pytest.approx(1.0)
    assert ratios[28] == pytest.approx(0.9375)
    with pytest.raises(measure.MeasureError):
        measure.gain_ratios({2: 55.0}, {}, {2: 60.0})
    with pytest.raises(measure.MeasureError):
        measure.gain_ratios({2: 55.0}, {2: -5.0}, {2: 0.0})
    with pytest.raises(measure.MeasureError):
        measure.gain_ratios({}, {}, {})


def test_mean_current():
    times = [0.0, 1.0, 2.0, 3.0]
    currents = [0.0, 2.0, 2.0, 0.0]
    assert measure.mean_current(times, currents, 0.0, 3.0) == pytest.approx(4.0 / 3.0)
    assert measure.mean_current(times, currents, 1.0, 2.0) == pytest.approx(2.0)
    assert measure.mean_current(times, currents, 0.5, 1.5) == pytest.approx((0.5 * 1.5 + 0.5 * 2.0) / 1.0)


def test_mean_current_fails_outside_the_samples():
    with pytest.raises(measure.MeasureError):
        measure.mean_current([0.0, 1.0], [1.0, 1.0], 0.0, 2.0)
    with pytest.raises(measure.MeasureError):
        measure.mean_current([0.0, 1.0, 2.0], [1.0, 1.0], 0.0, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.mean_current([1.0, 0.0], [1.0, 1.0], 0.0, 1.0)


def wake_samples():
    """Clock-edge samples 20 ns apart: PD released at 10 ns, the code settling at 14 from sample 6."""
    times = [20e-9 * index for index in range(12)]
    codes = [0, 0, 0, 3, 9, 12, 14, 15, 14, 14, 15, 14]
    valid = [0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1]
    return times, codes, valid


def test_wake_time_and_early_codes():
    times, codes, valid = wake_samples()
    wake, early = measure.wake_ns(times, codes, valid, release=10e-9)
    assert wake == pytest.approx(110.0)
    assert early == 1


def test_wake_with_given_settled_code():
    times, codes, valid = wake_samples()
    wake, early = measure.wake_ns(times, codes, valid, release=10e-9, settled=15)
    assert wake == pytest.approx(110.0)
    assert early == 1
    # a run whose tail does not hold the given code is too short to tell
    with pytest.raises(measure.MeasureError):
        measure.wake_ns(times, codes, valid, release=10e-9, settled=13)


def test_wake_when_valid_is_late():
    times, codes, valid = wake_samples()
    valid = [0] * 9 + [1, 1, 1]
    wake, early = measure.wake_ns(times, codes, valid, release=10e-9)
    assert wake == pytest.approx(170.0)
    assert early == 0


def test_wake_fails_without_settling():
    times, codes, valid = wake_samples()
    with pytest.raises(measure.MeasureError):
        measure.wake_ns(times, codes, [0] * 12, release=10e-9)
    with pytest.raises(measure.MeasureError):
        measure.wake_ns(times, codes, valid, release=10e-9, settled=25)
    with pytest.raises(measure.MeasureError):
        measure.wake_ns(times[:-1], codes, valid, release=10e-9)
    with pytest.raises(measure.MeasureError):
        measure.wake_ns(times, codes, valid, release=200e-9)


def alternating_samples(settle_even, settle_odd):
    """Twenty-four samples 20 ns apart of an input alternating between two levels, PD released at 10 ns.

    The even samples settle at code 24 from index settle_even, the odd ones at code 8 from index settle_odd;
    every code before is at least 4 codes off its level's settled code.
    """
    times = [20e-9 * index for index in range(24)]
    codes = []
    for index in range(24):
        settled, start = (24, settle_even) if index % 2 == 0 else (8, settle_odd)
        codes.append(settled if index >= start else (settled - 6 if index % 4 < 2 else settled + 4))
    valid = [0] * 5 + [1] * 19
    return times, codes, valid


@pytest.mark.parametrize("settle_even, settle_odd, expected", [(8, 13, 230.0), (14, 7, 250.0)])
def test_wake_takes_the_later_level_of_an_alternating_input(settle_even, settle_odd, expected):
    times, codes, valid = alternating_samples(settle_even, settle_odd)
    wake, early = measure.wake_ns(times, codes, valid, release=10e-9, pattern=2)
    assert wake == pytest.approx(expected)
    late_codes = [index for index in range(5, 24) if index < (settle_even if index % 2 == 0 else settle_odd)]
    assert early == len(late_codes)


def test_wake_alternating_needs_its_pattern():
    times, codes, valid = alternating_samples(8, 13)
    # taken as one level, codes 16 apart never settle
    with pytest.raises(measure.MeasureError):
        measure.wake_ns(times, codes, valid, release=10e-9)
    with pytest.raises(measure.MeasureError):
        measure.wake_ns(times, codes, valid, release=10e-9, pattern=2, settled=[24])
    with pytest.raises(measure.MeasureError):
        measure.wake_ns(times, codes, valid, release=10e-9, pattern=0)
    wake, early = measure.wake_ns(times, codes, valid, release=10e-9, pattern=2, settled=[24, 8])
    assert wake == pytest.approx(230.0)


def test_read_wrdata_pairs():
    data = measure.read_wrdata(CASES / "wrdata_pairs.txt", ["v(a)", "v(b)"])
    assert data["time"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert data["v(a)"] == pytest.approx([1.0, 1.0, 1.2])
    assert data["v(b)"] == pytest.approx([0.0, 0.5, 1.0])


def test_read_wrdata_single_scale_with_names():
    data = measure.read_wrdata(CASES / "wrdata_single.txt", ["v(a)", "v(b)"])
    assert data["v(b)"] == pytest.approx([0.0, 0.5, 1.0])


@pytest.mark.parametrize("case, names", [
    ("wrdata_missing.txt", ["v(a)"]),
    ("wrdata_garbled.txt", ["v(a)", "v(b)"]),
    ("wrdata_short_row.txt", ["v(a)", "v(b)"]),
    ("wrdata_pairs.txt", ["v(a)", "v(b)", "v(c)"]),
    ("wrdata_pairs.txt", []),
])
def test_bad_wrdata_fails(case, names):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / case, names)


def test_read_figures():
    figures = measure.read_figures(CASES / "log_with_figures.txt", "wake_ns", "idle")
    assert figures == {"wake_ns": pytest.approx(123.4), "idle": pytest.approx(3e-5)}
    with pytest.raises(measure.MeasureError):
        measure.read_figures(CASES / "log_without_figure.txt", "wake_ns")
    with pytest.raises(measure.MeasureError):
        measure.read_figures(CASES / "log_missing.txt", "wake_ns")


def test_sample_codes_msb_first():
    times = np.array([0.0, 1.0, 2.0])
    data = {"time": times, "nh4": np.array([1.2, 0.0, 0.0]), "nh3": np.zeros(3), "nh2": np.zeros(3),
            "nh1": np.array([0.0, 1.2, 0.0]), "nh0": np.array([1.2, 0.0, 1.2])}
    sampled = measure.sample_codes(data, ["nh4", "nh3", "nh2", "nh1", "nh0"], times, 0.6)
    assert list(sampled) == [17, 2, 1]
    with pytest.raises(measure.MeasureError):
        measure.sample_codes(data, ["nh4", "nh3", "nh2", "nh1"], times, 0.6)


def test_sample_codes_of_nine_bits():
    times = np.array([0.0, 1.0])
    names = [f"rq{bit}" for bit in range(8, -1, -1)]
    data = {"time": times, **{name: np.zeros(2) for name in names}}
    data["rq8"] = np.array([1.2, 0.0])
    data["rq0"] = np.array([0.0, 1.2])
    sampled = measure.sample_codes(data, names, times, 0.6, 9)
    print(f"nine-bit codes {list(sampled)}")
    assert list(sampled) == [256, 1]
    with pytest.raises(measure.MeasureError):
        measure.sample_codes(data, names, times, 0.6)


def test_ramp_flips_known_answer():
    ramp = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]
    bits = [[0, 0, 0, 1, 1, 1, 1, 1], [0, 0, 0, 0, 0, 1, 1, 1], [0] * 8, [1] * 8]
    trips = [2.0, 5.5, 3.0, 6.5]
    found, worst, index, skipped = measure.ramp_flips(ramp, bits, trips)
    assert found[0] == (0, 0.5, True)
    assert found[1] == (1, -1.0, True)
    assert found[2] == (2, 7.0, False)
    assert skipped == [3]
    assert worst == 7.0 and index == 2


def test_a_slice_that_never_flips_fails_by_the_whole_ramp():
    # a ramp of 1.4 mV steps, where slice 1 lies 3 mV inside and stays low, as a late REFU slice would
    ramp = [-28.0 + 1.4 * step for step in range(41)]
    flips = [[0] * 20 + [1] * 21, [0] * 41]
    found, worst, index, skipped = measure.ramp_flips(ramp, flips, [0.0, 25.0])
    print(f"flips {found}, worst {worst:.2f} mV at slice {index}")
    assert found[1] == (1, pytest.approx(56.0), False)
    assert (worst, index) == (pytest.approx(56.0), 1)
    assert worst > 3.0 and not skipped

    # high throughout counts the same, with the other sign, in either order
    found, worst, index, _ = measure.ramp_flips(ramp, [[1] * 41, flips[0]], [-20.0, 0.0])
    assert found[0] == (0, pytest.approx(-56.0), False)
    assert (worst, index) == (pytest.approx(56.0), 0)


def test_a_late_flip_inside_the_ramp_is_measured():
    ramp = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    found, worst, index, _ = measure.ramp_flips(ramp, [[1, 0, 0, 0, 1, 1]], [2.0])
    assert found[0] == (0, 1.5, True)


def test_ramp_flips_picks_the_worst_in_either_order():
    ramp = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    bits = [[0, 0, 1, 1, 1, 1], [0, 0, 0, 0, 1, 1]]
    trips = [2.0, 2.0]
    assert measure.ramp_flips(ramp, bits, trips)[1:3] == (1.5, 1)
    assert measure.ramp_flips(ramp, bits[::-1], trips)[1:3] == (1.5, 0)


def test_ramp_flips_on_a_falling_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.ramp_flips([3.0, 2.0, 1.0, 0.0], [[0, 0, 1, 1]], [1.5])


def test_ramp_flips_without_a_slice_inside_fails():
    with pytest.raises(measure.MeasureError):
        measure.ramp_flips([0.0, 1.0, 2.0, 3.0], [[0, 0, 0, 1]], [0.5])


def test_ramp_flips_with_a_short_sequence_fails():
    with pytest.raises(measure.MeasureError):
        measure.ramp_flips([0.0, 1.0, 2.0, 3.0, 4.0], [[0, 1]], [2.0])
