"""Model of n_H tests."""

import json
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from window_adc import blocks, measure, mismatch, model, sine, spice, thresholds, trim

CASES = Path(__file__).parent / "cases"


def small_library():
    return mismatch.parse_subcircuits([(CASES / "mismatch_small.spice").read_text()])


# five slices on REFU at +40 mV with g 0.5, five on REFD at -40 mV with g 0.75, the rest on REFC at 0
def hand_slices():
    thresholds_mv = np.zeros(31)
    gains = np.ones(31)
    references = np.zeros(31)
    gains[:5], references[:5] = 0.5, 40.0
    gains[-5:], references[-5:] = 0.75, -40.0
    return thresholds_mv, gains, references


def test_n_h_counts_slices_below_the_input():
    thresholds_mv = np.linspace(-30.0, 30.0, 31)
    codes = model.n_h([-100.0, -0.1, 0.1, 29.9, 100.0], thresholds_mv, np.ones(31), np.zeros(31))
    print(f"n_H {codes.tolist()}")
    assert codes.tolist() == [0, 15, 16, 30, 31]
    assert codes.dtype.kind == "i"


def test_n_h_weighs_each_reference_by_its_gain():
    # effective thresholds: REFU slices at +20 mV, REFD slices at -30 mV, REFC slices at 0
    thresholds_mv, gains, references = hand_slices()
    codes = model.n_h([-40.0, -20.0, 10.0, 30.0], thresholds_mv, gains, references)
    print(f"n_H {codes.tolist()}")
    assert codes.tolist() == [0, 5, 26, 31]

    # a swapped reference sign or a doubled gain gives other codes
    assert model.n_h([-40.0, -20.0, 10.0, 30.0], thresholds_mv, gains, -references).tolist() != [0, 5, 26, 31]
    assert model.n_h([-40.0, -20.0, 10.0, 30.0], thresholds_mv, 2 * gains, references).tolist() != [0, 5, 26, 31]


def test_n_h_threshold_and_reference_add():
    thresholds_mv, gains, references = hand_slices()
    thresholds_mv[0] = -25.0
    codes = model.n_h([-6.0, -4.0], thresholds_mv, gains, references)
    # slice 0 trips at -25 + 0.5 * 40 = -5 mV, above the REFD slices at -30 mV
    assert codes.tolist() == [5, 6]


def test_noiseless_model_is_deterministic():
    rng = np.random.default_rng(3)
    thresholds_mv = rng.normal(0.0, 30.0, 31)
    gains = rng.uniform(0.8, 1.2, 31)
    references = rng.choice([0.0, 55.0, -55.0], 31)
    inputs = np.linspace(-40.0, 40.0, 401)
    first = model.n_h(inputs, thresholds_mv, gains, references)
    second = model.n_h(inputs, thresholds_mv, gains, references, 0.0, np.random.default_rng(99))
    print(f"noiseless codes from {first.min()} to {first.max()}")
    assert np.array_equal(first, second)
    assert np.all(np.diff(first) >= 0)


def test_noise_comes_from_the_seeded_generator():
    thresholds_mv = np.linspace(-30.0, 30.0, 31)
    inputs = np.zeros(2000)
    first = model.n_h(inputs, thresholds_mv, np.ones(31), np.zeros(31), 2.0, np.random.default_rng(5))
    again = model.n_h(inputs, thresholds_mv, np.ones(31), np.zeros(31), 2.0, np.random.default_rng(5))
    other = model.n_h(inputs, thresholds_mv, np.ones(31), np.zeros(31), 2.0, np.random.default_rng(6))
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)

    # 2 mV of noise on slices 2 mV apart moves the code at 0 by about a code rms
    print(f"code spread at 0 mV with 2 mV noise: {first.std():.3f}")
    assert 0.6 < first.std() < 1.3
    with pytest.raises(model.ModelError, match="seeded"):
        model.n_h(inputs, thresholds_mv, np.ones(31), np.zeros(31), 2.0)


