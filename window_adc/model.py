"""Behavioural model of n_H.

Comparator k decides high when its input, less its line's reference differential times its own gain ratio,
exceeds its threshold plus noise, and n_H counts the comparators that do:

    d_k = [ v_in - g_k (R_line(k) - R_0) > t_k + n_k ],        n_H = sum_k d_k

t_k is the slice's trip point on REFC at the reference R_0 where it was bisected, R_line(k) the differential
of the line that the slice selects, g_k = g_ref / g_in its gain ratio on that line, and n_k ~ N(0, sigma_n),
drawn afresh for every comparator and sample.

A seed's trip point on each line follows from its own draw (dVT_jk, dbeta/beta_jk) of every device j of slice
k. To first order it is the sum of the single-device shifts that the sensitivity bench bisects,

    t_k,line = t_0,line + sum_j ( S^VT_j,line dVT_jk + S^beta_j,line (dbeta/beta)_jk ),

but the input and reference pairs, in moderate inversion at the slow corner, interact too strongly for that.
The model therefore balances the currents that integrate on the two nodes, with the pair device's own
current I(V_GS) normalised to f(u) = I(VCM + u) / I(VCM), and solves for the input v = t_k,line at which

    s_1 (1 + a_1 b_1) f(s_1 v/2 - c_1 dVT_1) + s_2 (1 + a_2 b_2) f(s_2 v/2 - c_2 dVT_2)
        + sum_ref s_i K_i [ (1 + b_i) f(r_i - c_i dVT_i) - f(r_i) ] + sum_other G(S_j . p_jk) = D(t_0,line)

where s = +1 for a device on the node xp and -1 on xn, D(v) = f(v/2) - f(-v/2) is the input pair's own
difference, r_i is a reference gate's offset from VCM (-R/2 for REFN, +R/2 for REFP), and every other device
enters as the current G(d) = D(t_0) - D(t_0 + d) of its own single-device shift d. The factors a, c and K of
each line are fitted so that the balance returns every bisected single-device shift exactly.

The gain ratios follow from the thresholds on the three lines (R_0 = 0 on REFC, R_U = +SHIFT on REFU and
R_D = -SHIFT on REFD):

    g_k,U = (t_k,U - t_k,C) / (R_U - R_0),    g_k,D = (t_k,D - t_k,C) / (R_D - R_0),
    g_k,C = (t_k,U - t_k,D) / (R_U - R_D)
"""

import argparse
import dataclasses
import json
import math
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import blocks, mismatch, sine, spice, trim

SLICES = 31
SEEDS = tuple(range(1, 51))
CHECK_SEED = 7
METHODS = trim.METHODS
DEFAULT_METHOD = trim.DEFAULT_METHOD
ONE_REFERENCE = "one_reference"
PASS_DB = 19.0
LINES = ("C", "U", "D")
LINE_PAIRS = {"C": ("CP", "CN"), "U": ("UP", "UN"), "D": ("DP", "DN")}
RESULT_KEYS = ("corner", "seeds", "noise_mv", "sigma_os_mv", "sndr_db")
AMPLITUDES = tuple(round(0.1 * step, 1) for step in range(1, 11))
QUOTED_AMPLITUDES = (0.1, 0.3, 0.5)
RAMP_POINTS = trim.RAMP_POINTS


class ModelError(ValueError):
    pass


def per_slice(values, name):
    """A finite array of one value a slice."""
    array = np.asarray(values, dtype=float)
    if array.shape != (SLICES,) or not np.all(np.isfinite(array)):
        raise ModelError(f"{name} needs {SLICES} finite values, got shape {array.shape}")
    return array


def n_h(inputs_mv, thresholds_mv, gains, references_mv, noise_mv=0.0, rng=None):
    """n_H for each input in mV; references_mv is R_line(k) - R_0 of each slice."""
    inputs = np.atleast_1d(np.asarray(inputs_mv, dtype=float))
    if inputs.ndim != 1 or not np.all(np.isfinite(inputs)):
        raise ModelError("the inputs must be a flat sequence of finite values")
    t = per_slice(thresholds_mv, "thresholds_mv")
    g = per_slice(gains, "gains")
    references = per_slice(references_mv, "references_mv")
    if not math.isfinite(noise_mv) or noise_mv < 0:
        raise ModelError(f"noise of {noise_mv!r} mV")

    # noise, fresh for every comparator and sample
    noise = np.zeros((inputs.size, SLICES))
    if noise_mv > 0:
        if not isinstance(rng, np.random.Generator):
            raise ModelError("noise needs a seeded numpy Generator")
        noise = rng.normal(0.0, noise_mv, size=noise.shape)

    decided = inputs[:, None] - g * references > t + noise
    return decided.sum(axis=1).astype(int)


def seed_draws(seed, devices):
    """dVT in volts and dbeta/beta of every device of every slice, as the transistor benches apply them."""
    return np.array([[mismatch.draw(seed, f"slice{index}/{entry.path}", entry.device) for entry in devices]
                     for index in range(SLICES)])


