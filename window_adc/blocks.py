"""Block runs for the model."""

import argparse
import collections
import dataclasses
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from . import levels, measure, mismatch, spice, thresholds, trim

SLICES = 31
LINES = ("C", "U", "D")
BUFFER_LINES = ("CP", "CN", "UP", "UN", "DP", "DN")
PARAMETERS = ("delvto", "factuo")
COMPARATOR = "xcmp."
SELECTOR = "xsel."
OTHERS = ("xsel.", "xlat.")
LINE_PORTS = {"C": {"refcp", "refcn"}, "U": {"refup", "refun"}, "D": {"refdp", "refdn"}}

# The sensitivity bench sits at the middle of the lines, and its shifted lines sit near the trim's usual
# shift of 2 sigma_OS, so that each gain ratio is a chord over the range that the trim uses.
PLACE = 15
SHIFT_MV = 56.0
LINE_SHIFTS_MV = {"C": 0.0, "U": SHIFT_MV, "D": -SHIFT_MV}

# Perturb each device by one sigma of its own draw. The shifts then stay in the range that the draws
# cover, and a 1 sigma step of the input pair moves the trip point by about 15 mV.
NOMINAL_STEPS = 16
CENTRE_WINDOW_MV = 20.0
CENTRE_STEPS = 9
SHIFTED_WINDOW_MV = 3.0
SHIFTED_SPREAD = 0.25
SHIFTED_STEPS = 7
CHECK_WINDOW_MV = 8.0
CHECK_STEPS = 8
DEVICE_WINDOW_MV = 5.0
DEVICE_STEPS = 11
WIDE_STEPS = 15
SMALL_SHIFT_MV = 0.1
SEARCHES_PER_RUN = 4

# buffer sweep, wide enough for every tap that a line can select
SWEEP_LOW = 0.52
SWEEP_HIGH = 0.68
SWEEP_STEP = 0.001
SEEDS_PER_SWEEP = 13

# noise
NOISE_START_HZ = 1e4
NOISE_STOP_HZ = 1e11
NOISE_POINTS_PER_DECADE = 20
PAIR = ("xcmp.xm1", "xcmp.xm2", "xcmp.xm3", "xcmp.xm4")
# the side of each pair device on the integration nodes (xp +1, xn -1), and where its gate sits
INPUT_SIDES = {"xcmp.xm1": 1, "xcmp.xm2": -1}
REFERENCE_SIDES = {"xcmp.xm3": 1, "xcmp.xm4": -1}
REFERENCE_GATES = {"xcmp.xm3": "refn", "xcmp.xm4": "refp"}
IV_SPAN_V = 0.25
IV_STEP_V = 0.001
MIN_PAIR_CURRENT_A = 0.2e-6


class BlockError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class SliceDevice:
    path: str
    device: mismatch.Device
    instances: tuple


def reference_gates(library=None):
    """The selector's transmission-gate devices of each line, found by the line ports that they switch."""
    library = library if library is not None else mismatch.load_library()
    gates = {line: [] for line in LINES}
    for path, _, drain, _, source, _ in mismatch.terminals("slice", library):
        for line, ports in LINE_PORTS.items():
            if path.startswith(SELECTOR) and {drain, source} & ports:
                gates[line].append(path)
    if not all(gates.values()):
        raise BlockError("the selector switches no device onto some line")
    return gates


def model_paths(library=None):
    """The devices whose draws the model follows: the comparator's and the selector's transmission gates.

    The SR latch and the select decode moved the trip point by no more than 0.012 mV for a 1 sigma draw of
    any of their devices, so their draws are left out.
    """
    library = library if library is not None else mismatch.load_library()
    comparator = [device.path for device in mismatch.devices("slice", library) if device.path.startswith(COMPARATOR)]
    return comparator + [path for line in LINES for path in reference_gates(library)[line]]