@pytest.mark.parametrize("bad", [np.zeros(30), np.full(31, np.nan)])
def test_n_h_refuses_bad_slices(bad):
    with pytest.raises(model.ModelError):
        model.n_h([0.0], bad, np.ones(31), np.zeros(31))
    with pytest.raises(model.ModelError):
        model.n_h([0.0], np.zeros(31), np.ones(31), bad)


def test_sensitivity_sum_on_a_hand_case():
    # two devices, sensitivities in mV per volt of delvto and per unit of dbeta/beta
    sensitivity = np.array([[1000.0, 10.0], [-500.0, 0.0]])
    draws = np.array([[[0.01, 0.02], [0.004, -0.1]],
                      [[-0.02, 0.0], [0.0, 0.3]]])
    found = model.line_thresholds(2.0, sensitivity, draws)
    print(f"thresholds {found.tolist()}")
    assert found == pytest.approx([2.0 + 10.0 + 0.2 - 2.0, 2.0 - 20.0])
    with pytest.raises(model.ModelError):
        model.line_thresholds(2.0, sensitivity, draws[:, :1])


SLOPE_MV = 50.0


def exponential_balance(sensitivity, nominal_mv=0.0, shift_mv=0.0):
    """A balance on the comparator's devices with an exponential pair current of slope 50 mV."""
    devices, _ = blocks.slice_devices(netlist="")
    gate_mv = np.linspace(-400.0, 400.0, 8001)
    balance = model.Balance(nominal_mv, shift_mv, sensitivity, blocks.perturbations(devices),
                            [entry.path for entry in devices], gate_mv, np.exp(gate_mv / SLOPE_MV))
    return balance, devices


def pair_sensitivity(devices):
    """Single-device shifts of an exponential balance: equal input devices, reference devices of weight 0.7."""
    steps = blocks.perturbations(devices)
    sensitivity = np.zeros((len(devices), 2))
    number = {entry.path: index for index, entry in enumerate(devices)}
    for path, side in blocks.INPUT_SIDES.items():
        j = number[path]
        sensitivity[j] = [side * 1000.0, -side * SLOPE_MV * np.log1p(steps[j, 1]) / steps[j, 1]]
    for path, side in blocks.REFERENCE_SIDES.items():
        j = number[path]
        vt = 1000 * steps[j, 0]
        sensitivity[j, 0] = 2 * SLOPE_MV * np.arcsinh(side * 0.7 * (1 - np.exp(-vt / SLOPE_MV)) / 2) / steps[j, 0]
        sensitivity[j, 1] = 2 * SLOPE_MV * np.arcsinh(-side * 0.7 * steps[j, 1] / 2) / steps[j, 1]
    sensitivity[number["xcmp.xm6"]] = [280.0, -13.0]
    return sensitivity


def test_balance_returns_every_single_device_shift():
    devices, _ = blocks.slice_devices(netlist="")
    sensitivity = pair_sensitivity(devices)
    balance, _ = exponential_balance(sensitivity, nominal_mv=-1.5)
    steps = blocks.perturbations(devices)
    for j in range(len(devices)):
        for column in range(2):
            draws = np.zeros((1, len(devices), 2))
            draws[0, j, column] = steps[j, column]
            found = balance.thresholds(draws)[0] + 1.5
            assert found == pytest.approx(sensitivity[j, column] * steps[j, column], abs=1e-6)
    assert balance.thresholds(np.zeros((2, len(devices), 2))) == pytest.approx([-1.5, -1.5])


