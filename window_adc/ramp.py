"""Trimmed ramp of the whole macro."""

import argparse
import json
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import measure, mismatch, model, spice, thresholds, trim
from .trim_flow import trim_flow

SLICES = 31
CYCLES = 40
# VALID comes up in the fifth lead cycle and RQ_VALID one cycle later, before the ramp starts
LEAD_CYCLES = 5
LATENCY_CYCLES = 2
SEGMENTS = 1
VALID_DUE = 5
PERIOD = 20e-9
FIRST_EDGE = 10e-9
LINES = ("CP", "CN", "UP", "UN", "DP", "DN")
RQ_BITS = range(8, -1, -1)


def ramp_inputs(low_mv, high_mv):
    """The 40 input steps, low to high inclusive, in mV."""
    return np.linspace(low_mv, high_mv, CYCLES)


def segments(count):
    """The ramp's cycles split into count runs of nearly equal length, as (first, stop) pairs."""
    if not 1 <= count <= CYCLES:
        raise measure.MeasureError(f"{count} segments for a ramp of {CYCLES} cycles")
    bounds = np.linspace(0, CYCLES, count + 1).round().astype(int)
    return [(int(first), int(stop)) for first, stop in zip(bounds[:-1], bounds[1:])]


def segment_inputs(steps, first, stop, lead=LEAD_CYCLES):
    """A segment's inputs: the ramp steps before it as lead, its own steps, then the steps after it.

    The lead cycles repeat the ramp's own history, so the lines and latches enter the segment as they
    would on the whole ramp. Where the ramp has no such steps its first or last step is held.
    """
    indices = np.arange(first - lead, stop + LATENCY_CYCLES + 1)
    return np.asarray(steps)[np.clip(indices, 0, len(steps) - 1)]