def line_thresholds(nominal_mv, sensitivity, draws):
    """t_k = t_0 + sum_j of each sensitivity times its draw, for every slice on one line."""
    sensitivity = np.asarray(sensitivity, dtype=float)
    draws = np.asarray(draws, dtype=float)
    if draws.ndim != 3 or draws.shape[1:] != sensitivity.shape:
        raise ModelError(f"draws of shape {draws.shape} against sensitivities of shape {sensitivity.shape}")
    return nominal_mv + np.einsum("kjp,jp->k", draws, sensitivity)


def gain_ratios(centre_mv, up_mv, down_mv, shift_mv):
    """g_k on REFU, REFD and REFC from the thresholds on the three lines."""
    if shift_mv <= 0:
        raise ModelError(f"shift of {shift_mv} mV")
    up = (np.asarray(up_mv) - centre_mv) / shift_mv
    down = (np.asarray(down_mv) - centre_mv) / -shift_mv
    centre = (np.asarray(up_mv) - np.asarray(down_mv)) / (2 * shift_mv)
    return {"U": up, "D": down, "C": centre}


class Balance:
    """The current balance of the two pairs on one line, fitted to that line's single-device shifts."""

    SEARCH_MV = 250.0
    ITERATIONS = 60

    def __init__(self, nominal_mv, shift_mv, sensitivity, steps, paths, gate_mv, current):
        self.nominal = float(nominal_mv)
        self.gate_mv = np.asarray(gate_mv, dtype=float)
        self.current = np.asarray(current, dtype=float)
        if self.gate_mv.ndim != 1 or self.gate_mv.size != self.current.size or np.any(np.diff(self.current) <= 0):
            raise ModelError("the pair device's current must rise with its gate")
        sensitivity = np.asarray(sensitivity, dtype=float)
        steps = np.asarray(steps, dtype=float)
        shifts = sensitivity * steps
        self.sensitivity = sensitivity
        self.base = self.difference(self.nominal)
        self.inputs, self.references = [], []
        number = {path: index for index, path in enumerate(paths)}

        # fit each input device's current-factor and threshold weights
        for path, side in blocks.INPUT_SIDES.items():
            j = number[path]
            other = [(number[name], value) for name, value in blocks.INPUT_SIDES.items() if name != path]
            (k, other_side), = other
            v = self.nominal + shifts[j, 1]
            rest = self.base - other_side * self.f(other_side * v / 2)
            a = (rest / (side * self.f(side * v / 2)) - 1) / steps[j, 1]
            v = self.nominal + shifts[j, 0]
            rest = self.base - other_side * self.f(other_side * v / 2)
            c = (side * v / 2 - self.inverse(rest / side)) / (1000 * steps[j, 0])
            self.inputs.append((j, side, a, c))

        # fit each reference device's weight and threshold factor
        for path, side in blocks.REFERENCE_SIDES.items():
            j = number[path]
            gate = (-shift_mv if blocks.REFERENCE_GATES[path] == "refn" else shift_mv) / 2
            weight = -(self.difference(self.nominal + shifts[j, 1]) - self.base) / (side * steps[j, 1] * self.f(gate))
            if weight <= 0:
                raise ModelError(f"{path} carries no current in the balance")
            target = self.f(gate) - (self.difference(self.nominal + shifts[j, 0]) - self.base) / (side * weight)
            c = (gate - self.inverse(target)) / (1000 * steps[j, 0])
            self.references.append((j, side, gate, weight, c))
        self.others = [j for j in range(len(paths)) if paths[j] not in blocks.PAIR]

    def f(self, u_mv):
        return np.interp(u_mv, self.gate_mv, self.current)

    def inverse(self, value):
        if np.any(value <= self.current[0]) or np.any(value >= self.current[-1]):
            raise ModelError("the balance needs a current beyond the pair device's sweep")
        return np.interp(value, self.current, self.gate_mv)

    def difference(self, v_mv):
        return self.f(v_mv / 2) - self.f(-v_mv / 2)

    def residual(self, v_mv, draws):
        """The balance at inputs v (one a slice) for draws of shape (slices, devices, 2), volts and fractions."""
        vt_mv, beta = 1000 * draws[:, :, 0], draws[:, :, 1]
        total = -self.base * np.ones_like(v_mv)
        for j, side, a, c in self.inputs:
            total += side * (1 + a * beta[:, j]) * self.f(side * v_mv / 2 - c * vt_mv[:, j])
        for j, side, gate, weight, c in self.references:
            total += side * weight * ((1 + beta[:, j]) * self.f(gate - c * vt_mv[:, j]) - self.f(gate))
        single = np.einsum("kjp,jp->kj", draws[:, self.others], self.sensitivity[self.others])
        total += (self.base - self.difference(self.nominal + single)).sum(axis=1)
        return total

    def thresholds(self, draws):
        """Each slice's trip point in mV, by bisection of the balance, which rises with the input."""
        draws = np.asarray(draws, dtype=float)
        low = np.full(draws.shape[0], self.nominal - self.SEARCH_MV)
        high = np.full(draws.shape[0], self.nominal + self.SEARCH_MV)
        if np.any(self.residual(low, draws) > 0) or np.any(self.residual(high, draws) < 0):
            raise ModelError(f"a trip point lies beyond +/-{self.SEARCH_MV:g} mV of the nominal one")
        for _ in range(self.ITERATIONS):
            middle = (low + high) / 2
            above = self.residual(middle, draws) > 0
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
        return (low + high) / 2


