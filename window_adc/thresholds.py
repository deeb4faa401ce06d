"""Slice trip points by bisection."""

import argparse
import dataclasses
import json
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import mismatch, spice

SLICES = 31
LINES = ("CP", "CN", "UP", "UN", "DP", "DN")
INPUTS = ("INP", "INN")
SELECTS = {"C": (0, 0), "U": (0, 1), "D": (1, 0)}
SEARCH_MV = 150.0
STEPS = 12
# A search near a known trip point: 9 steps over +/-16 mV resolve 0.0625 mV, finer than the whole search.
NEAR_MV = 16.0
NEAR_STEPS = 9
EDGE_MV = 0.5
# Judge the first decision, 8.5 ns after the clock edge. A decision before it at the same input moved the
# trip point by at most one step of a near search (0.0625 mV, six slices on the three lines at ss), and
# leaving it out takes each step from 34 to 10 ns.
EDGE_NS = 1.0
DECIDED_NS = 9.5
STOP_NS = 10.0
CORE = spice.ROOT / "spice" / "adc_core.spice"
SLICE_PORTS = ("CLK", "INP", "INN", "REFCP", "REFCN", "REFUP", "REFUN", "REFDP", "REFDN", "SEL1", "SEL0", "DOUT",
               "VDD", "VSS")
PASSIVES = ("rppd", "cap_cmim")
SUPPLIES = {"VDDA", "VSSA"}
NUMBER = re.compile(r"^[-+.\d]")
# Drive each input line through the largest source impedance that the datasheet allows, because the
# comparators sample the lines directly and a stiffer source would hide their kickback and settling.
DRIVER_OHMS = 600.0

# Closed-loop output impedance of the drawn refbuf as (r0 + L) in parallel with r_high and (r_c + c_out), from
# python3 -m window_adc.zout_fit on kick_zout's impedance from 1 to 300 MHz (benches/kick_zout.sp compares the two).
BUFFER_FIT = {
    "tt": {"r0": 56.7, "l": 4.17e-06, "r_high": 1191.0, "r_c": 258.0, "c_out": 177.6e-15},
    "ss": {"r0": 60.2, "l": 7.013e-06, "r_high": 1426.0, "r_c": 394.0, "c_out": 185.4e-15},
    "ff": {"r0": 53.9, "l": 2.834e-06, "r_high": 1059.0, "r_c": 205.0, "c_out": 178.9e-15},
}

# Small-signal load of one other slice on a line node, with the trim's split of the slices between the lines.
SELECTED_FF = 21.0
UNSELECTED_FF = 2.9
INPUT_FF = 0.8
SPLIT = {"C": 21, "U": 5, "D": 5}


class NetlistError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Search:
    """One bisection of a batch in a trip deck.

    alters are ngspice control lines applied before the bisection and restore the lines that undo them
    after it, so that the searches of one deck see the same slice apart from their own alters.
    """
    label: str
    alters: str = ""
    restore: str = ""
    low_mv: float = -SEARCH_MV
    high_mv: float = SEARCH_MV
    steps: int = STEPS

    def resolution_mv(self):
        return (self.high_mv - self.low_mv) / 2 ** self.steps


def nominal_references(corner):
    """Line voltages before any trim: the centre at VCM and the shifted lines 30 mV either side."""
    vcm = corner.param("vcm")
    return {"CP": vcm, "CN": vcm, "UP": vcm + 0.015, "UN": vcm - 0.015, "DP": vcm - 0.015, "DN": vcm + 0.015}


def core_statements(text):
    """The instance lines of the adc_core subcircuit as word lists."""
    statements, inside, found = [], False, False
    for line in mismatch.logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "adc_core"
            found = found or inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            statements.append(words)
    if not found or not statements:
        raise NetlistError("no adc_core subcircuit with instances")
    return statements


def terminals(words):
    """The nodes of a resistor or capacitor of adc_core, or None for anything else."""
    plain = [word for word in words if "=" not in word]
    kind = words[0][0].lower()
    if kind in "rc" and len(plain) >= 4:
        return [node.upper() for node in plain[1:3]]
    if kind == "x" and plain[-1].lower() in PASSIVES and len(plain) >= 4:
        return [node.upper() for node in plain[1:-1]]
    return None