def test_balance_of_an_exponential_pair_has_its_closed_form():
    # xm1 10 mV weaker, xm3 30 mV weaker and xm4 20 mV stronger, so that
    # exp(-10/s) exp(v/2s) - exp(-v/2s) = 0.7 (exp(20/s) - exp(-30/s)), a quadratic in exp(v/2s)
    devices, _ = blocks.slice_devices(netlist="")
    balance, _ = exponential_balance(pair_sensitivity(devices))
    number = {entry.path: index for index, entry in enumerate(devices)}
    draws = np.zeros((1, len(devices), 2))
    draws[0, number["xcmp.xm3"], 0] = 0.030
    draws[0, number["xcmp.xm4"], 0] = -0.020
    draws[0, number["xcmp.xm1"], 0] = 0.010
    found = balance.thresholds(draws)[0]

    right = 0.7 * (np.exp(20 / SLOPE_MV) - np.exp(-30 / SLOPE_MV))
    weak = np.exp(-10 / SLOPE_MV)
    x = (right + np.sqrt(right ** 2 + 4 * weak)) / (2 * weak)
    expected = 2 * SLOPE_MV * np.log(x)
    linear = model.line_thresholds(0.0, pair_sensitivity(devices), draws)[0]
    print(f"balance {found:.4f} mV, closed form {expected:.4f} mV, first-order sum {linear:.4f} mV")
    assert found == pytest.approx(expected, abs=1e-3)
    assert abs(linear - expected) > 2.0


def test_gain_ratios_from_the_three_lines():
    centre = np.array([1.0, -3.0])
    gains = model.gain_ratios(centre, centre + np.array([0.9, 1.0]) * 56.0, centre - np.array([1.1, 0.8]) * 56.0, 56.0)
    assert gains["U"] == pytest.approx([0.9, 1.0])
    assert gains["D"] == pytest.approx([1.1, 0.8])
    assert gains["C"] == pytest.approx([1.0, 0.9])


def test_model_draws_are_the_benches_draws_on_the_schematic():
    devices, extracted = blocks.slice_devices(netlist="")
    assert not extracted
    paths = [entry.path for entry in devices]
    assert set(blocks.PAIR) <= set(paths)
    assert sum(path.startswith("xcmp.") for path in paths) == 16
    assert [path for path in paths if path.startswith("xsel.")] == [f"xsel.xm{number}" for number in range(23, 35)]
    draws = model.seed_draws(7, devices)
    for index in (0, 13, 30):
        applied = {path.split(".", 1)[1]: (delvto, beta)
                   for path, _, delvto, beta in mismatch.draws(7, {"xslice": f"slice{index}"}, netlist="")}
        for number, entry in enumerate(devices):
            assert tuple(draws[index, number]) == applied[entry.path]
    print(f"{len(devices)} comparator devices match the benches' draws on slices 0, 13 and 30")


def test_model_draws_reach_every_extracted_finger():
    library = small_library()
    text = (CASES / "mismatch_extracted.spice").read_text()
    devices, extracted = blocks.slice_devices(("xpair.", "xm3"), library, text)
    assert extracted
    assert {entry.path: entry.instances for entry in devices} == {"xpair.xm1": ("x1",), "xpair.xm2": ("x0",),
                                                                  "xm3": ("x2", "x3")}
    draws = model.seed_draws(4, devices)
    applied = {path.split(".", 1)[1]: (delvto, beta)
               for path, _, delvto, beta in mismatch.draws(4, {"xslice": "slice2"}, library, text)}
    for number, entry in enumerate(devices):
        for instance in entry.instances:
            assert applied[instance] == tuple(draws[2, number])

    # a sensitivity alters both fingers of xm3 and restores them
    lines = blocks.alter_text(devices[2], "factuo", 0.02).splitlines()
    assert lines == ["alter @n.xslice.x2.nsg13_lv_pmos[factuo]=1.02000000e+00",
                     "alter @n.xslice.x3.nsg13_lv_pmos[factuo]=1.02000000e+00"]
    assert blocks.alter_text(devices[2], "delvto", 0.0).splitlines()[1] == "alter @n.xslice.x3.nsg13_lv_pmos[delvto]=0.00000000e+00"


