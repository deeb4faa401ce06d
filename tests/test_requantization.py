"""Re-quantization table and figures tests."""

import numpy as np
import pytest

from window_adc import model, sine, spice, trim

# 31 thresholds 2 mV apart about +10 mV, so sigma_OS of 31 mV makes the step exactly 1 LSB
SIGMA = 31.0
LSB = 2 * SIGMA / 31
IDEAL = [10.0 + LSB * (number - 16) for number in range(1, 32)]
STAIRCASE = [8 * number - 124 for number in range(32)]


def test_ideal_thresholds_give_the_ideal_table():
    table = trim.requantization(IDEAL, SIGMA)
    print(f"ideal table {table.entries}")
    assert table.entries == tuple(STAIRCASE)
    assert table.median_mv == pytest.approx(10.0)
    assert table.lsb_mv == pytest.approx(2.0)
    assert table.saturated == ()


def test_table_follows_the_sorted_thresholds():
    values = IDEAL[:]
    values[16] += 1.0
    order = np.random.default_rng(3).permutation(31)
    table = trim.requantization([values[index] for index in order], SIGMA)
    expected = STAIRCASE[:]
    expected[16], expected[17] = 6, 14
    print(f"t(17) raised by half an LSB: entries 16 and 17 are {table.entries[16:18]}")
    assert table.entries == tuple(expected)


def test_steps_wider_than_the_lsb_scale_the_table():
    # a step of 1.5 LSB, which a table in units of sigma_OS / 31 would double
    values = [10.0 + 3.0 * (number - 16) for number in range(1, 32)]
    table = trim.requantization(values, SIGMA)
    assert table.entries == tuple(12 * number - 186 for number in range(32))


def test_rounding_to_an_eighth_of_the_lsb():
    values = IDEAL[:]
    values[0] -= 0.3
    table = trim.requantization(values, SIGMA)
    step = (values[-1] - values[0]) / 30
    end = 8 * (values[0] - step / 2 - 10.0) / LSB
    print(f"entry 0 at {end:.4f} eighths, entry 1 at {8 * ((values[0] + values[1]) / 2 - 10.0) / LSB:.4f}")
    # -125.22 and -116.6 eighths, so floor and truncation each miss one of them
    assert table.entries[0] == round(end) == -125
    assert table.entries[1] == -117
    assert table.entries[2:] == tuple(STAIRCASE[2:])


def test_entries_beyond_the_range_saturate_and_are_printed():
    values = IDEAL[:]
    values[0], values[1], values[30] = -80.0, -70.0, 76.0
    logged = []
    table = trim.requantization(values, SIGMA, log=logged.append)
    print("\n".join(logged))

    # mean step 5.2 mV, so entry 0 lies at -46.3 LSB and entry 31 at +34.3 LSB
    assert table.entries[:3] == (-256, -256, -212)
    assert table.entries[30:] == (188, 255)
    assert table.saturated == (0, 1, 31)
    assert len(logged) == 3
    assert "entry 0 at -46.300 LSB saturates at -256" in logged[0]
    assert "entry 31 at +34.300 LSB saturates at +255" in logged[2]


def ends_at(low_lsb, high_lsb):
    """The ideal set with t(1) and t(31) placed so that entries 0 and 31 fall on the given values in LSB."""
    span = (high_lsb - low_lsb) * 30 / 31
    first = (low_lsb + high_lsb - span) / 2
    values = IDEAL[:]
    values[0], values[30] = 10.0 + LSB * first, 10.0 + LSB * (first + span)
    return values


@pytest.mark.parametrize("beyond", [0.0, 0.1])
def test_entries_at_the_range_limits(beyond):
    logged = []
    table = trim.requantization(ends_at(-32.0 - beyond, 31.875 + beyond), SIGMA, log=logged.append)
    print(f"{beyond} LSB beyond the range: ends {table.entries[0]} and {table.entries[31]}, {len(logged)} printed")
    assert (table.entries[0], table.entries[31]) == (-256, 255)
    assert table.saturated == ((0, 31) if beyond else ())
    assert len(logged) == len(table.saturated)


@pytest.mark.parametrize("values", [IDEAL[:30], IDEAL + [1.0], [], IDEAL[:30] + ["high"], IDEAL[:30] + [float("nan")],
                                    [5.0] * 31, None])