def line_network(text, net, index):
    """The driven node, slice index's node and the passive elements of one line of adc_core.

    net is CP to DN for a reference line, driven at its buffer's output, or INP, INN for an input line, driven
    at its port. The line is every node that the resistors reach from the driven node, with the capacitors on
    those nodes.
    """
    statements = core_statements(text)
    slices = [words for words in statements if words[0].lower() == f"xslice{index}"]
    if len(slices) != 1 or len(slices[0]) != len(SLICE_PORTS) + 2:
        raise NetlistError(f"adc_core has no instance xslice{index} with {len(SLICE_PORTS)} ports")
    tap = slices[0][1 + SLICE_PORTS.index(net if net in INPUTS else "REF" + net)].upper()
    if net in INPUTS:
        drive = "V" + net
    else:
        buffers = [words for words in statements if words[0].lower() == f"xbuf{net.lower()}"]
        if len(buffers) != 1 or len(buffers[0]) != 9:
            raise NetlistError(f"adc_core has no buffer xbuf{net.lower()} with 7 ports")
        drive = buffers[0][3].upper()

    # walk the resistors from the driven node
    passives = [(words, nodes) for words in statements if (nodes := terminals(words))]
    resistors = [nodes for words, nodes in passives if words[0][0].lower() == "r" or "rppd" in map(str.lower, words)]
    line = {drive}
    grown = True
    while grown:
        grown = False
        for nodes in resistors:
            ends = set(nodes[:2])
            if ends & line and not ends <= line and not ends & SUPPLIES:
                line |= ends
                grown = True
    if tap not in line:
        raise NetlistError(f"line {net}: slice {index} sits on {tap}, which no resistor connects to {drive}")

    # keep what lies on the line, each element to ground or between line nodes
    elements = []
    for words, nodes in passives:
        if nodes[0] in line or nodes[1] in line:
            if any(node not in line and node != "VSSA" for node in nodes):
                raise NetlistError(f"line {net}: {words[0]} leaves the line for {', '.join(nodes)}")
            elements.append(words)
    return drive, tap, elements


def slices_on(text, node):
    """The number of slices with a port on a node of adc_core."""
    return sum(1 for words in core_statements(text)
               if words[0].lower().startswith("xslice") and node in (word.upper() for word in words[1:-1]))


def bench_element(words, prefix):
    """An adc_core element renamed for the bench, with VSSA as ground."""
    out = [f"{words[0][0]}{prefix}_{words[0][1:]}"]
    for word in words[1:]:
        if "=" in word or NUMBER.match(word) or word.lower() in PASSIVES:
            out.append(word)
        elif word.upper() == "VSSA":
            out.append("0")
        else:
            out.append(f"{prefix}_{word.lower()}")
    return " ".join(out)


def line_lines(text, net, index, per_slice_ff):
    """A line of adc_core for the bench and the other slices' load on each of its nodes."""
    prefix = net.lower()
    drive, tap, elements = line_network(text, net, index)
    lines = [bench_element(words, prefix) for words in elements]
    nodes = sorted({node for words in elements for node in terminals(words)} - {"VSSA"})
    for node in nodes:
        others = slices_on(text, node) - (node == tap)
        if others > 0:
            lines.append(f"cload_{prefix}_{node.lower()} {prefix}_{node.lower()} 0 {others * per_slice_ff:.4g}f")
    return f"{prefix}_{drive.lower()}", f"{prefix}_{tap.lower()}", lines


def network_lines(corner, index, references, text):
    """Reference lines through the buffers' fitted output impedance and input lines through the driver."""
    if corner.process not in BUFFER_FIT:
        raise NetlistError(f"no buffer impedance fitted at {corner.name}")
    fit = BUFFER_FIT[corner.process]
    vcm = corner.param("vcm")
    lines, taps = [], {}
    for net in LINES:
        name = net.lower()
        load = (SPLIT[net[0]] * SELECTED_FF + (SLICES - SPLIT[net[0]]) * UNSELECTED_FF) / SLICES
        out, taps[net], wiring = line_lines(text, net, index, load)

        # buffer output impedance
        lines += [f"vref{name} ref{name}_source 0 dc {references[net]:.6f}",
                  f"rbuf{name} ref{name}_source ref{name}_inductor {fit['r0']:g}",
                  f"lbuf{name} ref{name}_inductor {out} {fit['l']:g}",
                  f"rbufhigh{name} ref{name}_source {out} {fit['r_high']:g}",
                  f"rbufout{name} {out} ref{name}_output {fit['r_c']:g}",
                  f"cbufout{name} ref{name}_output 0 {fit['c_out']:g}"]
        lines += wiring
    for net in INPUTS:
        name = net.lower()
        out, taps[net], wiring = line_lines(text, net, index, INPUT_FF)
        lines += [f"v{name} {name}_source 0 dc {vcm:g}", f"r{name} {name}_source {out} {DRIVER_OHMS:g}"]
        lines += wiring
    return lines, taps


def bisection_lines(vcm, vdd, low_mv, high_mv, steps):
    """Control lines that bisect the differential input, judging the first decision after the operating point."""
    return [f"let lo = {low_mv / 1000:g}", f"let hi = {high_mv / 1000:g}", "let step = 0",
            f"while step < {steps}",
            "  let mid = (lo + hi) / 2",
            f"  let vp = {vcm:g} + mid / 2", f"  let vn = {vcm:g} - mid / 2",
            "  alter vinp dc = vp", "  alter vinn dc = vn",
            f"  tran 0.1n {STOP_NS:g}n",
            f"  meas tran decided find v(dout) at={DECIDED_NS:g}n",
            f"  if decided > {vdd / 2:g}", "    let hi = mid", "  else", "    let lo = mid", "  end",
            "  let step = step + 1", "end",
            "let trip = (lo + hi) / 2 * 1000"]


