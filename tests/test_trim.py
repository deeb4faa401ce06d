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


@pytest.mark.parametrize("method", ["plain", "searched", "line"])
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


@pytest.mark.parametrize("method", ["searched", "line"])
def test_search_beats_or_equals_plain(method):
    rng = np.random.default_rng(21)
    better = 0
    for seed in range(12):
        values = rng.normal(rng.uniform(-8, 8), rng.uniform(22, 38), 31)
        plain = trim.trim(values, method="plain")
        found = trim.trim(values, method=method)
        print(f"set {seed}: plain SNDR {plain.sndr_db:.2f} span {plain.span_codes}, "
              f"{method} SNDR {found.sndr_db:.2f} span {found.span_codes}, {found.moves} inner moves")
        if plain.span_codes >= trim.SPAN_AIM and method == "searched":
            assert found.sndr_db >= plain.sndr_db - 1e-9
        better += found.sndr_db > plain.sndr_db + 1e-6
        assert found.span_codes >= min(trim.MIN_SPAN, plain.span_codes)
    assert better >= 6


def test_line_is_the_default():
    values = np.random.default_rng(8).normal(0.0, 30.0, 31)
    assert trim.trim(values).as_dict() == trim.trim(values, method="line").as_dict()
    assert trim.trim(values).method == "line"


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


@pytest.mark.parametrize("method", ["searched", "line"])
def test_widest_span_when_28_is_out_of_reach(method):
    # move two thresholds far below and two far above, where no choice brings 28 codes into the window
    values = SPACED[:]
    values[5], values[6], values[24], values[25] = -150.0, -149.0, 170.0, 171.0
    result = trim.trim(values, method=method)
    plain = trim.trim(values, method="plain")
    print(f"far set: {method} span {result.span_codes}, marked short {result.span_short}, plain span {plain.span_codes}")
    assert result.span_codes == 27
    assert result.span_short
    assert plain.span_codes <= result.span_codes
    assert not trim.trim(SPACED, method=method).span_short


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


def test_gains_scale_the_line_level():
    # the measuring reference R_0 is 0 mV on nominal tables, and REFC is centred at -10 mV
    result = trim.trim(SPACED, method="plain", gains={"U": {0: 0.5}, "D": {30: 1.5, 0: 3.0}})
    levels = {line: result.shifts_mv[line] - 10.0 for line in "UD"}
    assert result.thresholds_mv[0] == pytest.approx(SPACED[0] + 0.5 * levels["U"])
    assert result.thresholds_mv[30] == pytest.approx(SPACED[30] + 1.5 * levels["D"])
    assert result.thresholds_mv[1] == pytest.approx(SPACED[1] + levels["U"])
    assert result.thresholds_mv[1] == pytest.approx(result.centred_mv[1] + result.shifts_mv["U"])


def test_one_gain_list_serves_both_lines():
    gains = [1.0] * 31
    gains[0], gains[30] = 0.5, 1.5
    by_slice = trim.trim(SPACED, method="plain", gains=gains)
    by_line = trim.trim(SPACED, method="plain", gains={"U": {0: 0.5}, "D": {30: 1.5}})
    assert by_slice.thresholds_mv == pytest.approx(by_line.thresholds_mv)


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


@pytest.mark.parametrize("gains", [{3: -1.0}, {40: 1.0}, {"U": {3: float("nan")}}, {"U": {}, "X": {}},
                                   {"D": {"three": 1.0}}, [1.0] * 30 + ["high"]])
def test_bad_gains_fail(gains):
    with pytest.raises(trim.TrimError):
        trim.trim(SPACED, gains=gains)


def test_bad_method_fails():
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
    stay = np.setdiff1d(np.arange(31), np.concatenate([lowest, highest]))
    gains = rng.uniform(0.6, 1.6, 31)
    up_levels, down_levels = np.array([0.0, 20.0, 47.0]), np.array([-55.0, -12.0])
    centre, sigma = float(np.median(centred)), 27.0
    sndr, span, excess = trim.shift_grid(centred[stay], centred[lowest], gains[lowest], up_levels,
                                         centred[highest], gains[highest], down_levels, centre, sigma)
    assert sndr.shape == span.shape == excess.shape == (3, 2)
    for up_index, up_level in enumerate(up_levels):
        for down_index, down_level in enumerate(down_levels):
            thresholds = centred.copy()
            thresholds[lowest] += gains[lowest] * up_level
            thresholds[highest] += gains[highest] * down_level
            direct = trim.sine_sndr(thresholds, centre, sigma)[0]
            _, direct_span = trim.ramp_figures(thresholds, centre - sigma, centre + sigma)
            off = abs(np.median(thresholds) - centre) > trim.MEDIAN_LIMIT_MV
            print(f"levels {up_level:+.0f} {down_level:+.0f}: grid {sndr[up_index, down_index]:.6f} dB, "
                  f"direct {direct:.6f} dB, span {span[up_index, down_index]} and {direct_span[0]}, "
                  f"median excess {excess[up_index, down_index]}")
            assert sndr[up_index, down_index] == pytest.approx(direct, abs=1e-6)
            assert span[up_index, down_index] == direct_span[0]
            assert (excess[up_index, down_index] > 0) == off


