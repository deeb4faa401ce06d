"""Input source impedance."""

import argparse
import os
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, mismatch, spice

SEED = 7
PERIOD_NS = 20.0
FIRST_EDGE_NS = 10.0
EDGES = 4
STEP_MV = 60.0
LIMIT_MV = 1.0
# The source steps just after the decision at edge 2, the worst instant, and edge 3 is judged one period
# later. Edges 1 and 2 see the held input and show the kickback alone. The slices' clock lags the pin by
# 0.22 ns at tt and 0.31 ns at ss, so the step waits 0.5 ns to fall after their edge at every corner.
STEP_EDGE = 2
HELD_EDGES = (1, 2)
STEP_DELAY_NS = 0.5
SECTIONS = (1, 2, 3)
MACRO = spice.ROOT / "benches" / "wake_macro.inc"


def macro_statement(text=None):
    """The xadc instance of the wake benches, with their trim's codes and selects."""
    text = MACRO.read_text() if text is None else text
    lines, inside = [], False
    for line in text.splitlines():
        if line.lower().startswith("xadc "):
            inside = True
        elif inside and not line.startswith("+"):
            break
        if inside:
            lines.append(line)
    if not lines or not lines[-1].split()[-1] == "adc_core":
        raise spice.SpiceError(f"{MACRO} has no xadc instance of adc_core")
    return lines


def source_points(vcm, sign, step_mv):
    """The PWL points of one input's source: the window's low end, then a step to its high end after edge 2."""
    low, high = vcm - sign * step_mv / 4000, vcm + sign * step_mv / 4000
    step = FIRST_EDGE_NS + STEP_EDGE * PERIOD_NS + STEP_DELAY_NS
    points = [(0, low), (step, low), (step + 0.05, high)]
    return " ".join(f"{time:g}n {value:.6f}" for time, value in points)