@dataclasses.dataclass
class Parameters:
    corner: str
    source: str
    devices: list
    nominal_mv: dict
    sensitivity: dict
    shift_mv: float
    noise_mv: float
    gate_mv: np.ndarray
    current: np.ndarray

    def balances(self):
        steps = blocks.perturbations(self.devices)
        paths = [entry.path for entry in self.devices]
        return {line: Balance(self.nominal_mv[line], blocks.LINE_SHIFTS_MV[line], self.sensitivity[line], steps, paths,
                              self.gate_mv, self.current) for line in LINES}

    def thresholds(self, seed):
        draws = seed_draws(seed, self.devices)
        return {line: balance.thresholds(draws) for line, balance in self.balances().items()}

    def linear_thresholds(self, seed):
        draws = seed_draws(seed, self.devices)
        return {line: line_thresholds(self.nominal_mv[line], self.sensitivity[line], draws) for line in LINES}


def line_references(tables, codes):
    """Each line's differential in mV at the chosen codes."""
    return {line: 1000 * (tables[positive][codes[positive]] - tables[negative][codes[negative]])
            for line, (positive, negative) in LINE_PAIRS.items()}


def sine_codes(thresholds_mv, gains, references_mv, amplitude_mv, centre_mv, noise_mv, seed):
    """n_H of the sine of sine.py about centre_mv, with the seed's own noise."""
    inputs = sine.inputs(amplitude_mv, centre_mv)
    return n_h(inputs, thresholds_mv, gains, references_mv, noise_mv, np.random.default_rng(seed))


def sine_sndr(thresholds_mv, gains, references_mv, amplitude_mv, centre_mv, noise_mv, seed):
    """SNDR of the sine of sine.py about centre_mv, with the seed's own noise."""
    return float(sine.sndr_db(sine_codes(thresholds_mv, gains, references_mv, amplitude_mv, centre_mv, noise_mv,
                                         seed))[0])


def requantized(codes, entries):
    """RQ / 8 in LSB for each n_H, through a table of 32 entries in LSB/8."""
    table = np.asarray(entries)
    if table.shape != (trim.RQ_ENTRIES,) or not np.issubdtype(table.dtype, np.integer):
        raise ModelError(f"the RQ table needs {trim.RQ_ENTRIES} integer entries, got {table.size}")
    if table.min() < trim.RQ_MIN or table.max() > trim.RQ_MAX:
        raise ModelError(f"an RQ entry lies beyond {trim.RQ_MIN} to {trim.RQ_MAX}")
    codes = np.asarray(codes)
    if not np.issubdtype(codes.dtype, np.integer) or codes.size == 0 or codes.min() < 0 or codes.max() > SLICES:
        raise ModelError(f"n_H must be integer codes from 0 to {SLICES}")
    return table[codes] / trim.RQ_FRACTION


def ramp_inl(outputs, inputs_mv, lsb_mv):
    """rms INL in LSB of the outputs on a ramp, against their best-fit line and referred to the input.

    The residual is divided by the fitted slope, so n_H (in codes) and RQ / 8 (in LSB) are judged alike,
    and the quantisation of an ideal uniform staircase gives 1 / sqrt(12) LSB.
    """
    outputs = np.asarray(outputs, dtype=float)
    inputs = np.asarray(inputs_mv, dtype=float)
    if inputs.ndim != 1 or inputs.size < 3 or outputs.shape != inputs.shape:
        raise ModelError(f"{outputs.size} outputs against a ramp of {inputs.size} inputs")
    if not np.all(np.isfinite(outputs)) or not np.all(np.isfinite(inputs)) or np.any(np.diff(inputs) <= 0):
        raise ModelError("the ramp needs finite outputs on rising finite inputs")
    if not math.isfinite(lsb_mv) or lsb_mv <= 0:
        raise ModelError(f"an LSB of {lsb_mv!r} mV")
    centred = inputs - inputs.mean()
    slope = (outputs * centred).sum() / (centred ** 2).sum()
    if slope <= 0:
        raise ModelError("the outputs do not rise on the ramp")
    residual = outputs - outputs.mean() - slope * centred
    return float(np.sqrt(np.mean(residual ** 2)) / (slope * lsb_mv))