def slice_devices(paths=None, library=None, netlist=None):
    """The slice's schematic devices at the given paths (or under path prefixes), each with every instance
    that simulates it.

    On an extracted slice a schematic device may be drawn in several fingers, and every finger carries
    its draw, so an alter for a sensitivity must reach all of them. Returns the devices and whether the
    slice in use is extracted.
    """
    library = library if library is not None else mismatch.load_library()
    netlist = netlist if netlist is not None else mismatch.netlist_in_use()
    paths = tuple(paths if paths is not None else model_paths(library))
    in_use = mismatch.parse_subcircuits([netlist]) if netlist is not None else {}
    by_path = {device.path: device for device in mismatch.devices("slice", library)}
    chosen = [path for path in by_path
              if path in paths or any(path.startswith(prefix) for prefix in paths if prefix.endswith("."))]
    if not chosen:
        raise BlockError(f"the slice has no devices at {', '.join(paths)}")

    # find the fingers as the seeded draw does
    extracted = "slice" in in_use and not any(words[-1] in library for words in in_use["slice"])
    fingers = collections.defaultdict(list)
    if extracted:
        mapped, _ = mismatch.map_extracted("slice", library, in_use["slice"])
        for instance, path in mapped.items():
            fingers[path].append(instance)
    else:
        for path in chosen:
            fingers[path].append(path)
    return [SliceDevice(path, by_path[path], tuple(fingers[path])) for path in chosen], extracted


def shifted_devices(devices, line, centre_shifts_mv, library=None):
    """The devices to bisect on a shifted line: its own gates and every comparator device that matters on REFC.

    A comparator device whose 1 sigma draw moves the REFC trip point by less than SMALL_SHIFT_MV keeps its REFC
    sensitivity, because on REFU and REFD such devices stayed below 0.1 mV as well.
    """
    return [number for number in line_devices(devices, line, library)
            if not devices[number].path.startswith(COMPARATOR) or np.abs(centre_shifts_mv[number]).max() >= SMALL_SHIFT_MV]


def line_devices(devices, line, library=None):
    """Numbers of the devices whose draws move the trip point on a line: the comparator and that line's gates."""
    gates = reference_gates(library)[line]
    return [number for number, entry in enumerate(devices) if entry.path.startswith(COMPARATOR) or entry.path in gates]


def perturbations(devices):
    """The step of each device's delvto (V) and dbeta/beta: one sigma of its own draw."""
    return np.array([mismatch.sigmas(entry.device) for entry in devices])


def alter_text(entry, parameter, value, prefix="xslice"):
    """alter lines that set one parameter on every instance of a schematic device."""
    lines = []
    for instance in entry.instances:
        number = 1 + value if parameter == "factuo" else value
        lines.append(f"alter @n.{prefix}.{instance}.n{entry.device.model}[{parameter}]={number:.8e}")
    return "\n".join(lines)


def sensitivity_references(corner):
    """Line voltages of the sensitivity bench: REFC at VCM and the shifted lines SHIFT_MV either side."""
    vcm, half = corner.param("vcm"), SHIFT_MV / 2000
    return {"CP": vcm, "CN": vcm, "UP": vcm + half, "UN": vcm - half, "DP": vcm - half, "DN": vcm + half}


def figures(text, names):
    """Figures printed as name = number, each of them finite; a missing or garbled one fails."""
    try:
        found = spice.values(text, *names)
    except ValueError as error:
        raise BlockError(f"a figure is garbled: {error}") from None
    if bad := [name for name in names if not math.isfinite(found[name.lower()])]:
        raise BlockError(f"{', '.join(bad)} is not a number")
    return {name: found[name.lower()] for name in names}


def trip_values(text, labels):
    """The trip points that a batched trip deck printed, in mV by label; each must be there."""
    found = figures(text, [f"trip_mv_{label}" for label in labels])
    return {label: found[f"trip_mv_{label}"] for label in labels}


def at_edge(value, search):
    """Whether a bisection ended at its window's edge, so that the trip point may lie outside it."""
    margin = 1.5 * search.resolution_mv()
    return value < search.low_mv + margin or value > search.high_mv - margin


def run_searches(job):
    """One trip deck with a batch of bisections; a bisection that ends at its edge is run again wide."""
    corner_name, index, seed, references, line, searches, folder = job
    corner = spice.corner(corner_name)
    deck = thresholds.trip_deck(corner, index, seed, references, line, searches=searches)
    found = trip_values(spice.run(deck, folder, "trip"), [search.label for search in searches])

    # rerun a search whose window missed its trip point
    missed = [dataclasses.replace(search, low_mv=-thresholds.SEARCH_MV, high_mv=thresholds.SEARCH_MV, steps=WIDE_STEPS)
              for search in searches if at_edge(found[search.label], search)]
    if missed:
        deck = thresholds.trip_deck(corner, index, seed, references, line, searches=missed)
        again = trip_values(spice.run(deck, folder, "trip_wide"), [search.label for search in missed])
        for search in missed:
            if at_edge(again[search.label], search):
                raise BlockError(f"slice {index} on REF{line}, search {search.label}: no trip point within "
                                 f"+/-{thresholds.SEARCH_MV:g} mV")
            found[search.label] = again[search.label]
    return found


