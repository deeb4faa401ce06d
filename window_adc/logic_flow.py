"""OpenROAD flow of the ADC logic."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
PLATFORM = "ihp-sg13g2"
DESIGN = "adc_logic"
CORNER_LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# a slack this large means that no constrained path was found
SLACK_LIMIT_NS = 1000.0

VIOLATION = re.compile(r"^violation type: \S.*$")
SOURCES = re.compile(r"^\tsrcs:( \S+)*$")
BOX = re.compile(r"^\tbbox = \([-\d.]+, [-\d.]+\) - \([-\d.]+, [-\d.]+\) on Layer \S+$")
ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTER_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$")
CORNER_LINE = re.compile(r"^corner (\S+)\s*$")
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")
AREA_LINE = re.compile(r"^Design area (\S+) um\^2 (\S+)% utilization\.\s*$")


def report_violations(text):
    """Violations listed in the detailed router's DRC report, each three lines long."""
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) % 3:
        raise MeasureError(f"the DRC report has {len(lines)} lines, not whole entries of three")
    for start in range(0, len(lines), 3):
        for offset, pattern in enumerate((VIOLATION, SOURCES, BOX)):
            if not pattern.match(lines[start + offset]):
                raise MeasureError(f"unparsed line {start + offset + 1} of the DRC report: {lines[start + offset]!r}")
    return len(lines) // 3


def router_violations(text):
    """The router's own count after its last iteration; the routing must have completed."""
    counts = [int(match.group(1)) for match in map(ROUTER_COUNT.match, text.splitlines()) if match]
    if not counts:
        raise MeasureError("the route log gives no count of violations")
    if not any(ROUTER_DONE.match(line) for line in text.splitlines()):
        raise MeasureError("the route log does not say that detailed routing completed")
    return counts[-1]


def route_violations(report, log):
    """Violations of the routed design, from the DRC report and the route log, which must agree."""
    texts = []
    for path in (Path(report), Path(log)):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        texts.append(path.read_text(errors="replace"))
    listed = report_violations(texts[0])
    counted = router_violations(texts[1])
    if listed != counted:
        raise MeasureError(f"the DRC report lists {listed} violations, the route log counts {counted}")
    return listed


def corner_slacks(text):
    """Corner, worst setup slack and worst hold slack (ns) from one timing session's output."""
    lines = [line.rstrip() for line in text.splitlines()]
    try:
        begin, end = lines.index("check_setup begin"), lines.index("check_setup end")
    except ValueError:
        raise MeasureError("the timing output has no complete check_setup section") from None
    if end < begin:
        raise MeasureError("the check_setup section is out of order")
    problems = [line for line in lines[begin + 1:end] if line.strip()]
    if problems:
        raise MeasureError(f"check_setup reports {problems[0].strip()!r} and {len(problems) - 1} more lines")

    corners = [match.group(1) for match in map(CORNER_LINE.match, lines[end + 1:]) if match]
    if len(corners) != 1:
        raise MeasureError(f"the timing output names {len(corners)} corners, not one")
    slacks = {}
    for match in filter(None, map(SLACK_LINE.match, lines[end + 1:])):
        kind, value = match.groups()
        if kind in slacks:
            raise MeasureError(f"the timing output gives two worst {kind} slacks")
        try:
            slacks[kind] = float(value)
        except ValueError:
            raise MeasureError(f"worst {kind} slack {value!r} is not a number") from None
        if not math.isfinite(slacks[kind]) or abs(slacks[kind]) >= SLACK_LIMIT_NS:
            raise MeasureError(f"worst {kind} slack {value} shows no constrained path")
    for kind in ("max", "min"):
        if kind not in slacks:
            raise MeasureError(f"the timing output gives no worst {kind} slack")
    return corners[0], slacks["max"], slacks["min"]


def worst_slacks(results, corners=tuple(CORNER_LIBRARIES)):
    """Worst setup and hold slack over the corners, from (corner, setup, hold) of each session."""
    found = {}
    for corner, setup, hold in results:
        if corner in found:
            raise MeasureError(f"corner {corner} is timed twice")
        found[corner] = (setup, hold)
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise MeasureError(f"corner {', '.join(missing)} is not timed")
    return min(setup for setup, _ in found.values()), min(hold for _, hold in found.values())