def requantization_figures(thresholds_mv, gains, references_mv, table, sigma_mv, centre_mv, noise_mv, seed):
    """SNDR of n_H and of RQ at each amplitude of AMPLITUDES, noiseless SNDR at sigma_OS and the ramp INL.

    Every amplitude takes the seed's own noise stream, so the sweep at sigma_OS repeats the bench's SNDR of
    n_H. The SNDR with RQ is that of the output sample RQ / 8 in LSB, mapped from the same noisy n_H.
    """
    figures = {"sndr_db": [], "sndr_rq_db": []}
    for amplitude in AMPLITUDES:
        codes = sine_codes(thresholds_mv, gains, references_mv, amplitude * sigma_mv, centre_mv, noise_mv, seed)
        figures["sndr_db"].append(float(sine.sndr_db(codes)[0]))
        figures["sndr_rq_db"].append(float(sine.sndr_db(requantized(codes, table))[0]))

    # noiseless at sigma_OS
    codes = sine_codes(thresholds_mv, gains, references_mv, sigma_mv, centre_mv, 0.0, seed)
    figures["noiseless_sndr_db"] = float(sine.sndr_db(codes)[0])
    figures["noiseless_sndr_rq_db"] = float(sine.sndr_db(requantized(codes, table))[0])

    # noiseless ramp across the window
    ramp = np.linspace(centre_mv - sigma_mv, centre_mv + sigma_mv, RAMP_POINTS)
    codes = n_h(ramp, thresholds_mv, gains, references_mv)
    lsb = 2 * sigma_mv / SLICES
    figures["inl_lsb"] = ramp_inl(codes, ramp, lsb)
    figures["rq_inl_lsb"] = ramp_inl(requantized(codes, table), ramp, lsb)
    return figures


def evaluate_seed(job):
    """Thresholds, gains, the trims of every method and one reference for one seed, each with its SNDR.

    Each trim runs the same rounds as the transistor flow, with the balance's trip points at a candidate's
    codes as its bisections.
    """
    seed, parameters, tables = job
    thresholds = parameters.thresholds(seed)
    gains = gain_ratios(thresholds["C"], thresholds["U"], thresholds["D"], parameters.shift_mv)

    # thresholds at the trim's measuring codes
    measuring = {"CP": trim.MEASURED_CODES[0], "CN": trim.MEASURED_CODES[1], **{line: 0 for line in trim.LINES[2:]}}
    measuring_reference = line_references(tables, measuring)["C"]
    measured = thresholds["C"] + gains["C"] * measuring_reference

    def bisect(codes, lines, expected):
        differential = line_references(tables, codes)
        return {index: float(thresholds["C"][index] + gains[line][index] * differential[line])
                for index, line in lines.items()}

    # trim each way, then the effective thresholds on the chosen lines
    # The sine is centred on the median of the thresholds on REFC, which the trim centres and the fold leaves
    # in place, and which the REFC codes alone set, so it is the same for every method.
    result = {"seed": seed, "sndr_db": {}, "trims": {}, "rq_log": []}
    for method in METHODS:
        rounds = trim.trim_rounds(measured, bisect, tables, method, log=lambda line: None)
        trimmed = rounds.final
        differential = line_references(tables, trimmed.codes)
        centre = float(np.median(thresholds["C"] + gains["C"] * differential["C"]))
        slice_gains = np.array([gains[select][index] for index, select in enumerate(trimmed.selects)])
        references = np.array([differential[select] for select in trimmed.selects])
        result["sndr_db"][method] = sine_sndr(thresholds["C"], slice_gains, references, trimmed.sigma_os_mv, centre,
                                              parameters.noise_mv, seed)

        # the table from the trimmed thresholds, as the flow takes them from its final bisection
        effective = thresholds["C"] + slice_gains * references
        log = result["rq_log"].append if method == DEFAULT_METHOD else (lambda line: None)
        table = trim.requantization(effective, trimmed.sigma_os_mv, log=log)
        result["trims"][method] = {"codes": trimmed.codes, "selects": "".join(trimmed.selects),
                                   "shifts_mv": trimmed.shifts_mv, "span_codes": trimmed.span_codes,
                                   "rounds": len(rounds.rounds), "chosen_round": rounds.chosen_round,
                                   "rq_table": list(table.entries), "rq_saturated": list(table.saturated)}
        if method == DEFAULT_METHOD:
            result["rq"] = requantization_figures(thresholds["C"], slice_gains, references, table.entries,
                                                  trimmed.sigma_os_mv, centre, parameters.noise_mv, seed)

    # every slice on REFC with the same centring
    result["sigma_os_mv"], result["centre_mv"] = trimmed.sigma_os_mv, centre
    references = np.full(SLICES, differential["C"])
    result["sndr_db"][ONE_REFERENCE] = sine_sndr(thresholds["C"], gains["C"], references, trimmed.sigma_os_mv, centre,
                                                 parameters.noise_mv, seed)
    result["gain_range"] = [float(min(gains["U"].min(), gains["D"].min())), float(max(gains["U"].max(), gains["D"].max()))]
    return result