def nominal_job(corner, line, folder):
    search = thresholds.Search("nominal", steps=NOMINAL_STEPS)
    return (corner.name, PLACE, None, sensitivity_references(corner), line, [search], str(Path(folder) / f"nominal_{line}"))


def sensitivity_jobs(corner, line, devices, nominal_mv, folder, expected_mv=None, window_mv=CENTRE_WINDOW_MV,
                     search_steps=CENTRE_STEPS, measured=None):
    """Trip decks for one line: the delvto and factuo of each measured device stepped by one sigma, one at a time.

    The window sits about the nominal trip point, or about the shift that the centre line gave where
    expected_mv holds it, which lets the shifted lines use a narrower window.
    """
    steps = perturbations(devices)
    measured = range(len(devices)) if measured is None else measured
    searches = []
    for number in measured:
        entry = devices[number]
        for column, parameter in enumerate(PARAMETERS):
            label = f"{number}_{column}"
            if expected_mv is None:
                centre, half, count = nominal_mv, window_mv, search_steps
            else:
                centre = nominal_mv + expected_mv[number, column]
                half = SHIFTED_WINDOW_MV + SHIFTED_SPREAD * abs(expected_mv[number, column])
                count = SHIFTED_STEPS
            searches.append(thresholds.Search(label, alter_text(entry, parameter, steps[number, column]),
                                              alter_text(entry, parameter, 0.0), centre - half, centre + half, count))
    jobs = []
    for first in range(0, len(searches), SEARCHES_PER_RUN):
        batch = searches[first:first + SEARCHES_PER_RUN]
        jobs.append((corner.name, PLACE, None, sensitivity_references(corner), line, batch,
                     str(Path(folder) / f"sensitivity_{line}_{first // SEARCHES_PER_RUN:02d}")))
    return jobs


def sensitivity_matrix(results, devices, nominal_mv, measured=None):
    """Trip shift in mV per volt of delvto and per unit of dbeta/beta, from the batches' trip points.

    A device left out of the measured ones gets no sensitivity on this line.
    """
    steps = perturbations(devices)
    measured = range(len(devices)) if measured is None else measured
    found = {}
    for batch in results:
        found |= batch
    matrix = np.zeros((len(devices), len(PARAMETERS)))
    for number in measured:
        for column in range(len(PARAMETERS)):
            label = f"{number}_{column}"
            if label not in found:
                raise BlockError(f"no trip point for device {devices[number].path}, {PARAMETERS[column]}")
            matrix[number, column] = (found[label] - nominal_mv) / steps[number, column]
    return matrix


def check_searches(predicted_mv, vdd):
    """One search a line about the model's threshold there, REFC first, each later one on its own selects.

    The deck starts on REFC (SEL 00), so a search on REFU (SEL 01) or REFD (SEL 10) switches the selects before
    its bisection and restores them after it.
    """
    searches = []
    for line in LINES:
        sel1, sel0 = thresholds.SELECTS[line]
        alters = restore = ""
        if line != "C":
            alters = f"alter vsel1 dc = {vdd * sel1:g}\nalter vsel0 dc = {vdd * sel0:g}"
            restore = "alter vsel1 dc = 0\nalter vsel0 dc = 0"
        centre = predicted_mv[line]
        searches.append(thresholds.Search(line, alters, restore, centre - CHECK_WINDOW_MV, centre + CHECK_WINDOW_MV,
                                          CHECK_STEPS))
    return searches


def check_job(corner, index, seed, references, predicted_mv, folder):
    """The seed's slice at its own place, on the lines at the given volts, bisected on all three lines in one deck."""
    if missing := [line for line in BUFFER_LINES if line not in references]:
        raise BlockError(f"no level for line {', '.join(missing)}")
    if missing := [line for line in LINES if line not in predicted_mv]:
        raise BlockError(f"no predicted threshold on REF{', REF'.join(missing)}")
    return (corner.name, index, seed, {line: float(references[line]) for line in BUFFER_LINES}, "C",
            check_searches(predicted_mv, corner.vdd), str(Path(folder) / f"check_slice{index}"))