def test_garbled_or_short_thresholds_fail(values):
    with pytest.raises(trim.TrimError):
        trim.requantization(values, SIGMA)


@pytest.mark.parametrize("sigma", [0.0, -31.0, float("nan"), "31", None])
def test_bad_sigma_fails(sigma):
    with pytest.raises(trim.TrimError):
        trim.requantization(IDEAL, sigma)


def test_table_file_is_readmemh_of_nine_bits(tmp_path):
    entries = STAIRCASE[:]
    entries[0], entries[1], entries[30], entries[31] = -256, -1, 0, 255
    path = tmp_path / "rq_table.hex"
    spice.write_table(path, entries)
    lines = path.read_text().splitlines()
    print(f"lines 0, 1, 2, 30 and 31: {lines[0]} {lines[1]} {lines[2]} {lines[30]} {lines[31]}")
    assert len(lines) == 32
    assert (lines[0], lines[1], lines[2], lines[30], lines[31]) == ("100", "1ff", "194", "000", "0ff")
    assert lines[16] == "004" and lines[15] == "1fc"
    for number, line in enumerate(lines):
        value = int(line, 16)
        assert len(line) == 3 and value - 512 * (value >= 256) == entries[number]


@pytest.mark.parametrize("entries", [STAIRCASE[:31], STAIRCASE + [0], STAIRCASE[:31] + [256], [-257] + STAIRCASE[1:],
                                     STAIRCASE[:31] + [1.5], STAIRCASE[:31] + ["0ff"], STAIRCASE[:31] + [True]])
def test_bad_table_file_entries_fail(tmp_path, entries):
    with pytest.raises(spice.SpiceError):
        spice.write_table(tmp_path / "rq_table.hex", entries)
    assert not (tmp_path / "rq_table.hex").exists()


def uniform_thresholds(step):
    return np.array([step * (number - 15) for number in range(31)])


def test_ramp_inl_of_an_ideal_quantiser_and_of_a_coarse_one():
    ramp = np.linspace(-SIGMA, SIGMA, model.RAMP_POINTS)
    ideal = model.ramp_inl(model.n_h(ramp, uniform_thresholds(LSB), np.ones(31), np.zeros(31)), ramp, LSB)
    coarse = model.ramp_inl(model.n_h(ramp, uniform_thresholds(2 * LSB), np.ones(31), np.zeros(31)), ramp, LSB)
    print(f"rms INL: ideal {ideal:.4f} LSB, steps of 2 LSB {coarse:.4f} LSB")
    assert ideal == pytest.approx(1 / np.sqrt(12), rel=0.02)
    assert coarse == pytest.approx(2 / np.sqrt(12), rel=0.05)


def test_ramp_inl_ignores_the_output_scale_and_offset():
    ramp = np.linspace(-SIGMA, SIGMA, model.RAMP_POINTS)
    codes = model.n_h(ramp, uniform_thresholds(LSB) + np.linspace(-0.8, 0.8, 31) ** 3, np.ones(31), np.zeros(31))
    found = model.ramp_inl(codes, ramp, LSB)
    assert model.ramp_inl(2 * codes - 7, ramp, LSB) == pytest.approx(found)
    assert model.ramp_inl(codes, ramp, 2 * LSB) == pytest.approx(found / 2)


@pytest.mark.parametrize("case", ["falling", "short", "nan", "flat_ramp", "lsb"])
def test_ramp_inl_fails_on_bad_input(case):
    ramp = np.linspace(-SIGMA, SIGMA, 101)
    codes = model.n_h(ramp, uniform_thresholds(LSB), np.ones(31), np.zeros(31)).astype(float)
    lsb = LSB
    if case == "falling":
        codes = codes[::-1]
    elif case == "short":
        codes = codes[:-1]
    elif case == "nan":
        codes[5] = np.nan
    elif case == "flat_ramp":
        ramp = np.zeros_like(ramp)
    else:
        lsb = 0.0
    with pytest.raises(model.ModelError):
        model.ramp_inl(codes, ramp, lsb)