def design_area(text):
    """Cell area (um^2) and utilization (%) of the finished design, from the flow's final report log."""
    found = [match.groups() for match in map(AREA_LINE.match, text.splitlines()) if match]
    if len(found) != 1:
        raise MeasureError(f"the final report gives {len(found)} design areas, not one")
    try:
        area, utilization = float(found[0][0]), float(found[0][1])
    except ValueError:
        raise MeasureError(f"design area {found[0][0]!r} at {found[0][1]!r}% is not a number") from None
    if not math.isfinite(area) or area <= 0 or not 0 < utilization <= 100:
        raise MeasureError(f"design area {found[0][0]} um^2 at {found[0][1]}% is out of range")
    return area, utilization


def corner_libraries(flow_home, platform=PLATFORM):
    """Liberty file of each corner in the flow's platform."""
    libraries = {}
    for corner, name in CORNER_LIBRARIES.items():
        path = Path(flow_home) / "platforms" / platform / "lib" / name
        if not path.is_file():
            raise MeasureError(f"the {corner} library {path} is missing")
        libraries[corner] = path
    return libraries


def flow_folders(work):
    """Logs, reports and results of the flow under its work folder."""
    return tuple(Path(work) / kind / PLATFORM / DESIGN / "base" for kind in ("logs", "reports", "results"))


def run_logged(command, log, environment=None):
    """Run a command with its output in a log, and fail with the log's tail."""
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=environment)
    if done.returncode:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(keepends=True)[-20:])
        raise MeasureError(f"{command[0]} stopped with exit code {done.returncode}, see {log}:\n{tail}")


def run(work, cores):
    """Run the stock flow to the routed design and time it at both corners."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise MeasureError("FLOW_HOME does not name an OpenROAD flow")
    libraries = corner_libraries(flow_home)
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not installed")

    # start from an empty work folder
    work = Path(work).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    logs, reports, results = flow_folders(work)

    # run the flow to the final report
    print(f"flow: {DESIGN} on {PLATFORM} with {cores} threads, in {work}", flush=True)
    run_logged(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={work}",
                f"NUM_CORES={cores}", str(logs / "6_report.log")], work / "flow.log")
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise MeasureError(f"the flow wrote no {name}")
    print("flow: routed", flush=True)

    # time each corner in a session of its own
    sessions = []
    for corner, library in libraries.items():
        environment = dict(os.environ, LOGIC_CORNER=corner, LOGIC_LIB=str(library),
                           LOGIC_ODB=str(results / "6_final.odb"), LOGIC_SPEF=str(results / "6_final.spef"),
                           LOGIC_SDC=str(ROOT / "flow" / "adc_logic.sdc"))
        log = work / f"slack_{corner}.log"
        run_logged(["openroad", "-no_init", "-threads", "1", "-exit", str(ROOT / "flow" / "slack.tcl")], log,
                   environment)
        sessions.append(corner_slacks(log.read_text(errors="replace")))
        print(f"flow: {corner} corner, setup slack {sessions[-1][1]:.4f} ns, hold slack {sessions[-1][2]:.4f} ns",
              flush=True)
    setup, hold = worst_slacks(sessions)
    violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    report = logs / "6_report.log"
    if not report.is_file():
        raise MeasureError(f"{report} is missing")
    area, utilization = design_area(report.read_text(errors="replace"))
    print(f"flow: cell area {area:.0f} um^2 at {utilization:.0f}% utilization", flush=True)
    return setup, hold, violations, area


def main(argv=None):
    parser = argparse.ArgumentParser(description="Route the ADC logic in the stock flow and report its slack")
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"))
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        setup, hold, violations, area = run(args.work, args.cores)
    except MeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.monotonic() - start:.0f} s of wall time, {usage.ru_utime + usage.ru_stime:.0f} s of CPU time")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"area_um2 = {area:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