def timed(function, *arguments):
    """A call's result and the CPU seconds of the runs that it started, for a pool's worker."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = function(*arguments)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return result, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


# reference levels

def read_mux(text, vref):
    """Each line's mux output in volts for codes 0 to 31, which must lie on the string below VREF."""
    names = [f"mux_{line.lower()}_{code}" for line in BUFFER_LINES for code in range(trim.CODES)]
    found = figures(text, names)
    levels_found = {line: np.array([found[f"mux_{line.lower()}_{code}"] for code in range(trim.CODES)])
                    for line in BUFFER_LINES}
    for line, values in levels_found.items():
        if not np.all(np.isfinite(values)) or values.min() <= 0 or values.max() >= vref:
            raise BlockError(f"mux {line} gives {values.min():.4f} to {values.max():.4f} V, off the string")
    return levels_found


def sweep_deck(corner, seeds):
    """Six buffers a seed, each in unity gain with its seed's draw, swept together over the ladder's range.

    The buffer inputs draw no DC current, so at DC a source at the tap voltage stands for the ladder and its
    mux, and one sweep gives every code of every seed's buffers.
    """
    lines = ["* reference buffers of seeds " + " ".join(map(str, seeds)), spice.header(corner),
             spice.cells(corner, extra=(), blocks=("bias", "refbuf")),
             f"vdd vdd 0 {corner.vdd:g}", "vpd pd 0 0", "xbias pd vbn vdd 0 bias",
             f"vsweep sweep 0 dc {corner.param('vcm'):g}"]
    prefixes, outputs = {}, []
    for seed in seeds:
        for line in BUFFER_LINES:
            name = f"{line.lower()}_s{seed}"
            lines.append(f"xbuf{name} sweep out{name} out{name} vbn pd vdd 0 refbuf")
            prefixes[f"xbuf{name}"] = f"buffer_{line.lower()}"
            outputs.append(f"out{name}")

    # each seed's own draw, keyed as the macro keys it
    lines += [".control"]
    for seed in seeds:
        keys = {prefix: key for prefix, key in prefixes.items() if prefix.endswith(f"_s{seed}")}
        lines.append(mismatch.alter_lines(seed, keys).rstrip())
    lines += [f"dc vsweep {SWEEP_LOW:g} {SWEEP_HIGH:g} {SWEEP_STEP:g}", "set wr_singlescale",
              "wrdata sweep.txt " + " ".join(f"v({node})" for node in outputs), ".endc", ".end"]
    return "\n".join(lines) + "\n", outputs


def run_mux(job):
    corner_name, folder = job
    corner = spice.corner(corner_name)
    deck = levels.levels_deck(corner, None, buffers=False)
    return read_mux(spice.run(deck, folder, "mux"), corner.param("vref"))


def run_sweep(job):
    corner_name, seeds, folder = job
    deck, outputs = sweep_deck(spice.corner(corner_name), seeds)
    spice.run(deck, folder, "sweep")
    return read_sweep(Path(folder) / "sweep.txt", seeds, outputs)


def read_sweep(path, seeds, outputs):
    """Each seed's buffer output against input, by seed and line, from the sweep's wrdata file."""
    data = measure.read_wrdata(path, outputs)
    inputs = data["time"]
    expected = round((SWEEP_HIGH - SWEEP_LOW) / SWEEP_STEP) + 1
    if inputs.size != expected or np.any(np.diff(inputs) <= 0):
        raise BlockError(f"{path} holds {inputs.size} sweep points, not {expected} rising ones")
    curves = {}
    for seed in seeds:
        for line in BUFFER_LINES:
            output = data[f"out{line.lower()}_s{seed}"]
            gain = np.polyfit(inputs, output, 1)[0]
            if not 0.95 < gain < 1.05:
                raise BlockError(f"buffer {line} of seed {seed} follows its input with a gain of {gain:.3f}")
            curves[(seed, line)] = output
    return inputs, curves


def seed_tables(mux, inputs, curves, seed):
    """The trim's tables of one seed: each line's buffer output at every code."""
    tables = {}
    for line in BUFFER_LINES:
        if line not in mux or (seed, line) not in curves:
            raise BlockError(f"seed {seed} has no mux level or buffer curve on line {line}")
        tap_volts = np.asarray(mux[line], dtype=float)
        if tap_volts.min() < inputs[0] or tap_volts.max() > inputs[-1]:
            raise BlockError(f"line {line} selects taps outside the buffer sweep")
        tables[line] = np.interp(tap_volts, inputs, curves[(seed, line)])
    return tables


