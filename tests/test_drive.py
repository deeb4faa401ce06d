"""Input drive bench tests."""

from pathlib import Path

import numpy as np
import pytest

from window_adc import input_drive, measure, spice

CASES = Path(__file__).parent / "cases"
VDD = 1.2
VCM = 0.6


def rc_line(time, source, tau):
    """A source seen through a first-order RC of time constant tau, exact for piecewise-constant sources."""
    line = np.empty_like(source)
    line[0] = source[0]
    for index in range(1, time.size):
        decay = np.exp(-(time[index] - time[index - 1]) / tau)
        line[index] = source[index] + (line[index - 1] - source[index]) * decay
    return line


def waveforms(taus, kick_mv=(0.0, 0.0, 0.0)):
    """Three sections behind their own time constants in ns, each with a held error in mV before the first step."""
    time = np.arange(0.0, 71.0, 0.01)
    step = input_drive.STEP_MV / 4000
    up = input_drive.FIRST_EDGE_NS + input_drive.STEP_EDGE * input_drive.PERIOD_NS + input_drive.STEP_DELAY_NS
    high = time > up
    data = {"time": time * 1e-9, "inp_source": np.where(high, VCM + step, VCM - step)}
    data["inn_source"] = 2 * VCM - data["inp_source"]
    clock = np.where(((time - 10.0) % 20.0 < 10.0) & (time >= 10.0), VDD, 0.0)
    for section, tau, kick in zip(input_drive.SECTIONS, taus, kick_mv):
        held = (time > 15.0) & (time < up)
        data[f"vinp{section}"] = rc_line(time, data["inp_source"], tau) + np.where(held, kick / 1000, 0.0)
        data[f"vinn{section}"] = rc_line(time, data["inn_source"], tau)
        data[f"clk{section}"] = clock
    return data


def expected_error(tau):
    """The RC error in mV one period after a step of the full window made just after an edge."""
    return input_drive.STEP_MV * np.exp(-(input_drive.PERIOD_NS - input_drive.STEP_DELAY_NS) / tau)


def write_run(folder, data, log="cin_pf = 6.42\n"):
    names = ["time", "inp_source", "inn_source",
             *[f"{name}{section}" for section in input_drive.SECTIONS for name in ("vinp", "vinn", "clk")]]
    np.savetxt(folder / "drive.txt", np.column_stack([data[name] for name in names]), header=" ".join(names),
               comments="")
    (folder / "drive.log").write_text(log)
    return folder


@pytest.mark.parametrize("taus", [(3.0, 4.0, 5.0), (5.0, 4.0, 3.0)])
def test_step_error_known_answer(taus):
    errors = input_drive.edge_errors(waveforms(taus), VDD)
    figures = input_drive.drive_figures(errors)
    # one period less the step's delay: -60 mV x exp(-19.5 / 5)
    assert figures["step_error_mv"] == pytest.approx(-expected_error(5.0), abs=0.02)
    assert figures["step_error_mv"] == pytest.approx(-1.215, abs=0.02)
    assert figures["settle_error_mv"] == pytest.approx(1.215, abs=0.02)
    assert abs(figures["kick_error_mv"]) < 0.01


@pytest.mark.parametrize("kicks", [(0.0, 0.4, 0.2), (0.2, 0.4, 0.0)])
def test_kick_error_takes_the_worst_section(kicks):
    figures = input_drive.drive_figures(input_drive.edge_errors(waveforms((2.0, 2.0, 2.0), kicks), VDD))
    assert figures["kick_error_mv"] == pytest.approx(0.4, abs=0.01)
    assert figures["settle_error_mv"] == pytest.approx(0.4, abs=0.01)


@pytest.mark.parametrize("kicks", [(0.0, -0.7, 0.3), (0.3, -0.7, 0.0)])
def test_line_error_takes_the_worst_single_line(kicks):
    data = waveforms((2.0, 2.0, 2.0), kicks)
    for section in input_drive.SECTIONS:
        data[f"vinn{section}"] = data[f"vinn{section}"] + 0.0002
    single = input_drive.line_errors(data, VDD)
    assert single[1] == pytest.approx(-0.7, abs=0.01) and single[2] == pytest.approx(-0.7, abs=0.01)
    assert single[input_drive.STEP_EDGE + 1] == pytest.approx(0.2, abs=0.01)


def test_a_step_that_overshoots_fails():
    errors = np.zeros(input_drive.EDGES)
    errors[input_drive.STEP_EDGE + 1] = 2.0
    with pytest.raises(measure.MeasureError):
        input_drive.drive_figures(errors)


def test_too_few_edges_fail():
    with pytest.raises(measure.MeasureError):
        input_drive.drive_figures(np.zeros(input_drive.EDGES - 1))
    data = waveforms((2.0, 2.0, 2.0))
    data["clk2"] = np.where(data["time"] < 40e-9, data["clk2"], 0.0)
    with pytest.raises(measure.MeasureError, match="section 2"):
        input_drive.edge_errors(data, VDD)


def test_run_folder_known_answer(tmp_path):
    errors, single, capacitance = input_drive.read_run(write_run(tmp_path, waveforms((5.0, 5.0, 5.0))), VDD)
    assert capacitance == 6.42
    assert errors[input_drive.STEP_EDGE + 1] == pytest.approx(-1.215, abs=0.02)
    assert single[input_drive.STEP_EDGE + 1] == pytest.approx(-0.607, abs=0.01)


def test_missing_waveforms_fail(tmp_path):
    write_run(tmp_path, waveforms((5.0, 5.0, 5.0)))
    (tmp_path / "drive.txt").unlink()
    with pytest.raises(measure.MeasureError):
        input_drive.read_run(tmp_path, VDD)


def test_garbled_waveforms_fail(tmp_path):
    write_run(tmp_path, waveforms((5.0, 5.0, 5.0)))
    (tmp_path / "drive.txt").write_text((CASES / "drive_garbled.txt").read_text())
    with pytest.raises(measure.MeasureError):
        input_drive.read_run(tmp_path, VDD)


def test_missing_capacitance_fails(tmp_path):
    write_run(tmp_path, waveforms((5.0, 5.0, 5.0)), log="cin_pf = 6.4x\n")
    with pytest.raises(measure.MeasureError):
        input_drive.read_run(tmp_path, VDD)


def test_deck_drives_each_input_through_its_own_impedance():
    corner = spice.corner("tt")
    for ohms_p, ohms_n in ((600.0, 150.0), (150.0, 600.0)):
        deck = input_drive.drive_deck(corner, ohms_p, ohms_n)
        assert f"rinp inp_source inp {ohms_p:g}\n" in deck and f"rinn inn_source inn {ohms_n:g}\n" in deck
        assert f"let zin = -1 / i(vinp) - {ohms_p:g}" in deck


def test_sources_step_up_and_down_after_the_edges():
    points = input_drive.source_points(VCM, 1, 60.0).split()
    assert points == ["0n", "0.585000", "50.5n", "0.585000", "50.55n", "0.615000"]
    assert input_drive.source_points(VCM, -1, 60.0).split()[1] == "0.615000"


def test_macro_statement_needs_adc_core():
    assert input_drive.macro_statement()[-1].split()[-1] == "adc_core"
    with pytest.raises(spice.SpiceError):
        input_drive.macro_statement("xadc vdda 0 vref inp inn clock pd\n+ 0 0\n")