def ramp_deck(corner, seed, result, folder, reltol=1e-3, first=0, stop=CYCLES, lead=LEAD_CYCLES, source_ohms=None):
    """The trimmed macro with the logic co-simulated, on cycles first..stop-1 of the staircase."""
    vdd, vcm = corner.vdd, corner.param("vcm")
    final = result["final"]
    steps = ramp_inputs(final["median_mv"] - final["sigma_os_mv"], final["median_mv"] + final["sigma_os_mv"])
    inputs = segment_inputs(steps, first, stop, lead)
    stop_time = FIRST_EDGE + len(inputs) * PERIOD

    def code_bits(code):
        return ["vdd" if (code >> bit) & 1 else "0" for bit in range(4, -1, -1)]

    sel = ["vdd" if (final["sel_word"] >> bit) & 1 else "0" for bit in range(2 * SLICES - 1, -1, -1)]
    codes = [node for line in LINES for node in code_bits(final["codes"][line])]
    dout = [f"dout{index}" for index in range(SLICES - 1, -1, -1)]
    lines = [f"* trimmed ramp at {corner.name}, seed {seed}, cycles {first} to {stop - 1}",
             spice.header(corner), spice.cells(corner)]

    # logic co-simulation
    lines.append(spice.logic_cosim(folder, rq_table(result)))

    # supplies, reference and clock through their sources' impedance
    lines += [f"vdda vdda 0 {vdd:g}", f"vdd vdd 0 {vdd:g}", f"vref vref_source 0 {corner.param('vref'):g}",
              "rref vref_source vref 10", "vpd pd 0 0",
              f"vreset reset 0 pwl(0 {vdd:g} 15n {vdd:g} 15.1n 0)",
              f"vclock clock_source 0 pulse(0 {vdd:g} {FIRST_EDGE * 1e9:g}n 60p 60p 9.94n 20n)",
              "rclock clock_source clock 50"]

    # input staircase through the source impedance, each step made in the middle of the low phase
    ohms_p, ohms_n = source_ohms or (thresholds.DRIVER_OHMS, thresholds.DRIVER_OHMS)
    points_p, points_n = [f"0 {vcm + inputs[0] / 2000:.6f}"], [f"0 {vcm - inputs[0] / 2000:.6f}"]
    for cycle in range(1, len(inputs)):
        edge = FIRST_EDGE + cycle * PERIOD - PERIOD / 4
        for points, sign in ((points_p, 1), (points_n, -1)):
            points.append(f"{(edge - 0.5e-9) * 1e9:.3f}n {vcm + sign * inputs[cycle - 1] / 2000:.6f}")
            points.append(f"{(edge + 0.5e-9) * 1e9:.3f}n {vcm + sign * inputs[cycle] / 2000:.6f}")
    lines += [f"vinp inp_source 0 pwl({' '.join(points_p)})", f"vinn inn_source 0 pwl({' '.join(points_n)})",
              f"rinp inp_source inp {ohms_p:g}", f"rinn inn_source inn {ohms_n:g}"]

    # macro and logic
    # The analog part starts from its settled operating point, as if woken long before, so only the logic
    # sees a power-down pulse. It spans the first clock edge, which clears the registers even where the
    # simulator gives PD no rising edge at time zero.
    lines += ["xadc vdda 0 vref inp inn clock pd", "+ " + " ".join(sel), "+ " + " ".join(codes),
              "+ " + " ".join(dout), "+ adc_core",
              "xlogic clock reset 0 0 0 " + " ".join(dout)
              + " nh4 nh3 nh2 nh1 nh0 valid rq8 rq7 rq6 rq5 rq4 rq3 rq2 rq1 rq0 rq_valid vdd 0 adc_logic_cosim"]

    # start the latches decided, not at their metastable point
    lines.append(".ic " + " ".join(f"v({node})=0" for node in dout))

    # mismatch of every slice and buffer
    prefixes = mismatch.macro_prefixes()
    saved = ["v(inp)", "v(inn)", "v(clock)", *[f"v({node})" for node in dout],
             *[f"v(nh{bit})" for bit in range(4, -1, -1)], "v(valid)", *[f"v(rq{bit})" for bit in RQ_BITS], "v(rq_valid)"]
    window = (FIRST_EDGE + lead * PERIOD, FIRST_EDGE + (lead + stop - first) * PERIOD)
    # The default reltol and KLU keep the 2,700-device macro to about 1.2 CPU s a simulated ns at ss, where
    # the sparse solver took more than five times as long.
    lines += [f".option reltol={reltol:g} klu"]
    lines += [".save " + " ".join(saved) + " i(vdda)", ".control", mismatch.alter_lines(seed, prefixes).rstrip(),
              f"tran {spice.MACRO_STEP_NS:g}n {stop_time * 1e9:.1f}n",
              f"meas tran iavdd avg i(vdda) from={window[0] * 1e9:.1f}n to={window[1] * 1e9:.1f}n",
              "set wr_singlescale", "set wr_vecnames",
              "wrdata ramp.txt " + " ".join(saved),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", inputs


def run_segment(job):
    """One segment of the ramp in its own folder and ngspice run."""
    corner_name, seed, result, folder, reltol, first, stop, lead, source_ohms = job
    corner = spice.corner(corner_name)
    folder = Path(folder)
    deck, inputs = ramp_deck(corner, seed, result, folder, reltol, first, stop, lead, source_ohms)
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    text = spice.run(deck, folder, "ramp")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    return ramp_samples(corner, folder, inputs, text, cpu, lead, stop - first)


def run_ramp(corner, seed, result, folder, reltol=1e-3, count=SEGMENTS, lead=LEAD_CYCLES, source_ohms=None):
    """The whole ramp, run in segments side by side and joined."""
    folder = Path(folder)
    jobs = [(corner.name, seed, result, str(folder / f"segment{first:02d}"), reltol, first, stop, lead, source_ohms)
            for first, stop in segments(count)]
    with ProcessPoolExecutor(max_workers=spice.workers(len(jobs))) as pool:
        parts = list(pool.map(run_segment, jobs))
    cycles = np.array([stop - first for first, stop in segments(count)], dtype=float)
    return {"inputs_mv": np.concatenate([part["inputs_mv"] for part in parts]),
            "bits": np.concatenate([part["bits"] for part in parts], axis=1),
            "n_h": np.concatenate([part["n_h"] for part in parts]),
            "valid": np.concatenate([part["valid"] for part in parts]),
            "rq": np.concatenate([part["rq"] for part in parts]),
            "rq_valid": np.concatenate([part["rq_valid"] for part in parts]),
            "iavdd_a": float(np.dot(cycles, [part["iavdd_a"] for part in parts]) / cycles.sum()),
            "cpu_s": float(sum(part["cpu_s"] for part in parts)),
            "segment_cpu_s": [part["cpu_s"] for part in parts]}


def ramp_samples(corner, folder, inputs, text, cpu, lead=LEAD_CYCLES, count=CYCLES):
    """Decisions, codes and current of one macro run, sampled cycle by cycle."""
    names = ["inp", "inn", "clock", *[f"dout{index}" for index in range(SLICES - 1, -1, -1)],
             *[f"nh{bit}" for bit in range(4, -1, -1)], "valid", *[f"rq{bit}" for bit in RQ_BITS], "rq_valid"]
    data = measure.read_wrdata(folder / "ramp.txt", names)
    current = -spice.values(text, "iavdd")["iavdd"]
    half = corner.vdd / 2

    # sample each decision at its capture edge, and n_H two rising edges after it
    cycles = np.arange(len(inputs))
    decided = FIRST_EDGE + cycles * PERIOD
    captured = decided + PERIOD / 2 - 0.2e-9
    registered = decided + LATENCY_CYCLES * PERIOD + PERIOD / 4
    ramp = slice(lead, lead + count)
    bits = np.array([np.interp(captured, data["time"], data[f"dout{index}"]) > half for index in range(SLICES)])
    n_h = measure.sample_codes(data, [f"nh{bit}" for bit in range(4, -1, -1)], registered[ramp], half)
    valid = np.interp(registered, data["time"], data["valid"]) > half
    valid_from(valid)
    applied = np.interp(decided, data["time"], data["inp"] - data["inn"]) * 1000

    # sample RQ one rising edge after n_H, as 9-bit two's complement
    requantized = registered[ramp] + PERIOD
    rq = signed_codes(measure.sample_codes(data, [f"rq{bit}" for bit in RQ_BITS], requantized, half, len(RQ_BITS)))
    rq_valid = np.interp(requantized, data["time"], data["rq_valid"]) > half
    return {"inputs_mv": applied[ramp], "bits": bits[:, ramp], "n_h": n_h, "valid": valid[ramp],
            "rq": rq, "rq_valid": rq_valid, "iavdd_a": current, "cpu_s": cpu}


def signed_codes(codes, bits=len(RQ_BITS)):
    """Unsigned codes of a two's-complement word as signed integers."""
    codes = np.asarray(codes, dtype=int)
    if codes.size and (codes.min() < 0 or codes.max() >= 1 << bits):
        raise measure.MeasureError(f"a code beyond {bits} bits")
    return np.where(codes >= 1 << (bits - 1), codes - (1 << bits), codes)


def rq_table(result):
    """The trim's re-quantization table, or one made from its trimmed thresholds if it has none."""
    final = result["final"]
    if "rq_table" in final:
        return [int(entry) for entry in final["rq_table"]]
    return list(trim.requantization(result["trimmed_mv"], final["sigma_os_mv"]).entries)


def rq_figures(n_h, rq, rq_valid, inputs_mv, table, lsb_mv):
    """rms INL in LSB of n_H and of RQ / 8 on the ramp, and the cycles whose RQ is not table[n_H].

    RQ must be valid on every cycle of the ramp, because the table is preset before the run.
    """
    n_h, rq, flags = np.asarray(n_h, dtype=int), np.asarray(rq, dtype=int), np.asarray(rq_valid, dtype=bool)
    if not n_h.size == rq.size == flags.size == len(inputs_mv):
        raise measure.MeasureError(f"{n_h.size} codes, {rq.size} RQ samples and {len(inputs_mv)} inputs")
    if not flags.all():
        raise measure.MeasureError(f"RQ_VALID low on {int((~flags).sum())} cycles of the ramp")
    expected = np.asarray(table, dtype=int)[n_h]
    mismatches = int(np.sum(rq != expected))
    inl = model.ramp_inl(n_h, inputs_mv, lsb_mv)
    inl_rq = model.ramp_inl(rq / trim.RQ_FRACTION, inputs_mv, lsb_mv)
    return inl, inl_rq, mismatches


def valid_from(valid):
    """Check that VALID rises once within a run and stays high; returns the first valid cycle.

    Each segment releases the logic from power-down at its start, and VALID comes five cycles after the
    synchronised release, at the registered sample of cycle VALID_DUE. With a short lead that falls in the
    first cycles of the segment, whose n_H is already a conversion because the registers run from the
    synchronised release on.
    """
    flags = np.asarray(valid, dtype=bool)
    if flags.size == 0 or not flags[-1]:
        raise measure.MeasureError("VALID is low at the end of the run")
    first = int(np.argmax(flags))
    if not flags[first:].all():
        raise measure.MeasureError("VALID falls during the ramp")
    if first > VALID_DUE:
        raise measure.MeasureError(f"VALID first high at cycle {first}, later than cycle {VALID_DUE}")
    return first


def line_references(result):
    """Each slice's line differential at the trimmed codes less the centre reference of its trip point, in mV."""
    tables = result["tables_v"]
    centre = 1000 * (tables["CP"][16] - tables["CN"][16])
    line = model.line_references(tables, result["final"]["codes"])
    return np.array([line[select] - centre for select in result["final"]["selects"]])


def model_codes(result, inputs_mv):
    """The noiseless model's n_H on the ramp, from the centre trip points, the levels and the measured gains.

    A slice left on REFC takes a gain ratio of 1, as the trim does, because the centring moves REFC by a few
    millivolts only. The gains come by line ("U" and "D", each by slice), or by slice alone from an older
    trim.
    """
    gains = np.ones(SLICES)
    recorded = result["gains"]
    selects = result["final"]["selects"]
    for index, select in enumerate(selects):
        if select == "C":
            continue
        by_line = recorded.get(select) if isinstance(recorded.get(select), dict) else recorded
        if str(index) not in by_line:
            raise measure.MeasureError(f"slice {index} on REF{select} has no measured gain ratio")
        gains[index] = float(by_line[str(index)])
    return model.n_h(np.asarray(inputs_mv, dtype=float), np.asarray(result["centre_mv"], dtype=float), gains,
                     line_references(result), noise_mv=0.0)


def rms_codes(first, second):
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.shape != second.shape or first.size == 0:
        raise measure.MeasureError(f"can't compare {first.size} codes with {second.size}")
    return float(np.sqrt(np.mean((first - second) ** 2)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim the macro and run it on a 40-cycle ramp")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--workers", type=int)
    parser.add_argument("--method", default=trim.DEFAULT_METHOD, choices=trim.METHODS)
    parser.add_argument("--out")
    parser.add_argument("--trim", help="a trim.json to reuse, in place of a fresh trim")
    parser.add_argument("--reltol", type=float, default=1e-3, help="relative tolerance of the macro run")
    parser.add_argument("--segments", type=int, default=SEGMENTS, help="macro runs side by side")
    parser.add_argument("--source-ohms", type=float, nargs=2, metavar=("P", "N"),
                        help="source impedances of VINP and VINN, if not the threshold bench's")
    args = parser.parse_args(argv)
    corner = spice.corner(args.corner)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "ramp" / f"{corner.process}_seed{args.seed}")
    started = time.time()
    print(f"ramp: {corner.name}, seed {args.seed}, {args.method} trim, runs in {folder}", flush=True)
    if args.trim:
        print(f"ramp: trim taken from {args.trim}", flush=True)
        result = json.loads(Path(args.trim).read_text())
        if result["corner"] != corner.name or result["seed"] != args.seed:
            raise SystemExit(f"ramp: {args.trim} is for {result['corner']}, seed {result['seed']}")
        for entry in result.get("rounds", []):
            print(f"ramp: trim round {entry['round']}: selects {entry['selects']}, measured SNDR {entry['sndr_db']:.2f} dB, "
                  f"span {entry['span_codes']}", flush=True)
        for line, gains in result["gains"].items():
            for index, gain in gains.items() if isinstance(gains, dict) else []:
                print(f"gain_ratio_slice{index} = {gain:.4f}  (REF{line})", flush=True)
    else:
        result = trim_flow(corner, args.seed, folder / "trim", args.workers, args.method)

    print("ramp: whole macro on the trimmed ramp", flush=True)
    ohms_p, ohms_n = args.source_ohms or (thresholds.DRIVER_OHMS, thresholds.DRIVER_OHMS)
    print(f"ramp: inputs driven through {ohms_p:g} Ohm (VINP) and {ohms_n:g} Ohm (VINN)", flush=True)
    ramp = run_ramp(corner, args.seed, result, folder / "macro", args.reltol, args.segments, source_ohms=(ohms_p, ohms_n))

    # compare each slice's flip on the ramp with its own trip point
    # Slices whose trip point lies within a step of the ramp's ends need not flip on it and are left out.
    flips, worst, worst_index, skipped = measure.ramp_flips(ramp["inputs_mv"], ramp["bits"].astype(int),
                                                            result["trimmed_mv"])
    for index, distance, flipped in flips:
        print(f"flip_distance_slice{index}_mv = {distance:.3f}"
              + ("" if flipped else "  (never flipped on the ramp, counted as the ramp's whole span)"))
    print(f"ramp: slices left out at the ends of the ramp: {' '.join(map(str, skipped)) or 'none'}")
    print(f"n_h: {' '.join(str(code) for code in ramp['n_h'])}")
    print(f"sigma_os_mv = {result['final']['sigma_os_mv']:.3f}")
    print(f"trim_inl_lsb = {result['final']['inl_lsb']:.4f}")
    print(f"flip_distance_max_mv = {worst:.3f}")
    print(f"flip_distance_worst_slice = {worst_index}")
    print(f"macro_cpu_s = {ramp['cpu_s']:.1f}")
    print(f"ramp: segment CPU seconds {' '.join(f'{value:.0f}' for value in ramp['segment_cpu_s'])}")
    print(f"bench_wall_s = {time.time() - started:.1f}")
    print(f"span_codes = {measure.span_codes(ramp['n_h'])}")
    print(f"code_drops = {measure.code_drops(ramp['n_h'])}")
    print(f"iavdd_ma = {ramp['iavdd_a'] * 1000:.4f}")

    # compare RQ with n_H on the same ramp
    table = rq_table(result)
    lsb = 2 * result["final"]["sigma_os_mv"] / SLICES
    inl, inl_rq, mismatches = rq_figures(ramp["n_h"], ramp["rq"], ramp["rq_valid"], ramp["inputs_mv"], table, lsb)
    print(f"rq: {' '.join(str(code) for code in ramp['rq'])}")
    print(f"nh_inl_lsb = {inl:.4f}")
    print(f"rq_inl_lsb = {inl_rq:.4f}")
    print(f"rq_table_mismatches = {mismatches}")

    # compare the noiseless model with the transistors
    predicted = model_codes(result, ramp["inputs_mv"])
    agreement = rms_codes(predicted, ramp["n_h"])
    print(f"model n_h: {' '.join(str(code) for code in predicted)}")
    print(f"model_rms_codes = {agreement:.4f}")
    (folder / "ramp.json").write_text(json.dumps({"trim": result, "n_h": ramp["n_h"].tolist(),
                                                  "flip_distance_max_mv": worst, "flip_distance_worst_slice": worst_index,
                                                  "span_codes": measure.span_codes(ramp["n_h"]),
                                                  "code_drops": measure.code_drops(ramp["n_h"]),
                                                  "inputs_mv": ramp["inputs_mv"].tolist(),
                                                  "model_n_h": predicted.tolist(), "model_rms_codes": agreement,
                                                  "iavdd_ma": ramp["iavdd_a"] * 1000, "cpu_s": ramp["cpu_s"],
                                                  "rq": ramp["rq"].tolist(), "rq_table": table, "nh_inl_lsb": inl,
                                                  "rq_inl_lsb": inl_rq, "rq_table_mismatches": mismatches}, indent=1) + "\n")


if __name__ == "__main__":
    sys.exit(main())
