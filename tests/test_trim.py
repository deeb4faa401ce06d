"""Reference trim tests."""

import numpy as np
import pytest

from window_adc import trim

# evenly spaced thresholds 4 mV apart with the median at +10 mV
SPACED = [10.0 + 4.0 * (index - 15) for index in range(31)]


def permuted(values, order):
    return [values[index] for index in order]


def check_same_trim(first, first_order, second, second_order):
    """Two trims of one threshold set given in two slice orders agree slice by slice."""
    assert first.codes == second.codes
    assert first.sigma_os_mv == pytest.approx(second.sigma_os_mv)
    assert first.inl_lsb == pytest.approx(second.inl_lsb)
    assert first.span_codes == second.span_codes
    by_value_first = dict(zip(first_order, first.selects))
    by_value_second = dict(zip(second_order, second.selects))
    assert by_value_first == by_value_second


def test_fold_selects_five_and_five():
    result = trim.trim(SPACED, method="plain")
    print(f"selects {''.join(result.selects)}, codes {result.codes}")
    assert result.selects.count("U") == 5
    assert result.selects.count("D") == 5
    assert result.selects[:5] == ("U",) * 5
    assert result.selects[-5:] == ("D",) * 5
    assert set(result.selects[5:26]) == {"C"}


def test_window_between_fifth_and_sixth():
    result = trim.trim(SPACED, method="plain")
    centred = sorted(result.centred_mv)
    v16 = (centred[4] + centred[5]) / 2
    v84 = (centred[25] + centred[26]) / 2
    assert centred[4] < v16 < centred[5]
    assert centred[25] < v84 < centred[26]
    assert result.sigma_os_mv == pytest.approx(42.0)
    assert result.sigma_os_mv == pytest.approx((v84 - v16) / 2)


def test_median_is_centred():
    result = trim.trim(SPACED, method="plain")
    assert abs(result.median_mv) <= 1.0
    assert result.median_mv == pytest.approx(0.0)
    assert result.codes["CP"] - result.codes["CN"] == -5


def test_centring_of_a_negative_median():
    result = trim.trim([value - 30.0 for value in SPACED], method="plain")
    assert result.median_mv == pytest.approx(0.0)
    assert result.codes["CP"] - result.codes["CN"] == 10


def test_plain_shifts_are_twice_sigma():
    result = trim.trim(SPACED, method="plain")
    assert result.shifts_mv["U"] == pytest.approx(84.0)
    assert result.shifts_mv["D"] == pytest.approx(-84.0)

    # count the steps from the centred REFC differential of -10 mV
    assert result.steps == {"U": 37, "D": 47}
    assert result.codes["UP"] + result.codes["UN"] == 37
    assert abs(result.codes["UP"] - result.codes["UN"]) == 1
    assert result.codes["DP"] + result.codes["DN"] == 47
    centred = result.centred_mv
    assert result.thresholds_mv[0] == pytest.approx(centred[0] + 84.0)
    assert result.thresholds_mv[30] == pytest.approx(centred[30] - 84.0)
    assert result.thresholds_mv[15] == pytest.approx(centred[15])


def test_odd_step_split_follows_the_tables():
    tables = trim.nominal_tables()
    tables["UP"] = [value - 0.0005 for value in tables["UP"]]
    options = trim.line_options(trim.checked_tables(tables), "UP", "UN")
    steps, positive, negative, _ = options[7]
    assert (positive, negative) == (4, 3)
    assert options[7][3] == pytest.approx(13.5)


def test_select_word_encoding():
    result = trim.trim(SPACED, method="plain")
    bits = result.sel_bits()
    assert len(bits) == 62
    assert result.sel_word & 0b11 == 0b01
    assert (result.sel_word >> 60) & 0b11 == 0b10
    assert (result.sel_word >> 30) & 0b11 == 0b00
    assert bits[-2:] == [0, 1]
    assert bits[:2] == [1, 0]


@pytest.mark.parametrize("method", ["plain", "searched"])
def test_order_does_not_matter(method):
    rng = np.random.default_rng(5)
    values = list(rng.normal(4.0, 30.0, 31))
    ascending = sorted(range(31), key=lambda index: values[index])
    descending = ascending[::-1]
    shuffled = list(rng.permutation(31))
    results = {}
    for name, order in [("ascending", ascending), ("descending", descending), ("shuffled", shuffled)]:
        results[name] = (trim.trim(permuted(values, order), method=method), order)
        print(f"{method} {name}: codes {results[name][0].codes}, INL {results[name][0].inl_lsb:.3f} LSB")
    check_same_trim(*results["ascending"], *results["descending"])
    check_same_trim(*results["ascending"], *results["shuffled"])
    assert results["ascending"][0].selects[:5] == ("U",) * 5
    assert results["descending"][0].selects[:5] == ("D",) * 5