def test_median_excess_counts_the_slices_beyond_a_step():
    # 31 thresholds 1 mV apart about 0, shifted so the median sits 5.5 mV high
    values = np.arange(-15.0, 16.0) + 5.5
    sndr, span, excess = trim.shift_grid(values, [], [], [0.0], [], [], [0.0], 0.0, 20.0)
    assert excess[0, 0] == 4
    sndr, span, excess = trim.shift_grid(-values, [], [], [0.0], [], [], [0.0], 0.0, 20.0)
    assert excess[0, 0] == 4
    sndr, span, excess = trim.shift_grid(values - 4.0, [], [], [0.0], [], [], [0.0], 0.0, 20.0)
    assert excess[0, 0] == 0


# an ideal staircase with its two lowest inner thresholds crowded together
INNER = [-60.0, -58.0, -56.0, -54.0, -52.0, -27.0, -26.5, *np.linspace(-28.0, 28.0, 21)[2:], 52.0, 54.0, 56.0, 58.0,
         60.0]


@pytest.mark.parametrize("sign", [1, -1])
def test_line_trim_moves_an_inner_slice(sign):
    values = [sign * value for value in INNER]
    line = trim.trim(values, method="line")
    searched = trim.trim(values, method="searched")
    print(f"sign {sign:+d}: line {''.join(line.selects)} SNDR {line.sndr_db:.2f} dB span {line.span_codes}, "
          f"searched {''.join(searched.selects)} SNDR {searched.sndr_db:.2f} dB")
    # slice 5 holds -27 mV, the lower of the crowded pair, and its mirror image +27 mV
    ordered = sorted(range(31), key=lambda index: values[index])
    assert ordered.index(5) == (5 if sign > 0 else 25)
    assert line.selects[5] == ("U" if sign > 0 else "D")
    assert line.selects.count("U") + line.selects.count("D") == 11
    assert line.selects[25] == "C"
    assert line.moves == 1
    assert line.sndr_db > searched.sndr_db + 1.0
    assert line.span_codes >= trim.SPAN_AIM
    assert abs(line.trimmed_median_mv - line.median_mv) <= trim.MEDIAN_LIMIT_MV


def test_line_trim_keeps_the_median_within_a_step():
    rng = np.random.default_rng(31)
    for number in range(8):
        values = rng.normal(0.0, 30.0, 31)
        result = trim.trim(values, method="line")
        print(f"set {number}: {result.moves} inner moves, median {result.trimmed_median_mv - result.median_mv:+.2f} mV "
              f"from the centre, SNDR {result.sndr_db:.2f} dB")
        assert abs(result.trimmed_median_mv - result.median_mv) <= trim.MEDIAN_LIMIT_MV


def ideal_pass_counts(seeds=50):
    """Seeds passing 19 dB on ideal sets, sigma 30 mV, gain ratios lognormal with spread 0.25, known to the trim."""
    rng = np.random.default_rng(2024)
    found = {method: [] for method in trim.METHODS}
    for _ in range(seeds):
        values = rng.normal(0.0, 30.0, 31)
        gains = {"U": np.exp(rng.normal(0.0, 0.25, 31)), "D": np.exp(rng.normal(0.0, 0.25, 31))}
        for method in trim.METHODS:
            found[method].append(trim.trim(values, gains=gains, method=method).sndr_db)
    return {method: np.array(values) for method, values in found.items()}


def test_pass_rates_of_the_three_methods_on_ideal_sets():
    found = ideal_pass_counts()
    passes = {method: int((values >= 19.0).sum()) for method, values in found.items()}
    for method, values in found.items():
        print(f"{method}: {passes[method]} of 50 at 19 dB or more, median {np.median(values):.2f} dB")
    assert passes["line"] >= passes["searched"] - 2
    assert passes["searched"] >= passes["plain"] - 2
    assert np.median(found["line"]) >= np.median(found["searched"]) - 0.5