def test_batched_trip_deck_keeps_the_default():
    corner = spice.corner("ss")
    references = thresholds.nominal_references(corner)
    core = CASES / "adc_core_lines.spice"
    plain = thresholds.trip_deck(corner, 2, 7, references, "C", core=core)
    assert plain.count("while step < 12") == 1 and "echo trip_mv = $&trip" in plain
    searches = [thresholds.Search("a", "alter @n.xslice.xm1.nsg13_lv_nmos[delvto]=0.01",
                                  "alter @n.xslice.xm1.nsg13_lv_nmos[delvto]=0", -5.0, 5.0, 9),
                thresholds.Search("b", low_mv=10.0, high_mv=30.0, steps=8)]
    batched = thresholds.trip_deck(corner, 2, None, references, "C", core=core, searches=searches)
    print(batched[batched.index(".control"):])
    assert "[factuo]" not in batched
    assert "let lo = -0.005" in batched and "let hi = 0.03" in batched
    assert batched.count("while step < 9") == 1 and batched.count("while step < 8") == 1
    assert batched.index("[delvto]=0.01") < batched.index("echo trip_mv_a") < batched.index("[delvto]=0\n")
    assert batched.index("echo trip_mv_a") < batched.index("echo trip_mv_b")


def test_trip_values_parse_every_label():
    text = (CASES / "model_trip.log").read_text()
    found = blocks.trip_values(text, ["0_0", "0_1", "1_0", "1_1"])
    assert found == {"0_0": 13.5124, "0_1": -2.69849, "1_0": -17.1126, "1_1": -0.628178}


@pytest.mark.parametrize("case", ["model_trip_missing.log", "model_trip_garbled.log"])
def test_trip_values_missing_or_garbled_fail(case):
    with pytest.raises((blocks.BlockError, spice.SpiceError)):
        blocks.trip_values((CASES / case).read_text(), ["0_0", "0_1", "1_0", "1_1"])


def test_search_at_either_edge():
    search = thresholds.Search("x", low_mv=-4.0, high_mv=6.0, steps=10)
    assert blocks.at_edge(-4.0 + search.resolution_mv() / 2, search)
    assert blocks.at_edge(6.0 - search.resolution_mv() / 2, search)
    assert not blocks.at_edge(1.0, search)


def test_sensitivity_matrix_from_batches():
    devices, _ = blocks.slice_devices(netlist="")
    steps = blocks.perturbations(devices)
    results = [{f"{number}_{column}": 2.0 + (number + 1) * steps[number, column] for column in range(2)}
               for number in range(len(devices))]
    matrix = blocks.sensitivity_matrix(results, devices, 2.0)
    assert matrix[:, 0] == pytest.approx(np.arange(1, len(devices) + 1))
    del results[3]["3_1"]
    with pytest.raises(blocks.BlockError, match="factuo"):
        blocks.sensitivity_matrix(results, devices, 2.0)


def test_noise_checks_read_currents_and_channel_noise():
    currents, channel = blocks.noise_checks((CASES / "model_noise.log").read_text(), 4)
    assert currents == pytest.approx([4.24741e-6, 4.24741e-6])
    assert channel[1] == pytest.approx(0.00247872)


@pytest.mark.parametrize("case, message", [("model_noise_open_node.log", "integration nodes"),
                                           ("model_noise_silent_device.log", "no channel noise"),
                                           ("model_noise_missing.log", "channel_noise_3")])
def test_noise_checks_fail(case, message):
    with pytest.raises((blocks.BlockError, spice.SpiceError), match=message):
        blocks.noise_checks((CASES / case).read_text(), 4)


def test_white_noise_over_the_integration_time():
    # a flat 10 nV/rtHz seen through an integrator of 1 ns is 10 nV / sqrt(2 ns), 0.2236 mV
    frequency = np.logspace(3, 13, 401)
    density = np.full(frequency.size, 10e-9)
    found = blocks.integrated_noise(frequency, density, 1e-9, 1e3)
    print(f"integrated noise {found * 1000:.4f} mV")
    assert found == pytest.approx(10e-9 / np.sqrt(2e-9), rel=0.02)
    assert blocks.integrated_noise(frequency, density, 2e-9, 1e3) == pytest.approx(found / np.sqrt(2), rel=0.02)
    with pytest.raises(blocks.BlockError):
        blocks.integrated_noise(frequency, density, 1e-9, 10.0)
    with pytest.raises(blocks.BlockError):
        blocks.integrated_noise(frequency[::-1], density, 1e-9, 1e3)