@pytest.mark.parametrize("method", ["inl", "searched"])
def test_search_beats_or_equals_plain(method):
    rng = np.random.default_rng(21)
    better = 0
    for seed in range(12):
        values = rng.normal(rng.uniform(-8, 8), rng.uniform(22, 38), 31)
        plain = trim.trim(values, method="plain")
        found = trim.trim(values, method=method)
        print(f"set {seed}: plain INL {plain.inl_lsb:.3f} SNDR {plain.sndr_db:.2f} span {plain.span_codes}, "
              f"{method} INL {found.inl_lsb:.3f} SNDR {found.sndr_db:.2f} span {found.span_codes}")
        if method == "inl":
            if plain.span_codes >= trim.MIN_SPAN:
                assert found.inl_lsb <= plain.inl_lsb + 1e-9
            better += found.inl_lsb < plain.inl_lsb - 1e-6
        else:
            if plain.span_codes >= trim.MIN_SPAN + trim.SPAN_MARGIN:
                assert found.sndr_db >= plain.sndr_db - 1e-9
            better += found.sndr_db > plain.sndr_db + 1e-6
        assert found.span_codes >= min(trim.MIN_SPAN, plain.span_codes)
    assert better >= 6


def test_searched_is_the_default():
    values = np.random.default_rng(8).normal(0.0, 30.0, 31)
    assert trim.trim(values).as_dict() == trim.trim(values, method="searched").as_dict()
    assert trim.trim(values).method == "searched"


def test_sine_sndr_of_ideal_quantiser():
    amplitude = 30.0
    step = 2 * amplitude / 32
    ideal = np.array([-amplitude + step * (index + 1) for index in range(31)])
    found = trim.sine_sndr(ideal, 0.0, amplitude)[0]
    print(f"ideal 32-level quantiser: SNDR {found:.2f} dB")
    assert found == pytest.approx(6.02 * 5 + 1.76, abs=0.6)

    # a sine twice as large clips, one half as large uses half the codes
    assert trim.sine_sndr(ideal, 0.0, 2 * amplitude)[0] < found - 3
    assert trim.sine_sndr(ideal, 0.0, amplitude / 2)[0] == pytest.approx(found - 6.02, abs=1.0)


def test_span_kept_when_possible():
    result = trim.trim(SPACED)
    print(f"spaced set: span {result.span_codes}, INL {result.inl_lsb:.3f} LSB, steps {result.steps}")
    assert result.span_codes >= trim.MIN_SPAN


def test_widest_span_when_28_is_out_of_reach():
    # move two thresholds far below and two far above, where no pair of shifts brings 28 codes into the window
    values = SPACED[:]
    values[5], values[6], values[24], values[25] = -150.0, -149.0, 170.0, 171.0
    result = trim.trim(values)
    plain = trim.trim(values, method="plain")
    print(f"far set: searched span {result.span_codes}, plain span {plain.span_codes}")
    assert result.span_codes == 27
    assert plain.span_codes <= result.span_codes


def test_inl_of_ideal_staircase():
    sigma = 30.0
    ideal = [-sigma + 2 * sigma * (index + 0.5) / 31 for index in range(31)]
    inl, span = trim.ramp_figures(np.array(ideal), -sigma, sigma)
    assert span[0] == 31
    assert inl[0] == pytest.approx(1 / np.sqrt(12), rel=0.05)
    bunched = [value / 2 for value in ideal]
    inl_bunched, span_bunched = trim.ramp_figures(np.array(bunched), -sigma, sigma)
    assert span_bunched[0] == 31
    assert inl_bunched[0] > 2 * inl[0]


def test_gains_scale_the_shift():
    result = trim.trim(SPACED, method="plain", gains={0: 0.5, 30: 1.5})
    centred = result.centred_mv
    assert result.thresholds_mv[0] == pytest.approx(centred[0] + 0.5 * result.shifts_mv["U"])
    assert result.thresholds_mv[30] == pytest.approx(centred[30] + 1.5 * result.shifts_mv["D"])
    assert result.thresholds_mv[1] == pytest.approx(centred[1] + result.shifts_mv["U"])