def summary(results):
    """Pass count and median SNDR of each trim, the yield figures of the default trim and the technique's gain."""
    figures = {}
    for method in (*METHODS, ONE_REFERENCE):
        values = np.array([result["sndr_db"][method] for result in results])
        figures[f"sndr_pass_seeds_{method}"] = int((values >= PASS_DB).sum())
        figures[f"sndr_median_db_{method}"] = float(np.median(values))
    figures["sndr_pass_seeds"] = figures[f"sndr_pass_seeds_{DEFAULT_METHOD}"]
    figures["sndr_median_db"] = figures[f"sndr_median_db_{DEFAULT_METHOD}"]
    figures["osdm_gain_db"] = figures["sndr_median_db"] - figures[f"sndr_median_db_{ONE_REFERENCE}"]
    return figures


def amplitude_name(amplitude):
    return f"{amplitude:.1f}".replace(".", "p")


def rq_summary(results):
    """Medians over the seeds of the default trim's SNDR with and without RQ at every amplitude, and the INL."""
    series = {}
    for key in ("sndr_db", "sndr_rq_db", "noiseless_sndr_db", "noiseless_sndr_rq_db", "inl_lsb", "rq_inl_lsb"):
        values = [result.get("rq", {}).get(key) for result in results]
        if not results or any(value is None for value in values):
            raise ModelError(f"a seed has no {key} with RQ")
        try:
            array = np.array(values, dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"a seed's {key} is not a number or a list of the sweep's numbers") from None
        if not np.all(np.isfinite(array)):
            raise ModelError(f"a seed's {key} is not a finite number")
        series[key] = array
    if series["sndr_db"].shape[1:] != (len(AMPLITUDES),) or series["sndr_rq_db"].shape[1:] != (len(AMPLITUDES),):
        raise ModelError(f"a seed lacks the SNDR at each of the {len(AMPLITUDES)} amplitudes")
    full = AMPLITUDES.index(1.0)
    figures = {"sndr_rq_pass_seeds": int((series["sndr_rq_db"][:, full] >= PASS_DB).sum()),
               "sndr_rq_median_db": float(np.median(series["sndr_rq_db"][:, full])),
               "sndr_sweep_median_db": float(np.median(series["sndr_db"][:, full]))}
    for key in ("noiseless_sndr_db", "noiseless_sndr_rq_db", "inl_lsb", "rq_inl_lsb"):
        figures[key.replace("_db", "_median_db") if key.endswith("_db") else key] = float(np.median(series[key]))
    for index, amplitude in enumerate(AMPLITUDES):
        name = amplitude_name(amplitude)
        figures[f"sndr_median_db_amplitude_{name}"] = float(np.median(series["sndr_db"][:, index]))
        figures[f"sndr_rq_median_db_amplitude_{name}"] = float(np.median(series["sndr_rq_db"][:, index]))
    return figures, series


def threshold_error(predicted_mv, bisected_mv):
    """rms and largest difference in mV between the model's and the bisected thresholds, with its slice."""
    difference = per_slice(predicted_mv, "predicted thresholds") - per_slice(bisected_mv, "bisected thresholds")
    worst = int(np.argmax(np.abs(difference)))
    return float(np.sqrt(np.mean(difference ** 2))), float(abs(difference[worst])), worst


def effective_thresholds(parameters, seed, tables, codes, linear=False):
    """The seed's threshold on each line at the codes, t_C + g_line (R_line - R_0), as the SNDR takes it."""
    found = parameters.linear_thresholds(seed) if linear else parameters.thresholds(seed)
    gains = gain_ratios(found["C"], found["U"], found["D"], parameters.shift_mv)
    differential = line_references(tables, codes)
    return {line: found["C"] + gains[line] * differential[line] for line in LINES}


def check_figures(predicted_mv, bisected_mv):
    """rms and worst difference over the three lines together, with its slice and line, and each line's own."""
    if not isinstance(predicted_mv, dict) or not isinstance(bisected_mv, dict):
        raise ModelError("the check needs thresholds by line")
    if missing := [line for line in LINES if line not in predicted_mv or line not in bisected_mv]:
        raise ModelError(f"the check has no thresholds on REF{', REF'.join(missing)}")
    figures = {}
    for line in LINES:
        rms, worst, worst_slice = threshold_error(predicted_mv[line], bisected_mv[line])
        figures |= {f"rms_{line.lower()}_mv": rms, f"max_{line.lower()}_mv": worst, f"worst_slice_{line.lower()}": worst_slice}

    # every line holds 31 slices, so the whole rms is that of the lines' own
    worst_line = max(LINES, key=lambda line: figures[f"max_{line.lower()}_mv"])
    figures["rms_mv"] = float(np.sqrt(np.mean([figures[f"rms_{line.lower()}_mv"] ** 2 for line in LINES])))
    figures["max_mv"] = figures[f"max_{worst_line.lower()}_mv"]
    figures["worst_line"] = worst_line
    figures["worst_slice"] = figures[f"worst_slice_{worst_line.lower()}"]
    return figures


