"""Logic bench, reset test and flow figure tests."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from window_adc import logic_flow
from window_adc.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FAULT = ROOT / "tests" / "faults" / "logic_dropped_carry.patch"
ENTRY_OFF = ROOT / "tests" / "faults" / "logic_requantizer_entry_off.patch"


def case(name):
    return (CASES / name).read_text()


def route_log(final_count):
    """The route log case with its last count of violations set."""
    text = case("logic_route.log")
    head, _, tail = text.rpartition("Number of violations = 0.")
    return f"{head}Number of violations = {final_count}.{tail}"


def project_copy(tmp_path):
    """The files that the logic targets need, in a folder of their own."""
    for folder in ("rtl", "benches/logic", "mk"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    return tmp_path


def run_target(folder, target):
    """Run a make target and return its figure."""
    done = subprocess.run(["make", "-s", target], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = re.findall(r"^(failures|unknown_outputs) = (\d+)$", done.stdout, re.MULTILINE)
    assert len(figures) == 1, done.stdout
    return int(figures[0][1])


# DRC report and route log

def test_report_violations_known_answer():
    assert logic_flow.report_violations(case("logic_route_drc.rpt")) == 5


def test_report_without_violations_counts_zero():
    assert logic_flow.report_violations("") == 0


def test_report_counts_every_entry():
    assert logic_flow.report_violations(case("logic_route_drc.rpt") * 2) == 10


def test_truncated_report_fails():
    lines = case("logic_route_drc.rpt").splitlines()
    with pytest.raises(MeasureError):
        logic_flow.report_violations("\n".join(lines[:-1]))


def test_garbled_report_fails():
    text = case("logic_route_drc.rpt").replace("bbox = (104.7400,", "bbox = (lost,")
    with pytest.raises(MeasureError):
        logic_flow.report_violations(text)


def test_router_count_is_the_last_iteration():
    assert logic_flow.router_violations(case("logic_route.log")) == 0
    assert logic_flow.router_violations(route_log(7)) == 7


def test_unfinished_routing_fails():
    text = case("logic_route.log").replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(MeasureError):
        logic_flow.router_violations(text)


def test_route_log_without_count_fails():
    with pytest.raises(MeasureError):
        logic_flow.router_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_route_violations_agree(tmp_path):
    shutil.copy(CASES / "logic_route_drc.rpt", tmp_path / "drc.rpt")
    (tmp_path / "route.log").write_text(route_log(5))
    assert logic_flow.route_violations(tmp_path / "drc.rpt", tmp_path / "route.log") == 5


def test_route_violations_disagree(tmp_path):
    shutil.copy(CASES / "logic_route_drc.rpt", tmp_path / "drc.rpt")
    shutil.copy(CASES / "logic_route.log", tmp_path / "route.log")
    with pytest.raises(MeasureError, match="lists 5 violations"):
        logic_flow.route_violations(tmp_path / "drc.rpt", tmp_path / "route.log")


def test_missing_drc_report_fails(tmp_path):
    shutil.copy(CASES / "logic_route.log", tmp_path / "route.log")
    with pytest.raises(MeasureError, match="missing"):
        logic_flow.route_violations(tmp_path / "drc.rpt", tmp_path / "route.log")


# Slack

def test_corner_slacks_known_answer():
    assert logic_flow.corner_slacks(case("logic_sta_slow.log")) == ("slow", pytest.approx(5.8840, abs=1e-9),
                                                                   pytest.approx(0.2793, abs=1e-9))
    assert logic_flow.corner_slacks(case("logic_sta_fast.log")) == ("fast", pytest.approx(5.9628, abs=1e-9),
                                                                   pytest.approx(0.1180, abs=1e-9))


def test_negative_slack_keeps_its_sign():
    text = case("logic_sta_slow.log").replace("worst slack min 0.2793", "worst slack min -0.2793")
    assert logic_flow.corner_slacks(text)[2] == pytest.approx(-0.2793, abs=1e-9)


def test_worst_slacks_in_both_orders():
    slow = ("slow", 5.8840, 0.2793)
    fast = ("fast", 5.9628, -0.1180)
    assert logic_flow.worst_slacks([slow, fast]) == (pytest.approx(5.8840), pytest.approx(-0.1180))
    assert logic_flow.worst_slacks([fast, slow]) == (pytest.approx(5.8840), pytest.approx(-0.1180))


def test_missing_corner_fails():
    with pytest.raises(MeasureError):
        logic_flow.worst_slacks([("slow", 5.8840, 0.2793)])


def test_corner_timed_twice_fails():
    with pytest.raises(MeasureError):
        logic_flow.worst_slacks([("slow", 5.8840, 0.2793), ("slow", 5.0, 0.3), ("fast", 5.9628, 0.1180)])


def test_unconstrained_endpoints_fail():
    with pytest.raises(MeasureError, match="check_setup reports"):
        logic_flow.corner_slacks(case("logic_sta_unconstrained.log"))


def test_missing_hold_slack_fails():
    text = case("logic_sta_slow.log").replace("worst slack min 0.2793\n", "")
    with pytest.raises(MeasureError, match="no worst min slack"):
        logic_flow.corner_slacks(text)


def test_garbled_slack_fails():
    text = case("logic_sta_slow.log").replace("worst slack max 5.8840", "worst slack max 5.88.40")
    with pytest.raises(MeasureError, match="not a number"):
        logic_flow.corner_slacks(text)


def test_slack_without_paths_fails():
    text = case("logic_sta_slow.log").replace("worst slack max 5.8840", "worst slack max 1e+30")
    with pytest.raises(MeasureError, match="no constrained path"):
        logic_flow.corner_slacks(text)


def test_timing_output_cut_short_fails():
    text = case("logic_sta_slow.log").split("check_setup end")[0]
    with pytest.raises(MeasureError):
        logic_flow.corner_slacks(text)


def test_empty_timing_output_fails():
    with pytest.raises(MeasureError):
        logic_flow.corner_slacks("")


# Design area

def test_design_area_known_answer():
    assert logic_flow.design_area(case("logic_report.log")) == (pytest.approx(35559.0), pytest.approx(42.0))


def test_missing_design_area_fails():
    text = case("logic_report.log").replace("Design area 35559 um^2 42% utilization.", "")
    with pytest.raises(MeasureError, match="0 design areas"):
        logic_flow.design_area(text)


def test_two_design_areas_fail():
    with pytest.raises(MeasureError, match="2 design areas"):
        logic_flow.design_area(case("logic_report.log") * 2)


def test_garbled_design_area_fails():
    text = case("logic_report.log").replace("Design area 35559 um^2", "Design area 35.5.59 um^2")
    with pytest.raises(MeasureError, match="not a number"):
        logic_flow.design_area(text)


def test_zero_design_area_fails():
    text = case("logic_report.log").replace("Design area 35559 um^2", "Design area 0 um^2")
    with pytest.raises(MeasureError, match="out of range"):
        logic_flow.design_area(text)


# Flow script

def test_unknown_platform_fails(tmp_path):
    with pytest.raises(MeasureError):
        logic_flow.corner_libraries(tmp_path, "nokit")


def test_flow_without_flow_home_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert logic_flow.main(["--work", str(tmp_path / "flow")]) == 1
    assert "_ns =" not in capsys.readouterr().out


# Testbenches

def test_logic_bench_passes_the_rtl(tmp_path):
    assert run_target(project_copy(tmp_path), "logic-bench") == 0


def test_logic_bench_catches_the_dropped_carry(tmp_path):
    folder = project_copy(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=folder, check=True, capture_output=True)
    assert run_target(folder, "logic-bench") > 0


def test_logic_bench_catches_the_table_read_one_entry_off(tmp_path):
    folder = project_copy(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(ENTRY_OFF)], cwd=folder, check=True, capture_output=True)
    assert run_target(folder, "logic-bench") > 0


def mutated_copy(tmp_path, relative, old, new):
    """A copy of the project with one exact text of one file replaced, as a slip a designer could make."""
    folder = project_copy(tmp_path)
    source = folder / relative
    text = source.read_text()
    assert text.count(old) == 1
    source.write_text(text.replace(old, new))
    return folder


def test_logic_bench_catches_a_load_count_that_wraps(tmp_path):
    folder = mutated_copy(tmp_path, "rtl/requantizer.sv", "            else if (bit_count != COUNT_BITS'(COUNT_LIMIT))\n",
                          "            else\n")
    assert run_target(folder, "logic-bench") > 0


def test_logic_bench_catches_a_flag_that_power_down_clears(tmp_path):
    folder = mutated_copy(tmp_path, "rtl/requantizer.sv",
                          "    always_ff @(posedge clk or posedge rst) begin\n        if (rst) begin\n",
                          "    always_ff @(posedge clk or posedge rst or posedge pd) begin\n        if (rst || pd) begin\n")
    assert run_target(folder, "logic-bench") > 0


def test_reset_test_passes_the_rtl(tmp_path):
    assert run_target(project_copy(tmp_path), "logic-reset") == 0


def test_reset_test_catches_a_register_left_uncleared(tmp_path):
    folder = mutated_copy(tmp_path, "rtl/adc_logic.sv", "        if (pd)\n            nh <= '0;",
                          "        if (pd)\n            nh <= nh;")
    assert run_target(folder, "logic-reset") > 0


def test_reset_test_catches_rq_left_unknown_after_rst(tmp_path):
    folder = mutated_copy(tmp_path, "rtl/requantizer.sv", "    assign clear = pd | rst;\n", "    assign clear = pd;\n")
    assert run_target(folder, "logic-reset") > 0