def sweep_jobs(corner, seeds, folder):
    groups = [seeds[first:first + SEEDS_PER_SWEEP] for first in range(0, len(seeds), SEEDS_PER_SWEEP)]
    return [(corner.name, tuple(group), str(Path(folder) / f"buffers_{number:02d}")) for number, group in enumerate(groups)]


# comparator noise

def comparator_node(extracted, name):
    """A node of the comparator inside the slice instance, as the simulated netlist names it."""
    return f"xslice.xcmp_{name}" if extracted else f"xslice.xcmp.{name}"


def integration_nodes(extracted):
    return comparator_node(extracted, "xp"), comparator_node(extracted, "xn")


def slice_fixture(corner, clock_lines):
    """The slice on REFC with every line and input at its DC level and the clock as given."""
    vdd, vcm = corner.vdd, corner.param("vcm")
    references = sensitivity_references(corner)
    lines = [spice.header(corner), spice.cells(corner, extra=(), blocks=spice.SLICE), f"vdd vdd 0 {vdd:g}"]
    lines += clock_lines
    lines += [f"vref{line.lower()} ref{line.lower()} 0 dc {references[line]:.6f}" for line in BUFFER_LINES]
    lines += [f"vinp inp 0 dc {vcm:g} ac 1", f"vinn inn 0 dc {vcm:g}", "vsel1 sel1 0 dc 0", "vsel0 sel0 0 dc 0",
              "xslice clock inp inn refcp refcn refup refun refdp refdn sel1 sel0 dout vdd 0 slice", "cdout dout 0 10f"]
    return lines


def integration_deck(corner, extracted):
    """The slice on two clock cycles at zero input: how long its integration nodes take to fall to VDD/2."""
    vdd = corner.vdd
    positive, negative = integration_nodes(extracted)
    clock = [f"vclock clock_source 0 pulse(0 {vdd:g} 5n 60p 60p 9.94n 20n)", "rclock clock_source clock 100",
             "cclock clock 0 5f"]
    lines = ["* comparator integration time", *slice_fixture(corner, clock), ".ic v(dout)=0",
             ".option trtol=1 noopiter", ".control", "tran 0.01n 34n",
             f"let common = (v({positive}) + v({negative})) / 2",
             f"meas tran clock_edge when v(clock)={vdd / 2:g} rise=2",
             f"meas tran integration_end when common={vdd / 2:g} fall=2",
             "let integration_ns = (integration_end - clock_edge) * 1e9",
             "echo integration_ns = $&integration_ns", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(corner, extracted, pair_instances):
    """The comparator at its integration operating point: clock high, integration nodes held at 3/4 VDD.

    The held nodes take the pairs' currents, and a pair of current-controlled sources turns their difference
    into the output voltage, so the input-referred density is that of the integrating current. KLU is left
    out because it breaks .noise.
    """
    vdd = corner.vdd
    positive, negative = integration_nodes(extracted)
    hold = 0.75 * vdd
    lines = ["* comparator noise at the integration operating point", *slice_fixture(corner, [f"vclock clock 0 dc {vdd:g}"]),
             f"vhold hold 0 dc {hold:g}", f"vsensep hold {positive} dc 0", f"vsensen hold {negative} dc 0",
             "hsensep difference_half 0 vsensep 1", "hsensen difference difference_half vsensen -1",
             ".control", "op",
             "let current_p = i(vsensep)", "let current_n = i(vsensen)",
             "echo pair_current_p = $&current_p", "echo pair_current_n = $&current_n",
             f"let tail = v({comparator_node(extracted, 'tail')})", "echo tail_v = $&tail",
             f"noise v(difference) vinp dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g} 1"]
    for number, instance in enumerate(pair_instances):
        lines += [f"let channel_{number} = inoise_total_n.xslice.{instance}.n{mismatch.NMOS}_idid",
                  f"echo channel_noise_{number} = $&channel_{number}"]
    lines += ["setplot noise1", "set wr_singlescale", "wrdata noise.txt inoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def integrated_noise(frequency, density, integration_s, lowest_hz):
    """rms input noise in volts: density^2 weighted by the integrator's sinc^2 response, from lowest_hz up.

    The spectrum is taken log-linearly between its points on a fine grid, so that the sinc's lobes are
    followed.
    """
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(density < 0) or integration_s <= 0:
        raise BlockError("the noise spectrum or the integration time is not usable")
    if not frequency[0] <= lowest_hz < frequency[-1]:
        raise BlockError(f"the noise spectrum from {frequency[0]:g} Hz does not reach down to {lowest_hz:g} Hz")
    grid = np.logspace(np.log10(lowest_hz), np.log10(frequency[-1]), 20000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-30) ** 2)))
    weight = np.sinc(grid * integration_s) ** 2
    return float(math.sqrt(np.trapezoid(power * weight, grid)))