def threshold_check(pool, corner, parameters, tables, results, folder):
    """The check seed's slices bisected on REFC, REFU and REFD at its default trim, one deck a slice."""
    method = DEFAULT_METHOD
    chosen = next((result for result in results if result["seed"] == CHECK_SEED), None)
    if chosen is None:
        chosen = evaluate_seed((CHECK_SEED, parameters, tables))
    if method not in chosen["trims"]:
        raise ModelError(f"seed {CHECK_SEED} has no {method} trim to check")
    codes = chosen["trims"][method]["codes"]
    volts = {line: float(tables[line][codes[line]]) for line in blocks.BUFFER_LINES}
    predicted = effective_thresholds(parameters, CHECK_SEED, tables, codes)
    linear = effective_thresholds(parameters, CHECK_SEED, tables, codes, linear=True)
    differential = line_references(tables, codes)
    print(f"model: checking seed {CHECK_SEED} at its {method} trim, REFC {differential['C']:+.2f} mV, "
          f"REFU {differential['U']:+.2f} mV, REFD {differential['D']:+.2f} mV", flush=True)

    # one deck a slice, its three lines in turn
    started = time.time()
    jobs = [blocks.check_job(corner, index, CHECK_SEED, volts, {line: predicted[line][index] for line in LINES}, folder)
            for index in range(SLICES)]
    runs = [pool.submit(blocks.timed, blocks.run_searches, job) for job in jobs]
    found = [run.result() for run in runs]
    bisected = {line: np.array([trips[line] for trips, _ in found]) for line in LINES}
    return {"seed": CHECK_SEED, "method": method, "codes": dict(codes), "volts": volts, "model_mv": predicted,
            "linear_mv": linear, "bisected_mv": bisected, "cpu_s": sum(cpu for _, cpu in found),
            "wall_s": time.time() - started}


def characterise(corner, folder, seeds, workers):
    """Every block run of the model at one corner, with the threshold check and each seed's SNDR."""
    folder = Path(folder)
    devices, extracted = blocks.slice_devices()
    source = "extracted slice" if extracted else "schematic slice"
    steps = blocks.perturbations(devices)
    pairs = [instance for entry in devices if entry.path in blocks.PAIR for instance in entry.instances]
    pair_device = next(entry.device for entry in devices if entry.path == blocks.PAIR[0])
    centre_devices = blocks.line_devices(devices, "C")
    print(f"model: {len(devices)} devices of the {source}, {2 * len(centre_devices)} sensitivities on REFC", flush=True)

    with ProcessPoolExecutor(max_workers=spice.workers(workers)) as pool:
        # nominal trip points, levels and noise
        nominal_runs = {line: pool.submit(blocks.run_searches, blocks.nominal_job(corner, line, folder)) for line in LINES}
        mux_run = pool.submit(blocks.run_mux, (corner.name, str(folder / "mux")))
        swept = sorted({*seeds, CHECK_SEED})
        sweep_runs = [pool.submit(blocks.run_sweep, job) for job in blocks.sweep_jobs(corner, swept, folder)]
        noise_run = pool.submit(blocks.run_noise, (corner.name, extracted, pairs, pair_device,
                                                   sine.SAMPLE_RATE / sine.SAMPLES, str(folder / "noise")))

        # sensitivities on REFC
        nominal = {line: run.result()["nominal"] for line, run in nominal_runs.items()}
        print("model: nominal trip points " + ", ".join(f"REF{line} {value:+.3f} mV" for line, value in nominal.items()),
              flush=True)
        runs = [pool.submit(blocks.run_searches, job)
                for job in blocks.sensitivity_jobs(corner, "C", devices, nominal["C"], folder, measured=centre_devices)]
        sensitivity = {"C": blocks.sensitivity_matrix([run.result() for run in runs], devices, nominal["C"], centre_devices)}
        print("model: sensitivities on REFC done", flush=True)

        # shifted lines about the centre's shifts
        expected = sensitivity["C"] * steps
        measured = {line: blocks.shifted_devices(devices, line, expected) for line in "UD"}
        shifted = {line: [pool.submit(blocks.run_searches, job) for job in
                          blocks.sensitivity_jobs(corner, line, devices, nominal[line], folder, expected,
                                                  measured=measured[line])] for line in "UD"}

        # small comparator devices keep their REFC sensitivity
        for line in "UD":
            sensitivity[line] = blocks.sensitivity_matrix([run.result() for run in shifted[line]], devices, nominal[line],
                                                          measured[line])
            kept = [number for number in blocks.line_devices(devices, line) if number not in measured[line]]
            sensitivity[line][kept] = sensitivity["C"][kept]
        print(f"model: sensitivities on REFU and REFD done, {len(measured['U'])} devices bisected on each", flush=True)

        # tables of every seed
        mux = mux_run.result()
        curves = {}
        for run in sweep_runs:
            inputs, found = run.result()
            curves |= found
        tables = {seed: blocks.seed_tables(mux, inputs, curves, seed) for seed in swept}

        # every seed's trims and SNDR
        noise = noise_run.result()
        parameters = Parameters(corner.name, source, devices, nominal, sensitivity, blocks.SHIFT_MV, noise["noise_mv"],
                                noise["gate_mv"], noise["current"])
        results = []
        for result in pool.map(evaluate_seed, [(seed, parameters, tables[seed]) for seed in seeds]):
            sndr = result["sndr_db"]
            print(f"model: seed {result['seed']:2d}: sigma_OS {result['sigma_os_mv']:5.2f} mV, SNDR plain {sndr['plain']:5.2f}, "
                  f"searched {sndr['searched']:5.2f}, line {sndr['line']:5.2f}, one reference {sndr[ONE_REFERENCE]:5.2f} dB",
                  flush=True)
            rq = result["rq"]
            print(f"model: seed {result['seed']:2d}: with RQ {rq['sndr_rq_db'][-1]:5.2f} dB, INL n_H {rq['inl_lsb']:.3f}, "
                  f"RQ {rq['rq_inl_lsb']:.3f} LSB", flush=True)
            for line in result["rq_log"]:
                print(f"model: seed {result['seed']:2d}: {line.removeprefix('trim: ')}", flush=True)
            results.append(result)

        # the sign-off seed on its three lines at its own trim
        check = threshold_check(pool, corner, parameters, tables[CHECK_SEED], results, folder)
    return parameters, noise, check, results