def exact_measure(values, gains, tables, log):
    """Trip points of an ideal slice set at a candidate's codes, t + g (R_line - R_0), with R_0 = 0 mV."""
    def measure(codes, lines, expected):
        log.append((dict(codes), dict(lines)))
        return {index: values[index] + gains[line](index, trim.line_level(tables, codes, line, 0.0))
                for index, line in lines.items()}
    return measure


def test_rounds_with_constant_gains_settle_on_the_true_gains():
    rng = np.random.default_rng(41)
    values = rng.normal(0.0, 30.0, 31)
    ratios = {"U": np.exp(rng.normal(0.0, 0.25, 31)), "D": np.exp(rng.normal(0.0, 0.25, 31))}
    tables = trim.checked_tables(trim.nominal_tables())
    calls = []
    gains = {line: (lambda index, level, line=line: ratios[line][index] * level) for line in "UD"}
    rounds = trim.trim_rounds(values, exact_measure(values, gains, tables, calls), tables)
    known = trim.trim(values, tables, gains={line: list(ratios[line]) for line in "UD"})
    print(f"{len(calls)} bisection rounds, SNDR {rounds.final.sndr_db:.2f} dB against {known.sndr_db:.2f} dB "
          f"with the gains known")
    assert 1 <= len(calls) <= trim.ROUNDS
    for index, select in enumerate(rounds.final.selects):
        if select != "C":
            assert rounds.gains[select][index] == pytest.approx(ratios[select][index])
            level = trim.line_level(tables, rounds.final.codes, select, 0.0)
            assert rounds.final.thresholds_mv[index] == pytest.approx(values[index] + ratios[select][index] * level)
    assert rounds.final.sndr_db >= known.sndr_db - 1.0


def cycling_gain(index, level):
    """A gain ratio of 0.5 below 25 mV of shift and 2 above, which sends a search from one side to the other."""
    return (0.5 if abs(level) < 25.0 else 2.0) * level


def test_naive_search_cycles_and_the_rounds_stop():
    values = [value for value in np.linspace(-28.0, 28.0, 21)]
    values = [-60.0, -58.0, -56.0, -54.0, -52.0, *values, 52.0, 54.0, 56.0, 58.0, 60.0]
    tables = trim.checked_tables(trim.nominal_tables())

    # a naive search that takes the latest gains at face value alternates between two shift pairs
    gains, shifts = None, []
    for _ in range(6):
        result = trim.trim(values, tables, gains=gains, method="searched")
        shifts.append((result.steps["U"], result.steps["D"]))
        gains = {line: {index: cycling_gain(index, trim.line_level(tables, result.codes, line, 0.0))
                        / trim.line_level(tables, result.codes, line, 0.0)
                        for index, select in enumerate(result.selects) if select == line} for line in "UD"}
    print(f"naive search: steps {shifts}")
    assert shifts[2] == shifts[4] and shifts[3] == shifts[5] and shifts[2] != shifts[3]

    # the rounds bisect at most three candidates and take one whose moved slices were bisected at its codes
    for method in ("searched", "line"):
        calls = []
        measure = exact_measure(values, {"U": cycling_gain, "D": cycling_gain}, tables, calls)
        rounds = trim.trim_rounds(values, measure, tables, method)
        final = rounds.final
        print(f"{method}: {len(calls)} bisection rounds, round {rounds.chosen_round} taken, "
              f"SNDR {final.sndr_db:.2f} dB, span {final.span_codes}")
        assert len(calls) <= trim.ROUNDS and len(rounds.rounds) <= trim.ROUNDS
        bisected = {(entry["slice"], entry["line"], tuple(entry["codes"])): entry["trip_mv"] for entry in rounds.bisections}
        for index, select in enumerate(final.selects):
            if select != "C":
                key = (index, select, trim.line_codes(final.codes, select))
                assert key in bisected
                assert final.thresholds_mv[index] == pytest.approx(bisected[key])
        scores = [(entry["span_codes"] >= trim.SPAN_AIM, entry["sndr_db"]) for entry in rounds.rounds]
        assert (final.span_codes >= trim.SPAN_AIM, final.sndr_db) == max(scores)


def test_rounds_fail_on_a_missing_or_garbled_trip_point():
    tables = trim.checked_tables(trim.nominal_tables())
    with pytest.raises(trim.TrimError, match="no trip point"):
        trim.trim_rounds(SPACED, lambda codes, lines, expected: {}, tables)
    with pytest.raises(trim.TrimError, match="no trip point"):
        trim.trim_rounds(SPACED, lambda codes, lines, expected: {index: float("nan") for index in lines}, tables)
    with pytest.raises(trim.TrimError):
        trim.trim_rounds(SPACED, lambda codes, lines, expected: expected, tables, rounds=0)