def run_noise(job):
    """Integration time, the density at the integration point, and their rms input noise in mV."""
    corner_name, extracted, pair_instances, pair_device, lowest_hz, folder = job
    corner = spice.corner(corner_name)
    text = spice.run(integration_deck(corner, extracted), Path(folder), "integration")
    integration_ns = figures(text, ["integration_ns"])["integration_ns"]
    if not 0.01 < integration_ns < 10:
        raise BlockError(f"integration time of {integration_ns:g} ns is not believable")

    # noise at the integration operating point
    text = spice.run(noise_deck(corner, extracted, pair_instances), Path(folder), "noise")
    currents, channel = noise_checks(text, len(pair_instances))
    data = measure.read_wrdata(Path(folder) / "noise.txt", ["inoise_spectrum"])
    noise_v = integrated_noise(data["time"], data["inoise_spectrum"], integration_ns * 1e-9, lowest_hz)

    # the pair device's current against its gate, with its source at the tail of the operating point
    tail_v = figures(text, ["tail_v"])["tail_v"]
    spice.run(pair_iv_deck(corner, pair_device, tail_v), Path(folder), "pair_iv")
    gate_mv, current = read_pair_iv(Path(folder) / "pair_iv.txt", corner.param("vcm"))
    return {"integration_ns": integration_ns, "noise_mv": noise_v * 1000, "pair_current_ua": [value * 1e6 for value in currents],
            "channel_noise_v": channel, "tail_v": tail_v, "gate_mv": gate_mv, "current": current}