def report(corner, parameters, noise, check, results, seeds):
    """The bench's figures, printed, and its record."""
    predicted, linear, bisected = check["model_mv"], check["linear_mv"], check["bisected_mv"]
    errors = check_figures(predicted, bisected)
    linear_errors = check_figures(linear, bisected)
    figures = summary(results)
    print(f"model: blocks simulated at {corner.name} on the {parameters.source}")
    print(f"model: threshold check, seed {CHECK_SEED} at its {check['method']} trim, bisected against the balance "
          "and the first-order sum, in mV:")
    for index in range(SLICES):
        print(f"  slice {index:2d}: " + ", ".join(
            f"REF{line} {bisected[line][index]:+8.3f} balance {predicted[line][index] - bisected[line][index]:+7.3f} "
            f"sum {linear[line][index] - bisected[line][index]:+7.3f}" for line in LINES))
    print(f"model: worst difference {errors['max_mv']:.3f} mV, slice {errors['worst_slice']} on REF{errors['worst_line']}")
    print("model: the noise is an estimate from .noise of the comparator at its integration operating point, "
          "integrated over the integrator's sinc response; ngspice has no periodic noise analysis")
    print(f"integration_ns = {noise['integration_ns']:.4f}")
    print(f"noise_mv = {parameters.noise_mv:.4f}")
    print(f"model_threshold_rms_mv = {errors['rms_mv']:.4f}")
    print(f"model_threshold_max_mv = {errors['max_mv']:.4f}")
    print(f"model_threshold_worst_slice = {errors['worst_slice']}")
    for line in LINES:
        print(f"model_threshold_rms_{line.lower()}_mv = {errors[f'rms_{line.lower()}_mv']:.4f}")
    print(f"linear_threshold_rms_mv = {linear_errors['rms_mv']:.4f}")
    print(f"linear_threshold_max_mv = {linear_errors['max_mv']:.4f}")
    print(f"check_cpu_s = {check['cpu_s']:.1f}")
    print(f"check_wall_s = {check['wall_s']:.1f}")
    for line in LINES:
        print(f"nominal_trip_{line.lower()}_mv = {parameters.nominal_mv[line]:.4f}")
    for method in (*METHODS, ONE_REFERENCE):
        print(f"sndr_pass_seeds_{method} = {figures[f'sndr_pass_seeds_{method}']}")
        print(f"sndr_median_db_{method} = {figures[f'sndr_median_db_{method}']:.3f}")
    print(f"sndr_pass_seeds = {figures['sndr_pass_seeds']}")
    print(f"sndr_median_db = {figures['sndr_median_db']:.3f}")
    print(f"osdm_gain_db = {figures['osdm_gain_db']:.3f}")

    # re-quantization, the default trim's table
    rq, series = rq_summary(results)
    if abs(rq["sndr_sweep_median_db"] - figures["sndr_median_db"]) > 1e-9:
        raise ModelError(f"the sweep's median SNDR at sigma_OS, {rq['sndr_sweep_median_db']:.3f} dB, is not the "
                         f"bench's {figures['sndr_median_db']:.3f} dB")
    saturated = sum(len(result["trims"][DEFAULT_METHOD]["rq_saturated"]) for result in results)
    print(f"model: RQ tables of the {DEFAULT_METHOD} trim, {saturated} saturated entries over {len(results)} seeds; "
          "the INL is that of a noiseless ramp across the window")
    print(f"sndr_rq_pass_seeds = {rq['sndr_rq_pass_seeds']}")
    print(f"sndr_rq_median_db = {rq['sndr_rq_median_db']:.3f}")
    print(f"sndr_noiseless_median_db = {rq['noiseless_sndr_median_db']:.3f}")
    print(f"sndr_rq_noiseless_median_db = {rq['noiseless_sndr_rq_median_db']:.3f}")
    print(f"inl_lsb = {rq['inl_lsb']:.4f}")
    print(f"rq_inl_lsb = {rq['rq_inl_lsb']:.4f}")
    print(f"rq_saturated_entries = {saturated}")
    for amplitude in AMPLITUDES:
        name = amplitude_name(amplitude)
        print(f"sndr_median_db_amplitude_{name} = {rq[f'sndr_median_db_amplitude_{name}']:.3f}")
        print(f"sndr_rq_median_db_amplitude_{name} = {rq[f'sndr_rq_median_db_amplitude_{name}']:.3f}")

    record = {"corner": corner.name, "source": f"model, blocks from the {parameters.source}", "seeds": list(seeds),
              "noise_mv": parameters.noise_mv, "noise_is_estimate": True, "integration_ns": noise["integration_ns"],
              "sigma_os_mv": [result["sigma_os_mv"] for result in results],
              "sndr_db": {method: [result["sndr_db"][method] for result in results] for method in (*METHODS, ONE_REFERENCE)},
              "figures": figures | rq,
              "sndr_rq_db": series["sndr_rq_db"][:, AMPLITUDES.index(1.0)].tolist(),
              "amplitude_sweep": {"amplitudes_sigma": list(AMPLITUDES), "n_h_db": series["sndr_db"].T.tolist(),
                                  "rq_db": series["sndr_rq_db"].T.tolist()},
              "inl_lsb": {"n_h": series["inl_lsb"].tolist(), "rq": series["rq_inl_lsb"].tolist()},
              "threshold_check": {"seed": CHECK_SEED, "method": check["method"],
                                  "codes": {line: int(code) for line, code in check["codes"].items()},
                                  "volts": check["volts"],
                                  "bisected_mv": {line: bisected[line].tolist() for line in LINES},
                                  "model_mv": {line: predicted[line].tolist() for line in LINES},
                                  "linear_mv": {line: linear[line].tolist() for line in LINES},
                                  **errors, "linear_rms_mv": linear_errors["rms_mv"],
                                  "linear_max_mv": linear_errors["max_mv"], "cpu_s": check["cpu_s"],
                                  "wall_s": check["wall_s"]},
              "nominal_mv": parameters.nominal_mv, "shift_mv": parameters.shift_mv,
              "devices": [entry.path for entry in parameters.devices],
              "sensitivity_mv_per_unit": {line: parameters.sensitivity[line].tolist() for line in LINES},
              "pair_current": {"gate_mv": np.asarray(parameters.gate_mv).tolist(), "current": np.asarray(parameters.current).tolist()},
              "trims": {str(result["seed"]): result["trims"] for result in results},
              "gain_range": {str(result["seed"]): result["gain_range"] for result in results}}
    return record