def test_shift_comes_from_the_tables():
    tables = trim.nominal_tables()
    tables["UP"] = [value + 0.004 for value in tables["UP"]]
    result = trim.trim(SPACED, tables=tables, method="plain")
    assert result.shifts_mv["U"] == pytest.approx(84.0, abs=1.0)
    assert result.codes["UP"] + result.codes["UN"] == 35


@pytest.mark.parametrize("values", [
    SPACED[:30],
    SPACED + [1.0],
    [],
    SPACED[:30] + ["high"],
    SPACED[:30] + [float("nan")],
])
def test_bad_thresholds_fail(values):
    with pytest.raises((trim.TrimError, ValueError)):
        trim.trim(values)


def test_bad_tables_fail():
    tables = trim.nominal_tables()
    del tables["DN"]
    with pytest.raises(trim.TrimError):
        trim.trim(SPACED, tables=tables)
    tables = trim.nominal_tables()
    tables["CP"] = tables["CP"][:31]
    with pytest.raises(trim.TrimError):
        trim.trim(SPACED, tables=tables)


def test_bad_gain_and_method_fail():
    with pytest.raises(trim.TrimError):
        trim.trim(SPACED, gains={3: -1.0})
    with pytest.raises(trim.TrimError):
        trim.trim(SPACED, gains={40: 1.0})
    with pytest.raises(trim.TrimError):
        trim.trim(SPACED, method="fold")


def test_centre_codes_keep_the_common_mode():
    tables = trim.nominal_tables()
    assert trim.centre_codes(tables, 0.0)[:2] == (16, 16)
    assert trim.centre_codes(tables, 4.0)[:2] == (17, 15)
    assert trim.centre_codes(tables, -4.0)[:2] == (15, 17)
    assert trim.centre_codes(tables, 4.0)[2] == pytest.approx(4.0)


def test_shift_grid_matches_the_direct_figures():
    rng = np.random.default_rng(13)
    centred = rng.normal(0.0, 28.0, 31)
    order = np.argsort(centred)
    lowest, highest = order[:4], order[-6:]
    gains = rng.uniform(0.6, 1.6, 31)
    up_shifts, down_shifts = np.array([0.0, 20.0, 47.0]), np.array([-55.0, -12.0])
    centre, sigma = float(np.median(centred)), 27.0
    sndr, span = trim.shift_grid(centred, lowest, highest, gains, up_shifts, down_shifts, centre, sigma)
    assert sndr.shape == span.shape == (3, 2)
    for up_index, up_shift in enumerate(up_shifts):
        for down_index, down_shift in enumerate(down_shifts):
            thresholds = centred.copy()
            thresholds[lowest] += gains[lowest] * up_shift
            thresholds[highest] += gains[highest] * down_shift
            direct = trim.sine_sndr(thresholds, centre, sigma)[0]
            _, direct_span = trim.ramp_figures(thresholds, centre - sigma, centre + sigma)
            print(f"shifts {up_shift:+.0f} {down_shift:+.0f}: grid {sndr[up_index, down_index]:.4f} dB, "
                  f"direct {direct:.4f} dB, span {span[up_index, down_index]} and {direct_span[0]}")
            assert sndr[up_index, down_index] == pytest.approx(direct, abs=1e-6)
            assert span[up_index, down_index] == direct_span[0]



def test_ramp_grid_matches_the_direct_figures():
    rng = np.random.default_rng(17)
    centred = rng.normal(2.0, 30.0, 31)
    order = np.argsort(centred)
    lowest, highest = order[:5], order[-5:]
    gains = rng.uniform(0.6, 1.6, 31)
    up_shifts, down_shifts = np.array([0.0, 31.0, 58.0]), np.array([-60.0, -24.0])
    low, high = -28.0, 32.0
    inl, span = trim.ramp_grid(centred, lowest, highest, gains, up_shifts, down_shifts, low, high)
    for up_index, up_shift in enumerate(up_shifts):
        for down_index, down_shift in enumerate(down_shifts):
            thresholds = centred.copy()
            thresholds[lowest] += gains[lowest] * up_shift
            thresholds[highest] += gains[highest] * down_shift
            direct_inl, direct_span = trim.ramp_figures(thresholds, low, high)
            print(f"shifts {up_shift:+.0f} {down_shift:+.0f}: grid INL {inl[up_index, down_index]:.6f}, "
                  f"direct {direct_inl[0]:.6f} LSB")
            assert inl[up_index, down_index] == pytest.approx(direct_inl[0], rel=1e-9)
            assert span[up_index, down_index] == direct_span[0]