def write_sweep(path, columns):
    inputs = np.linspace(blocks.SWEEP_LOW, blocks.SWEEP_HIGH, round((blocks.SWEEP_HIGH - blocks.SWEEP_LOW) / blocks.SWEEP_STEP) + 1)
    rows = np.column_stack([inputs, *[function(inputs) for function in columns]])
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_seed_tables_follow_the_muxes_and_buffer_offsets(tmp_path):
    # taps 2 mV apart from 0.536 V, and each buffer of seed 4 with its own offset
    offsets = {"CP": -0.002, "CN": 0.001, "UP": 0.0005, "UN": -0.0015, "DP": 0.0, "DN": 0.003}
    path = tmp_path / "sweep.txt"
    write_sweep(path, [lambda inputs, offset=offset: inputs + offset for offset in offsets.values()])
    outputs = [f"out{line.lower()}_s4" for line in offsets]
    inputs, curves = blocks.read_sweep(path, (4,), outputs)
    taps = 0.536 + 0.002 * np.arange(65)
    mux = {line: taps[[trim.tap(line, code) for code in range(32)]] for line in blocks.BUFFER_LINES}
    tables = blocks.seed_tables(mux, inputs, curves, 4)
    assert tables["CP"][16] == pytest.approx(0.600 - 0.002)
    assert tables["UN"][5] == pytest.approx(0.600 - 0.010 - 0.0015)
    assert tables["DN"][31] == pytest.approx(0.662 + 0.003)


def test_sweep_of_a_dead_buffer_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, [lambda inputs: inputs] * 5 + [lambda inputs: 0.0 * inputs + 0.3])
    outputs = [f"out{line.lower()}_s4" for line in blocks.BUFFER_LINES]
    with pytest.raises(blocks.BlockError, match="DN of seed 4"):
        blocks.read_sweep(path, (4,), outputs)


def test_short_or_garbled_sweep_fails(tmp_path):
    outputs = [f"out{line.lower()}_s4" for line in blocks.BUFFER_LINES]
    path = tmp_path / "sweep.txt"
    write_sweep(path, [lambda inputs: inputs] * 6)
    path.write_text("\n".join(path.read_text().splitlines()[:-3]) + "\n")
    with pytest.raises(blocks.BlockError, match="sweep points"):
        blocks.read_sweep(path, (4,), outputs)
    write_sweep(path, [lambda inputs: inputs] * 6)
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e-01", "e-0x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        blocks.read_sweep(path, (4,), outputs)
    with pytest.raises(measure.MeasureError):
        blocks.read_sweep(tmp_path / "none.txt", (4,), outputs)


def mux_text(levels):
    return "\n".join(f"mux_{line.lower()}_{code} = {levels[line][code]:.6f}"
                     for line in blocks.BUFFER_LINES for code in range(32))


def test_mux_levels_are_read_by_line_and_code():
    taps = 0.536 + 0.002 * np.arange(65)
    levels = {line: taps[[trim.tap(line, code) for code in range(32)]] for line in blocks.BUFFER_LINES}
    found = blocks.read_mux(mux_text(levels), 0.9)
    print(f"UN code 5 at {found['UN'][5]:.4f} V, DN code 31 at {found['DN'][31]:.4f} V")
    assert found["UN"][5] == pytest.approx(0.590)
    assert found["DN"][31] == pytest.approx(0.662)
    assert found["CP"][0] == pytest.approx(0.568)


def test_mux_levels_missing_or_off_the_string_fail():
    levels = {line: np.full(32, 0.6) for line in blocks.BUFFER_LINES}
    text = mux_text(levels)
    with pytest.raises(spice.SpiceError):
        blocks.read_mux(text.replace("mux_dn_31 =", "mux_dn31 ="), 0.9)
    with pytest.raises(blocks.BlockError, match="off the string"):
        blocks.read_mux(text.replace("mux_up_7 = 0.600000", "mux_up_7 = 0.950000"), 0.9)