def pair_iv_deck(corner, device, source_v):
    """One pair device at its integration bias, drain at 3/4 VDD, gate swept about VCM."""
    vcm = corner.param("vcm")
    lines = ["* pair device current against gate voltage", spice.header(corner),
             f"vdrain drain 0 dc {0.75 * corner.vdd:g}", f"vsource source 0 dc {source_v:.6g}", f"vgate gate 0 dc {vcm:g}",
             f"xdevice drain gate source 0 {device.model} w={device.w:g} l={device.l:g}",
             ".control", f"dc vgate {vcm - IV_SPAN_V:g} {vcm + IV_SPAN_V:g} {IV_STEP_V:g}", "set wr_singlescale",
             "wrdata pair_iv.txt -i(vdrain)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_pair_iv(path, vcm):
    """Gate voltage in mV from VCM and drain current normalised to 1 at VCM; the current must rise throughout."""
    data = measure.read_wrdata(path, ["current"])
    gate_mv, current = (data["time"] - vcm) * 1000, data["current"]
    if gate_mv.size < 3 or gate_mv[0] > -IV_SPAN_V * 900 or gate_mv[-1] < IV_SPAN_V * 900:
        raise BlockError(f"{path} does not cover VCM +/- {IV_SPAN_V * 1000:g} mV")
    if np.any(current <= 0) or np.any(np.diff(current) <= 0):
        raise BlockError(f"{path}: the pair device's current does not rise with its gate")
    return gate_mv, current / np.interp(0.0, gate_mv, current)


def noise_checks(text, devices):
    """The held nodes' currents and each pair device's channel noise from a noise run's log.

    A held node that is not an integration node carries no pair current, and a device model without noise
    gives no channel noise, so either fails the run.
    """
    names = ["pair_current_p", "pair_current_n", *[f"channel_noise_{number}" for number in range(devices)]]
    found = figures(text, names)
    currents = [abs(found["pair_current_p"]), abs(found["pair_current_n"])]
    if min(currents) < MIN_PAIR_CURRENT_A:
        raise BlockError(f"the held nodes carry {min(currents) * 1e6:.3f} uA, so they are not the integration nodes")
    channel = [found[f"channel_noise_{number}"] for number in range(devices)]
    if min(channel) <= 0:
        raise BlockError("an input or reference device makes no channel noise in .noise")
    return currents, channel


# development checks

def levels_check(corner, seed, folder, workers):
    """The mux run and buffer sweep of one seed against its 32 operating points of the whole chain, in mV."""
    from concurrent.futures import ProcessPoolExecutor
    with ProcessPoolExecutor(max_workers=spice.workers(min(workers, 3))) as pool:
        mux = pool.submit(timed, run_mux, (corner.name, str(Path(folder) / "mux")))
        sweep = pool.submit(timed, run_sweep, (corner.name, (seed,), str(Path(folder) / "buffers")))
        reference = pool.submit(timed, levels.operating_points, corner, seed, Path(folder) / "levels")
        (inputs, curves), sweep_cpu = sweep.result()
        found, mux_cpu = mux.result()
        fast = seed_tables(found, inputs, curves, seed)
        slow, slow_cpu = reference.result()
    worst = 0.0
    for line in BUFFER_LINES:
        difference = 1000 * (fast[line] - slow[line])
        worst = max(worst, float(np.abs(difference).max()))
        print(f"levels_check: line {line}: fast less levels run from {difference.min():+.4f} to {difference.max():+.4f} mV")
    print(f"levels_check_max_mv = {worst:.4f}")
    print(f"levels_check_mux_cpu_s = {mux_cpu:.1f}")
    print(f"levels_check_sweep_cpu_s = {sweep_cpu:.1f}")
    print(f"levels_check_operating_points_cpu_s = {slow_cpu:.1f}")
    return worst


def device_check(corner, folder, workers):
    """Sensitivities of the selector's and SR latch's devices on REFC and REFU, as the shift of a 1 sigma draw."""
    from concurrent.futures import ProcessPoolExecutor
    devices, extracted = slice_devices(OTHERS)
    print(f"device_check: {len(devices)} devices of the {'extracted' if extracted else 'schematic'} slice at {corner.name}",
          flush=True)
    sigmas = perturbations(devices)
    with ProcessPoolExecutor(max_workers=spice.workers(workers)) as pool:
        nominal = dict(zip(("C", "U"), pool.map(run_searches, [nominal_job(corner, line, folder) for line in ("C", "U")])))
        shifts = {}
        for line in ("C", "U"):
            jobs = sensitivity_jobs(corner, line, devices, nominal[line]["nominal"], folder, window_mv=DEVICE_WINDOW_MV,
                                    search_steps=DEVICE_STEPS)
            matrix = sensitivity_matrix(list(pool.map(run_searches, jobs)), devices, nominal[line]["nominal"])
            shifts[line] = matrix * sigmas
    resolution = 2 * DEVICE_WINDOW_MV / 2 ** DEVICE_STEPS
    print(f"device_check: nominal trip C {nominal['C']['nominal']:+.4f} mV, U {nominal['U']['nominal']:+.4f} mV, "
          f"resolution {resolution:.4f} mV")
    for number, entry in enumerate(devices):
        print(f"device_check: {entry.path:10s} 1 sigma shift, delvto C {shifts['C'][number, 0]:+8.4f} "
              f"U {shifts['U'][number, 0]:+8.4f} mV, factuo C {shifts['C'][number, 1]:+8.4f} U {shifts['U'][number, 1]:+8.4f} mV")
    for group in OTHERS:
        rows = [number for number, entry in enumerate(devices) if entry.path.startswith(group)]
        worst = max(float(np.abs(shifts[line][rows]).max()) for line in ("C", "U"))
        total = max(float(np.sqrt((shifts[line][rows] ** 2).sum())) for line in ("C", "U"))
        print(f"device_check_{group[:-1]}_max_mv = {worst:.4f}")
        print(f"device_check_{group[:-1]}_rss_mv = {total:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Development checks of the model's block runs")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("WORKERS", 4)))
    parser.add_argument("--out")
    parser.add_argument("--levels-check", type=int, metavar="SEED", help="compare the fast tables with the levels run")
    parser.add_argument("--device-check", action="store_true", help="sensitivities of every slice device")
    args = parser.parse_args(argv)
    corner = spice.corner(args.corner)
    folder = Path(args.out or spice.ROOT / "build" / "model_work" / f"{corner.process}_checks")
    if args.levels_check is None and not args.device_check:
        parser.error("choose --levels-check or --device-check")
    if args.levels_check is not None:
        levels_check(corner, args.levels_check, folder / "levels_check", args.workers)
    if args.device_check:
        device_check(corner, folder / "device_check", args.workers)


if __name__ == "__main__":
    sys.exit(main())