def test_rq_on_ideal_thresholds_is_the_ideal_staircase():
    ramp = np.linspace(-1.2 * SIGMA, 1.2 * SIGMA, 997) + 10.0
    codes = model.n_h(ramp, IDEAL, np.ones(31), np.zeros(31))
    found = model.requantized(codes, trim.requantization(IDEAL, SIGMA).entries)
    # a comparator decides high only above its threshold, so an input on a threshold takes the step below
    ideal = np.clip(np.ceil((ramp - 10.0) / LSB) - 0.5, -15.5, 15.5)
    print(f"RQ/8 from {found.min()} to {found.max()} LSB")
    assert np.array_equal(found, ideal)


@pytest.mark.parametrize("case", ["short", "float", "wide", "code"])
def test_requantized_fails_on_bad_input(case):
    entries, codes = list(STAIRCASE), np.arange(32)
    if case == "short":
        entries = entries[:31]
    elif case == "float":
        entries[3] = 0.5
    elif case == "wide":
        entries[31] = 300
    else:
        codes = np.array([0, 5, 32])
    with pytest.raises(model.ModelError):
        model.requantized(codes, entries)


def test_figures_on_ideal_thresholds_match_with_and_without_rq():
    thresholds = np.array(IDEAL) - 10.0
    table = trim.requantization(thresholds, SIGMA).entries
    figures = model.requantization_figures(thresholds, np.ones(31), np.zeros(31), table, SIGMA, 0.0, 0.0, 1)
    print(f"noiseless ideal: SNDR {figures['noiseless_sndr_db']:.2f} and {figures['noiseless_sndr_rq_db']:.2f} dB, "
          f"INL {figures['inl_lsb']:.4f} and {figures['rq_inl_lsb']:.4f} LSB")
    assert figures["sndr_rq_db"] == pytest.approx(figures["sndr_db"])
    assert figures["noiseless_sndr_rq_db"] == pytest.approx(figures["noiseless_sndr_db"])
    assert figures["rq_inl_lsb"] == pytest.approx(figures["inl_lsb"]) == pytest.approx(1 / np.sqrt(12), rel=0.02)
    assert len(figures["sndr_db"]) == len(model.AMPLITUDES)

    # a tenth of the window uses about a tenth of the codes
    assert figures["sndr_db"][0] < figures["sndr_db"][-1] - 15


def test_rq_mends_bunched_thresholds():
    # thresholds bunched at the centre, as an unmodified stochastic flash has them
    x = np.linspace(-1.0, 1.0, 31)
    thresholds = 16.0 * (x + 2 * x ** 3)
    table = trim.requantization(thresholds, SIGMA).entries
    figures = model.requantization_figures(thresholds, np.ones(31), np.zeros(31), table, SIGMA, 0.0, 0.0, 1)
    print(f"uneven: INL {figures['inl_lsb']:.3f} against {figures['rq_inl_lsb']:.3f} LSB, SNDR "
          f"{figures['noiseless_sndr_db']:.2f} against {figures['noiseless_sndr_rq_db']:.2f} dB")
    assert figures["inl_lsb"] == pytest.approx(1.497, abs=0.01)
    assert figures["rq_inl_lsb"] == pytest.approx(0.512, abs=0.01)
    assert figures["noiseless_sndr_rq_db"] > figures["noiseless_sndr_db"] + 8


def test_sweep_at_sigma_repeats_the_bench_sndr_with_noise():
    rng = np.random.default_rng(11)
    thresholds = np.sort(rng.normal(0.0, SIGMA, 31))
    gains = np.ones(31)
    references = np.zeros(31)
    table = trim.requantization(thresholds, SIGMA, log=lambda line: None).entries
    figures = model.requantization_figures(thresholds, gains, references, table, SIGMA, 0.0, 1.13, 4)
    bench = model.sine_sndr(thresholds, gains, references, SIGMA, 0.0, 1.13, 4)
    codes = model.sine_codes(thresholds, gains, references, SIGMA, 0.0, 1.13, 4)
    by_hand = float(sine.sndr_db(model.requantized(codes, table))[0])
    print(f"seed 4 with noise: n_H {bench:.3f} dB, RQ {by_hand:.3f} dB")
    assert figures["sndr_db"][-1] == bench
    assert figures["sndr_rq_db"][-1] == by_hand
    assert figures["sndr_db"][-1] < figures["noiseless_sndr_db"]