def test_threshold_error_finds_the_worst_slice_in_either_order():
    predicted = np.zeros(31)
    bisected = np.zeros(31)
    bisected[2], bisected[20] = 0.4, -0.7
    rms, worst, slice_index = model.threshold_error(predicted, bisected)
    assert (worst, slice_index) == (pytest.approx(0.7), 20)
    assert rms == pytest.approx(np.sqrt((0.16 + 0.49) / 31))
    bisected[2], bisected[20] = -0.7, 0.4
    assert model.threshold_error(predicted, bisected)[1:] == (pytest.approx(0.7), 2)


def test_summary_counts_passes_and_the_gain():
    results = [{"sndr_db": {"plain": plain, "searched": plain + 1, "line": plain + 2.5, "one_reference": plain - 1}}
               for plain in (17.0, 18.0, 19.0, 16.0)]
    figures = model.summary(results)
    print(figures)
    assert figures["sndr_pass_seeds_plain"] == 1
    assert figures["sndr_pass_seeds_searched"] == 2
    assert figures["sndr_pass_seeds_line"] == figures["sndr_pass_seeds"] == 3
    assert figures["sndr_pass_seeds_one_reference"] == 0
    assert figures["sndr_median_db_searched"] == pytest.approx(18.5)
    assert figures["sndr_median_db_line"] == figures["sndr_median_db"] == pytest.approx(20.0)
    assert figures["osdm_gain_db"] == pytest.approx(3.5)


def test_summary_takes_the_default_trim_not_the_best():
    results = [{"sndr_db": {"plain": 25.0, "searched": 24.0, "line": 18.0, "one_reference": 17.0}}] * 3
    figures = model.summary(results)
    assert model.DEFAULT_METHOD == "line"
    assert figures["sndr_pass_seeds"] == 0
    assert figures["osdm_gain_db"] == pytest.approx(1.0)


def test_model_record_reads():
    record = model.load_result(CASES / "trim_model_result.json")
    assert record["seeds"] == [1, 2, 3]
    assert record["sndr_db"]["line"][1] == 22.6


@pytest.mark.parametrize("case", ["model_result_short.json", "model_result_no_noise.json", "model_result_garbled.json",
                                  "model_result_none.json", "model_result.json"])
def test_bad_model_records_fail(case):
    # the last record holds no line trim
    with pytest.raises(model.ModelError):
        model.load_result(CASES / case)


def test_bench_record_round_trip(tmp_path):
    record = json.loads((CASES / "trim_model_result.json").read_text())
    record["sndr_db"]["line"][2] = "19.0"
    path = tmp_path / "model.json"
    path.write_text(json.dumps(record))
    with pytest.raises(model.ModelError, match="line"):
        model.load_result(path)


# Design review R1 and V1: pass rates of the three trims on ideal Gaussian thresholds (sigma 30 mV), five sets
# of 50 seeds from numpy's default_rng seeded 1000 to 1004, apart from the project's seeds. Measured on the
# trim as it stands: plain 97, searched 216 and line 245 of the 250 seeds at 19 dB or more.
R1_SETS = 5
R1_SEEDS = 50
R1_PASS_RATES = {"plain": 97 / 250, "searched": 216 / 250, "line": 245 / 250}
R1_TOLERANCE = 0.04


def ideal_set(set_number):
    """SNDR of each trim for one set of 50 ideal threshold sets, noiseless, about the median before the fold."""
    rng = np.random.default_rng(1000 + set_number)
    found = {method: [] for method in model.METHODS}
    for _ in range(R1_SEEDS):
        thresholds_mv = rng.normal(0.0, 30.0, 31)
        for method in model.METHODS:
            trimmed = trim.trim(thresholds_mv, method=method)
            effective = np.array(trimmed.thresholds_mv)
            codes = model.n_h(sine.inputs(trimmed.sigma_os_mv, trimmed.median_mv), effective, np.ones(31), np.zeros(31))
            found[method].append(float(sine.sndr_db(codes)[0]))
    return found