def load_result(path):
    """A model.json, checked: the record's keys, one value a seed, finite SNDRs for every method."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no model record {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from None
    if not isinstance(record, dict) or (missing := [key for key in RESULT_KEYS if key not in record]):
        raise ModelError(f"{path} lacks {', '.join(missing) if isinstance(record, dict) else 'a record'}")
    seeds = record["seeds"]
    if not isinstance(seeds, list) or not seeds:
        raise ModelError(f"{path} names no seeds")
    sndr = record["sndr_db"]
    for method in (*METHODS, ONE_REFERENCE):
        values = sndr.get(method) if isinstance(sndr, dict) else None
        if not isinstance(values, list) or len(values) != len(seeds):
            raise ModelError(f"{path} has no SNDR of every seed for {method}")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ModelError(f"{path} holds an SNDR for {method} that is not a number")
    if not isinstance(record["sigma_os_mv"], list) or len(record["sigma_os_mv"]) != len(seeds):
        raise ModelError(f"{path} has no sigma_OS of every seed")
    noise = record["noise_mv"]
    if not isinstance(noise, (int, float)) or not math.isfinite(noise) or noise < 0:
        raise ModelError(f"{path} has no usable noise_mv")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model of n_H: block runs and the SNDR of the fixed seeds")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "ss"))
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="how many of the fixed seeds, from the first")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("WORKERS", 4)))
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    if not 1 <= args.seeds <= len(SEEDS):
        parser.error(f"--seeds takes 1 to {len(SEEDS)}")
    corner = spice.corner(args.corner)
    seeds = SEEDS[:args.seeds]
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "model" / corner.process)
    started = time.time()
    print(f"model: {corner.name}, seeds {seeds[0]} to {seeds[-1]}, {args.workers} workers, runs in {folder}", flush=True)

    parameters, noise, check, results = characterise(corner, folder / "runs", seeds, args.workers)
    record = report(corner, parameters, noise, check, results, seeds)

    # CPU of this process and of every finished worker and ngspice run
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    record["bench_wall_s"], record["bench_cpu_s"] = time.time() - started, cpu
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"bench_wall_s = {record['bench_wall_s']:.1f}")
    print(f"bench_cpu_s = {cpu:.1f}")
    print(f"model: written to {folder / 'model.json'}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