def seed_result(sndr, rq, inl, rq_inl):
    sweep = [value - 10 for value in (sndr, rq)]
    return {"rq": {"sndr_db": [sweep[0]] * 9 + [sndr], "sndr_rq_db": [sweep[1]] * 9 + [rq],
                   "noiseless_sndr_db": sndr + 1, "noiseless_sndr_rq_db": rq + 1, "inl_lsb": inl, "rq_inl_lsb": rq_inl}}


@pytest.mark.parametrize("order", [1, -1])
def test_rq_summary_takes_the_median_and_counts_passes(order):
    rows = [(22.0, 18.5, 0.9, 0.6), (17.0, 23.0, 0.7, 0.95), (20.0, 19.0, 1.2, 0.8)]
    figures, series = model.rq_summary([seed_result(*row) for row in rows[::order]])
    print(figures)
    assert figures["sndr_rq_pass_seeds"] == 2
    assert figures["sndr_rq_median_db"] == pytest.approx(19.0)
    assert figures["sndr_sweep_median_db"] == pytest.approx(20.0)
    assert figures["inl_lsb"] == pytest.approx(0.9) and figures["rq_inl_lsb"] == pytest.approx(0.8)
    assert figures["noiseless_sndr_rq_median_db"] == pytest.approx(20.0)
    assert figures["sndr_median_db_amplitude_0p1"] == pytest.approx(10.0)
    assert figures["sndr_rq_median_db_amplitude_0p5"] == pytest.approx(9.0)
    assert figures["sndr_rq_median_db_amplitude_1p0"] == figures["sndr_rq_median_db"]
    assert series["sndr_rq_db"].shape == (3, len(model.AMPLITUDES))


@pytest.mark.parametrize("case", ["missing", "short", "nan", "text", "none"])
def test_rq_summary_fails_on_a_missing_or_garbled_seed(case):
    results = [seed_result(22.0, 23.0, 0.8, 0.7), seed_result(20.0, 21.0, 0.9, 0.75)]
    if case == "missing":
        del results[1]["rq"]
    elif case == "short":
        results[1]["rq"]["sndr_rq_db"] = results[1]["rq"]["sndr_rq_db"][:9]
    elif case == "nan":
        results[0]["rq"]["rq_inl_lsb"] = float("nan")
    elif case == "text":
        results[0]["rq"]["inl_lsb"] = "0.8 LSB"
    else:
        results = []
    with pytest.raises(model.ModelError):
        model.rq_summary(results)


def test_trim_flow_writes_the_table(tmp_path, monkeypatch, capsys):
    from types import SimpleNamespace

    from window_adc import levels, thresholds, trim_flow

    # centre trip points 2 mV apart with two far out at each end, and every later bisection where the trim expects it
    centre = {index: 2.0 * (index - 15) for index in range(31)}
    centre[0], centre[1], centre[29], centre[30] = -90.0, -75.0, 80.0, 95.0

    def search(corner, seed, folder, references=None, lines=None, workers=None, expected=None):
        return dict(centre) if expected is None else dict(expected)

    monkeypatch.setattr(levels, "simulate", lambda corner, seed, folder: trim.nominal_tables())
    monkeypatch.setattr(thresholds, "search", search)
    result = trim_flow.trim_flow(SimpleNamespace(name="ss_1p08V_m40C"), 7, tmp_path)
    final = result["final"]
    table = trim.requantization(result["trimmed_mv"], final["sigma_os_mv"], log=lambda line: None)
    printed = capsys.readouterr().out
    print(printed)
    assert final["rq_table"] == list(table.entries)
    assert final["rq_saturated"] == list(table.saturated)
    assert final["rq_median_mv"] == pytest.approx(float(np.median(result["trimmed_mv"])))
    assert "codes" in final and "selects" in final
    assert "trim: RQ table about the trimmed median" in printed
    lines = (tmp_path / spice.RQ_TABLE).read_text().splitlines()
    assert [int(line, 16) - 512 * (int(line, 16) >= 256) for line in lines] == final["rq_table"]
    assert final["rq_table"] == sorted(final["rq_table"]) and final["rq_table"][0] < 0 < final["rq_table"][-1]