def trip_deck(corner, index, seed, references, line="C", core=CORE, searches=None):
    """One slice on the macro's own lines and decoupling, bisected inside one ngspice run.

    By default the slice takes the seed's draw and one bisection prints trip_mv. With searches, the seed may
    be None for a slice without mismatch, and each search prints trip_mv_LABEL from its own window.
    """
    vdd, vcm = corner.vdd, corner.param("vcm")
    sel1, sel0 = SELECTS[line]
    text = Path(core).read_text()
    lines = [f"* slice {index} trip search", spice.header(corner), spice.cells(corner, extra=(), blocks=spice.SLICE)]

    # supplies and clock
    lines += [f"vdd vdd 0 {vdd:g}", f"vclock clock_source 0 pulse(0 {vdd:g} {EDGE_NS:g}n 60p 60p 9.94n 20n)",
              "rclock clock_source clock 100", "cclock clock 0 5f"]

    # Build the lines as the macro has them. The other slices load them but do not kick them, which the
    # lines' decoupling in adc_core keeps to a few millivolts at the clock edge.
    network, taps = network_lines(corner, index, references, text)
    lines += network

    # select lines and the slice
    ports = " ".join(taps[net] for net in (*INPUTS, *LINES))
    lines += [f"vsel1 sel1 0 dc {vdd * sel1:g}", f"vsel0 sel0 0 dc {vdd * sel0:g}",
              f"xslice clock {ports} sel1 sel0 dout vdd 0 slice", "cdout dout 0 10f"]

    # Start the latch decided. The operating point leaves it metastable, and at ff one bisection step then
    # stopped at the first clock edge with a time step too small.
    lines += [".ic v(dout)=0"]

    # A step of 100 ps and trtol=1 keep the regeneration accurate to well under 0.1 mV.
    lines += [".option trtol=1 noopiter"]

    # mismatch of this slice
    lines.append(".control")
    if seed is not None:
        lines.append(mismatch.alter_lines(seed, {"xslice": f"slice{index}"}).rstrip())

    # bisect on the first decision
    if searches is None:
        lines += bisection_lines(vcm, vdd, -SEARCH_MV, SEARCH_MV, STEPS)
        lines += ["echo trip_mv = $&trip", ".endc", ".end"]
        return "\n".join(lines) + "\n"
    for search in searches:
        lines += [entry for entry in search.alters.splitlines() if entry.strip()]
        lines += bisection_lines(vcm, vdd, search.low_mv, search.high_mv, search.steps)
        lines.append(f"echo trip_mv_{search.label} = $&trip")
        lines += [entry for entry in search.restore.splitlines() if entry.strip()]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def trip(job):
    """One slice's trip point, near an expected value where one is given, else over the whole search."""
    corner_name, index, seed, references, line, folder, expected = job
    corner = spice.corner(corner_name)
    folder = Path(folder) / f"slice{index}_{line}"

    # search near the expected trip point first
    if expected is not None:
        near = Search("near", low_mv=expected - NEAR_MV, high_mv=expected + NEAR_MV, steps=NEAR_STEPS)
        text = spice.run(trip_deck(corner, index, seed, references, line, searches=[near]), folder, "near")
        value = spice.values(text, "trip_mv_near")["trip_mv_near"]
        if near.low_mv + EDGE_MV < value < near.high_mv - EDGE_MV:
            return value
        print(f"  slice {index:2d} on REF{line}: {value:+.2f} mV is at the edge of the search near "
              f"{expected:+.2f} mV, so the whole range is searched", flush=True)

    text = spice.run(trip_deck(corner, index, seed, references, line), folder, "trip")
    value = spice.values(text, "trip_mv")["trip_mv"]
    if abs(value) > SEARCH_MV - 1:
        raise spice.SpiceError(f"slice {index} trips at the edge of the search ({value:.1f} mV)")
    return value


def search(corner, seed, folder, references=None, lines=None, workers=None, expected=None):
    """Trip points in mV of the slices that lines names (all 31 at REFC by default), in parallel.

    expected may give a slice's likely trip point in mV, which is then bisected within NEAR_MV of it.
    """
    references = references or nominal_references(corner)
    lines = lines or {index: "C" for index in range(SLICES)}
    expected = expected or {}
    workers = spice.workers(workers or int(os.environ.get("WORKERS", len(os.sched_getaffinity(0)))))
    jobs = [(corner.name, index, seed, references, line, str(folder), expected.get(index)) for index, line in lines.items()]
    found = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for (_, index, *_), value in zip(jobs, pool.map(trip, jobs)):
            found[index] = value
            print(f"  slice {index:2d} on REF{lines[index]}: trip {value:+7.2f} mV", flush=True)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bisect every slice's trip point")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--workers", type=int)
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    corner = spice.corner(args.corner)
    folder = Path(args.out or spice.ROOT / "build" / "thresholds" / f"{corner.process}_seed{args.seed}")
    print(f"thresholds: {SLICES} slices at {corner.name}, seed {args.seed}, runs in {folder}", flush=True)
    found = search(corner, args.seed, folder / "runs", workers=args.workers)
    result = {"corner": corner.name, "seed": args.seed, "source": "schematic",
              "thresholds_mv": [found[index] for index in range(SLICES)]}
    (folder / "thresholds.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"thresholds: written to {folder / 'thresholds.json'}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