def test_design_review_pass_rates_on_ideal_thresholds():
    totals = {method: [] for method in model.METHODS}
    with ProcessPoolExecutor(max_workers=4) as pool:
        for set_number, found in enumerate(pool.map(ideal_set, range(R1_SETS))):
            print(f"set {set_number}: " + ", ".join(f"{method} {sum(value >= model.PASS_DB for value in values)} of "
                                                   f"{R1_SEEDS} (median {np.median(values):.2f} dB)"
                                                   for method, values in found.items()), flush=True)
            for method, values in found.items():
                totals[method] += values
    rates = {method: np.mean(np.array(values) >= model.PASS_DB) for method, values in totals.items()}
    for method, rate in rates.items():
        print(f"{method}: {100 * rate:.1f}% pass, {100 * R1_PASS_RATES[method]:.1f}% expected")
        assert rate == pytest.approx(R1_PASS_RATES[method], abs=R1_TOLERANCE)
    assert rates["searched"] > rates["plain"] + 0.3
    assert rates["line"] > rates["searched"] + 0.05


def test_each_line_has_its_own_gates():
    gates = blocks.reference_gates()
    assert gates == {"C": ["xsel.xm23", "xsel.xm24", "xsel.xm25", "xsel.xm26"],
                     "U": ["xsel.xm27", "xsel.xm28", "xsel.xm29", "xsel.xm30"],
                     "D": ["xsel.xm31", "xsel.xm32", "xsel.xm33", "xsel.xm34"]}
    devices, _ = blocks.slice_devices(netlist="")
    shifts = np.zeros((len(devices), 2))
    number = {entry.path: index for index, entry in enumerate(devices)}
    shifts[number["xcmp.xm1"]] = [15.0, -1.0]
    shifts[number["xcmp.xm6"]] = [0.05, -0.3]
    shifts[number["xcmp.xm10"]] = [0.06, 0.02]
    chosen = [devices[index].path for index in blocks.shifted_devices(devices, "U", shifts)]
    print(f"bisected on REFU: {chosen}")
    assert chosen == ["xsel.xm27", "xsel.xm28", "xsel.xm29", "xsel.xm30", "xcmp.xm1", "xcmp.xm6"]


def write_iv(path, gate_v, current):
    path.write_text("\n".join(f"{gate:.6e} {value:.6e}" for gate, value in zip(gate_v, current)) + "\n")


def test_pair_current_is_normalised_at_vcm(tmp_path):
    gate_v = np.arange(0.35, 0.8505, 0.001)
    write_iv(tmp_path / "iv.txt", gate_v, 2e-6 * np.exp((gate_v - 0.6) / 0.05))
    gate_mv, current = blocks.read_pair_iv(tmp_path / "iv.txt", 0.6)
    assert np.interp(0.0, gate_mv, current) == pytest.approx(1.0)
    assert np.interp(50.0, gate_mv, current) == pytest.approx(np.e, rel=1e-3)


def test_pair_current_that_falls_or_stops_short_fails(tmp_path):
    gate_v = np.arange(0.35, 0.8505, 0.001)
    current = 2e-6 * np.exp((gate_v - 0.6) / 0.05)
    current[300] = current[299] * 0.9
    write_iv(tmp_path / "iv.txt", gate_v, current)
    with pytest.raises(blocks.BlockError, match="rise"):
        blocks.read_pair_iv(tmp_path / "iv.txt", 0.6)
    write_iv(tmp_path / "iv.txt", gate_v[:200], 2e-6 * np.exp((gate_v[:200] - 0.6) / 0.05))
    with pytest.raises(blocks.BlockError, match="cover"):
        blocks.read_pair_iv(tmp_path / "iv.txt", 0.6)


def test_pair_roles_follow_the_comparator():
    nets = {path: (drain, gate) for path, _, drain, gate, _, _ in mismatch.terminals("slice", mismatch.load_library())}
    positive, negative = nets["xcmp.xm1"][0], nets["xcmp.xm2"][0]
    assert positive != negative
    for path, side in {**blocks.INPUT_SIDES, **blocks.REFERENCE_SIDES}.items():
        assert nets[path][0] == (positive if side > 0 else negative), path
    assert (nets["xcmp.xm1"][1], nets["xcmp.xm2"][1]) == ("inp", "inn")
    for path, gate in blocks.REFERENCE_GATES.items():
        assert nets[path][1] == gate