def drive_deck(corner, ohms_p, ohms_n, step_mv=STEP_MV, reltol=1e-3, step_ns=0.2):
    """The whole macro clocked at its trim, its inputs stepping through the source impedance."""
    vdd, vcm = corner.vdd, corner.param("vcm")
    stop = FIRST_EDGE_NS + (EDGES - 1) * PERIOD_NS + 1.0
    lines = [f"* input drive through {ohms_p:g} and {ohms_n:g} Ohm", spice.header(corner), spice.cells(corner)]

    # supplies, reference and clock
    lines += [f"vdda vdda 0 {vdd:g}", f"vdd vdd 0 {vdd:g}", f"vref vref_source 0 {corner.param('vref'):g}",
              "rref vref_source vref 10", "vpd pd 0 0",
              f"vclock clock_source 0 pulse(0 {vdd:g} {FIRST_EDGE_NS:g}n 60p 60p 9.94n {PERIOD_NS:g}n)",
              "rclock clock_source clock 50"]

    # full-window steps through the source impedance
    lines += [f"vinp inp_source 0 dc {vcm:g} ac 1 pwl({source_points(vcm, 1, step_mv)})",
              f"vinn inn_source 0 dc {vcm:g} pwl({source_points(vcm, -1, step_mv)})",
              f"rinp inp_source inp {ohms_p:g}", f"rinn inn_source inn {ohms_n:g}"]

    # macro at the wake benches' trim, latches decided
    lines += macro_statement()
    lines.append(".ic " + " ".join(f"v(dout{index})=0" for index in range(31)))

    # At ss and 700 Ohm, reltol 1e-4 and a 0.05 ns step moved the step's error by less than 1 uV.
    nodes = [f"xadc.{name}{section}" for section in SECTIONS for name in ("vinp", "vinn", "clk")]
    saved = ["v(inp_source)", "v(inn_source)", *[f"v({node})" for node in nodes]]
    lines += [f".option reltol={reltol:g} klu", ".save " + " ".join(saved) + " i(vinp)", ".control",
              mismatch.alter_lines(SEED, mismatch.macro_prefixes()).rstrip(),
              f"tran {step_ns:g}n {stop:g}n", "set wr_singlescale", "set wr_vecnames", "wrdata drive.txt " + " ".join(saved)]

    # input capacitance of VINP at the operating point, from the impedance at 1 MHz
    lines += ["ac lin 1 1meg 1meg", f"let zin = -1 / i(vinp) - {ohms_p:g}",
              "let cin_pf = 1e12 / (2 * pi * 1e6 * abs(imag(zin)))", "echo cin_pf = $&cin_pf", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(time, wave, threshold):
    """Times where a wave rises through a threshold, interpolated."""
    above = wave > threshold
    rising = np.flatnonzero(~above[:-1] & above[1:])
    return time[rising] + (threshold - wave[rising]) / (wave[rising + 1] - wave[rising]) * (time[rising + 1] - time[rising])


def line_samples(data, vdd):
    """Each section's VINP and VINN less their sources in mV at every decision edge, as rows p1, n1, p2 ...

    Each section is sampled where its own clock starts to rise (10% of VDD), before its comparators kick.
    """
    rows = []
    for section in SECTIONS:
        edges = crossings(data["time"], data[f"clk{section}"], 0.1 * vdd)
        if edges.size != EDGES:
            raise measure.MeasureError(f"section {section}: {edges.size} clock edges, not {EDGES}")
        for line, source in ((f"vinp{section}", "inp_source"), (f"vinn{section}", "inn_source")):
            rows.append((np.interp(edges, data["time"], data[line]) - np.interp(edges, data["time"], data[source])) * 1000)
    return np.array(rows)


def worst(rows):
    """The entry of largest magnitude in each column, signed."""
    return rows[np.abs(rows).argmax(axis=0), np.arange(rows.shape[1])]


def edge_errors(data, vdd):
    """Differential line error in mV at every decision edge, worst of the three sections, signed."""
    rows = line_samples(data, vdd)
    return worst(rows[0::2] - rows[1::2])


def line_errors(data, vdd):
    """Single-ended line error in mV at every decision edge, worst of the six line sections, signed."""
    return worst(line_samples(data, vdd))


def drive_figures(errors, step_mv=STEP_MV):
    """The kickback, step and settling figures in mV from the errors at each edge."""
    errors = np.asarray(errors, dtype=float)
    if errors.shape != (EDGES,) or not np.all(np.isfinite(errors)):
        raise measure.MeasureError(f"{errors.size} edge errors, not {EDGES}")
    step = errors[STEP_EDGE + 1]

    # A settling step leaves its error on the side it came from.
    if step > LIMIT_MV:
        raise measure.MeasureError(f"the step overshoots by {step:+.3f} mV, which no RC source does")
    return {"kick_error_mv": float(np.abs(errors[list(HELD_EDGES)]).max()), "step_error_mv": float(step),
            "settle_error_mv": float(np.abs(errors[1:]).max()), "step_mv": step_mv}


def read_run(folder, vdd):
    """The edge errors of a run folder and the input capacitance its log printed."""
    folder = Path(folder)
    names = ["inp_source", "inn_source", *[f"{name}{section}" for section in SECTIONS for name in ("vinp", "vinn", "clk")]]
    data = measure.read_wrdata(folder / "drive.txt", names)
    capacitance = measure.read_figures(folder / "drive.log", "cin_pf")["cin_pf"]
    return edge_errors(data, vdd), line_errors(data, vdd), capacitance


def run(job):
    """One source impedance pair in its own folder: its figures and CPU seconds."""
    corner_name, ohms_p, ohms_n, folder, reltol = job
    corner = spice.corner(corner_name)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice.run(drive_deck(corner, ohms_p, ohms_n, reltol=reltol), folder, "drive")
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    errors, single, capacitance = read_run(folder, corner.vdd)
    figures = drive_figures(errors)
    figures["line_kick_mv"] = float(np.abs(single[list(HELD_EDGES)]).max())
    figures["cin_pf"] = capacitance
    figures["cpu_s"] = finished.ru_utime + finished.ru_stime - started.ru_utime - started.ru_stime
    return errors, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling error of the input lines behind a source impedance")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--ohms", type=float, nargs="+", default=[600.0], help="source impedance of each line")
    parser.add_argument("--ohms-n", type=float, help="VINN's impedance, if unlike VINP's")
    parser.add_argument("--reltol", type=float, default=1e-3)
    parser.add_argument("--workers", type=int, default=int(os.environ.get("WORKERS", 2)))
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    corner = spice.corner(args.corner)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "input_drive" / corner.process)
    jobs = [(corner.name, ohms, args.ohms_n or ohms, str(folder / f"ohms{ohms:g}"), args.reltol) for ohms in args.ohms]
    print(f"input_drive: {corner.name}, {STEP_MV:g} mV steps, {len(jobs)} runs in {folder}", flush=True)

    failed = 0
    with ProcessPoolExecutor(max_workers=spice.workers(min(args.workers, len(jobs)))) as pool:
        for (_, ohms_p, ohms_n, *_), (errors, figures) in zip(jobs, pool.map(run, jobs)):
            label = f"{ohms_p:g}" if ohms_p == ohms_n else f"{ohms_p:g}_{ohms_n:g}"
            print(f"input_drive: {label} Ohm, edge errors {' '.join(f'{value:+.3f}' for value in errors)} mV, "
                  f"{figures['cpu_s']:.0f} CPU s", flush=True)
            for name in ("kick_error_mv", "line_kick_mv", "step_error_mv", "settle_error_mv", "cin_pf"):
                print(f"{name}_{label.replace('.', 'p')} = {figures[name]:.4f}")
            failed += figures["settle_error_mv"] > LIMIT_MV
    print(f"input_drive: {failed} of {len(jobs)} impedances miss {LIMIT_MV:g} mV at the decision", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
