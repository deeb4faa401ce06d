"""Reference trim."""

import dataclasses
import math

import numpy as np

from . import sine

SLICES = 31
CODES = 32
LINES = ("CP", "CN", "UP", "UN", "DP", "DN")
TAP_STEP = 0.002
CENTRE_TAP = 32
VCM = 0.6
MEASURED_CODES = (16, 16)
FOLD = 5
MIN_SPAN = 28
SPAN_MARGIN = 2
RAMP_POINTS = 1001
MAX_STEPS = 2 * (CODES - 1)
SELECT_VALUES = {"C": 0, "U": 1, "D": 2}
METHODS = ("plain", "inl", "searched")


class TrimError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class TrimResult:
    method: str
    codes: dict
    selects: tuple
    sel_word: int
    thresholds_mv: tuple
    centred_mv: tuple
    median_mv: float
    sigma_os_mv: float
    shifts_mv: dict
    steps: dict
    inl_lsb: float
    span_codes: int
    sndr_db: float

    def sel_bits(self):
        """SEL61 down to SEL0, as 0 or 1."""
        return [(self.sel_word >> bit) & 1 for bit in range(2 * SLICES - 1, -1, -1)]

    def as_dict(self):
        return dataclasses.asdict(self)


def tap(line, code):
    """The string tap that a line's mux selects for a code."""
    if not 0 <= code < CODES:
        raise TrimError(f"code {code} outside 0..{CODES - 1}")
    offsets = {"CP": 16 + code, "CN": 16 + code, "UP": 32 + code, "UN": 32 - code, "DP": 32 - code, "DN": 32 + code}
    if line not in offsets:
        raise TrimError(f"no line {line!r}")
    return offsets[line]


def nominal_tables(vcm=VCM):
    """Each line's output in volts for codes 0..31 on an ideal string and ideal buffers."""
    return {line: [vcm + (tap(line, code) - CENTRE_TAP) * TAP_STEP for code in range(CODES)] for line in LINES}


def checked_thresholds(thresholds_mv):
    values = np.asarray(list(thresholds_mv), dtype=float)
    if values.shape != (SLICES,):
        raise TrimError(f"need {SLICES} thresholds, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise TrimError("a threshold is not a finite number")
    return values


def checked_tables(tables):
    checked = {}
    for line in LINES:
        if line not in tables:
            raise TrimError(f"no table for line {line}")
        values = np.asarray(list(tables[line]), dtype=float)
        if values.shape != (CODES,) or not np.all(np.isfinite(values)):
            raise TrimError(f"line {line} needs {CODES} finite voltages")
        checked[line] = values
    return checked


def checked_gains(gains):
    if gains is None:
        return np.ones(SLICES)
    values = np.ones(SLICES)
    items = gains.items() if isinstance(gains, dict) else enumerate(gains)
    for index, gain in items:
        if not 0 <= int(index) < SLICES or not math.isfinite(float(gain)) or float(gain) <= 0:
            raise TrimError(f"bad gain ratio {gain!r} for slice {index!r}")
        values[int(index)] = float(gain)
    return values


def centre_codes(tables, target_mv, vcm=VCM):
    """The REFC codes whose differential is nearest the target, split about code 16 so the common mode stays at VCM.

    The comparator's threshold follows the reference common mode as well as the differential, so only
    splits within one code of symmetric are tried, and the common mode breaks ties.
    """
    positive, negative = tables["CP"], tables["CN"]
    candidates = []
    for steps in range(-(CODES - 1), CODES):
        for p_code, n_code in {(16 + (steps + 1) // 2, 16 - steps // 2), (16 + steps // 2, 16 - (steps + 1) // 2)}:
            if 0 <= p_code < CODES and 0 <= n_code < CODES:
                difference = 1000 * (positive[p_code] - negative[n_code])
                common = abs((positive[p_code] + negative[n_code]) / 2 - vcm)
                candidates.append((round(abs(difference - target_mv), 9), common, p_code, n_code, difference))
    _, _, best_p, best_n, difference = min(candidates)
    return int(best_p), int(best_n), float(difference)


def line_options(tables, positive, negative, vcm=VCM):
    """For each shift of n = 0..62 steps, the code split nearest VCM and the line's differential in mV."""
    options = []
    for steps in range(MAX_STEPS + 1):
        splits = {((steps + 1) // 2, steps // 2), (steps // 2, (steps + 1) // 2)}
        candidates = []
        for p_code, n_code in sorted(splits):
            if p_code < CODES and n_code < CODES:
                p_volts, n_volts = tables[positive][p_code], tables[negative][n_code]
                candidates.append((abs((p_volts + n_volts) / 2 - vcm), p_code, n_code, 1000 * (p_volts - n_volts)))
        _, p_code, n_code, difference = min(candidates)
        options.append((steps, p_code, n_code, difference))
    return options


def ramp_figures(thresholds, low, high):
    """INL in LSB and span in codes of n_H over the ramp, for each row of a threshold matrix."""
    thresholds = np.atleast_2d(thresholds)
    ramp = np.linspace(low, high, RAMP_POINTS)
    counts = (thresholds[:, :, None] < ramp[None, None, :]).sum(axis=1).astype(float)
    centred_ramp = ramp - ramp.mean()
    slope = (counts * centred_ramp).sum(axis=1) / (centred_ramp ** 2).sum()
    fit = counts.mean(axis=1, keepdims=True) + slope[:, None] * centred_ramp[None, :]
    residual = np.sqrt(((counts - fit) ** 2).mean(axis=1))
    lsb = (high - low) / SLICES
    with np.errstate(divide="ignore", invalid="ignore"):
        inl = np.where(slope > 0, residual / (slope * lsb), np.inf)
    span = counts.max(axis=1) - counts.min(axis=1)
    return inl, span.astype(int)


def split_sums(centred, lowest, highest, gains, up_shifts, down_shifts, points, weights):
    """Sums of n_H over the points for every pair of shifts, as (up, down) arrays.

    n_H splits into the unmoved slices' count and the two moved groups' counts, so the sum of the count,
    of its square and of its product with each weight vector follow for every pair from one pass over each
    group. Returns those three, the last as a list, and the counts at the first and last point.
    """
    moved = np.zeros(SLICES, dtype=bool)
    moved[lowest] = moved[highest] = True

    def counts(thresholds):
        return (thresholds[..., :, None] < points).sum(axis=-2).astype(float)

    base = counts(centred[~moved])
    up = counts(centred[lowest][None, :] + gains[lowest][None, :] * up_shifts[:, None])
    down = counts(centred[highest][None, :] + gains[highest][None, :] * down_shifts[:, None])
    first = base.sum() + up.sum(axis=1)[:, None] + down.sum(axis=1)[None, :]
    second = ((base ** 2).sum() + (up ** 2).sum(axis=1)[:, None] + (down ** 2).sum(axis=1)[None, :]
              + 2 * (up @ base)[:, None] + 2 * (down @ base)[None, :] + 2 * up @ down.T)
    weighted = [base @ weight + (up @ weight)[:, None] + (down @ weight)[None, :] for weight in weights]
    ends = [base[index] + up[:, index][:, None] + down[:, index][None, :] for index in (0, -1)]
    return first, second, weighted, ends


def shift_grid(centred, lowest, highest, gains, up_shifts, down_shifts, centre, sigma):
    """Noiseless sine SNDR and ramp span for every pair of shifts, as (up, down) arrays."""
    inputs = sine.inputs(sigma, centre)
    count = inputs.size
    bin_phase = np.exp(-2j * np.pi * sine.PERIODS * np.arange(count) / count)
    first, second, (projection,), _ = split_sums(centred, lowest, highest, gains, up_shifts, down_shifts, inputs,
                                                 [bin_phase])
    signal = np.abs(projection) ** 2
    rest = count * second - first ** 2 - 2 * signal
    with np.errstate(divide="ignore"):
        sndr = 10 * np.log10(2 * signal / rest)

    # span over the window's ends
    ends = np.array([centre - sigma, centre + sigma])
    _, _, _, (low, high) = split_sums(centred, lowest, highest, gains, up_shifts, down_shifts, ends, [])
    return sndr, (high - low).astype(int)


def ramp_grid(centred, lowest, highest, gains, up_shifts, down_shifts, low, high):
    """INL in LSB and span in codes of the uniform ramp for every pair of shifts, as (up, down) arrays.

    The least-squares line of n_H over the ramp needs only the sums of the count, its square and its
    product with the input.
    """
    ramp = np.linspace(low, high, RAMP_POINTS)
    centred_ramp = ramp - ramp.mean()
    first, second, (moment,), (lowest_count, highest_count) = split_sums(
        centred, lowest, highest, gains, up_shifts, down_shifts, ramp, [centred_ramp])
    slope = moment / (centred_ramp ** 2).sum()
    residual = np.sqrt(np.maximum(second - first ** 2 / RAMP_POINTS - slope * moment, 0) / RAMP_POINTS)
    lsb = (high - low) / SLICES
    with np.errstate(divide="ignore", invalid="ignore"):
        inl = np.where(slope > 0, residual / (slope * lsb), np.inf)
    return inl, (highest_count - lowest_count).astype(int)


def sine_sndr(thresholds, centre, amplitude):
    """Noiseless SNDR in dB of n_H for the row's sine, for each row of a threshold matrix."""
    thresholds = np.atleast_2d(thresholds)
    inputs = sine.inputs(amplitude, centre)
    codes = (thresholds[:, :, None] < inputs[None, None, :]).sum(axis=1)
    return sine.sndr_db(codes)


def trim(thresholds_mv, tables=None, gains=None, method="searched", vcm=VCM, measured_codes=MEASURED_CODES):
    """Choose the codes and selects from the 31 thresholds in mV measured at the centre reference.

    The plain trim shifts REFU and REFD by 2 sigma_OS. The searched trim tries every pair of shifts and keeps
    the one with the highest SNDR of the specification's sine (amplitude sigma_OS about the median, see
    sine.py), computed from the thresholds without noise, among the pairs that keep the ramp's span. The
    inl method keeps the pair with the lowest INL instead. INL is the rms deviation of n_H from its
    least-squares straight line over a uniform ramp across median +/- sigma_OS, referred to the input
    through that line's slope and given in LSB of 2 sigma_OS / 31.
    """
    if method not in METHODS:
        raise TrimError(f"no trim method {method!r}")
    measured = checked_thresholds(thresholds_mv)
    tables = checked_tables(tables if tables is not None else nominal_tables(vcm))
    gains = checked_gains(gains)

    # centre the median
    measured_reference = 1000 * (tables["CP"][measured_codes[0]] - tables["CN"][measured_codes[1]])
    median = float(np.median(measured))
    cp, cn, centre_reference = centre_codes(tables, measured_reference - median, vcm)
    centred = measured + centre_reference - measured_reference

    # window from the 16% and 84% points
    order = np.argsort(centred, kind="stable")
    ranked = centred[order]
    v16 = (ranked[FOLD - 1] + ranked[FOLD]) / 2
    v84 = (ranked[SLICES - FOLD - 1] + ranked[SLICES - FOLD]) / 2
    sigma = (v84 - v16) / 2
    centre = float(ranked[SLICES // 2])
    if sigma <= 0:
        raise TrimError("the thresholds have no spread")
    low, high = centre - sigma, centre + sigma

    # list the shifts each line can make
    up_options = line_options(tables, "UP", "UN", vcm)
    down_options = line_options(tables, "DP", "DN", vcm)
    up_shifts = np.array([option[3] for option in up_options]) - centre_reference
    down_shifts = np.array([option[3] for option in down_options]) - centre_reference

    # pick the plain shifts
    plain_up = int(np.argmin(np.abs(up_shifts - 2 * sigma)))
    plain_down = int(np.argmin(np.abs(down_shifts + 2 * sigma)))

    # fold the five lowest up and the five highest down
    lowest, highest = order[:FOLD], order[-FOLD:]

    # search both shifts for the best figure
    if method == "plain":
        up_steps, down_steps = plain_up, plain_down
    else:
        if method == "searched":
            sndr, span = shift_grid(centred, lowest, highest, gains, up_shifts, down_shifts, centre, sigma)
            figure = -sndr
        else:
            figure, span = ramp_grid(centred, lowest, highest, gains, up_shifts, down_shifts, low, high)

        # Aim two codes above the least span where the thresholds allow, because the macro's own flips lie
        # a step or two from the bisected trip points.
        allowed = span == span.max()
        for target in (MIN_SPAN + SPAN_MARGIN, MIN_SPAN):
            if np.any(span >= target):
                allowed = span >= target
                break
        up_grid, down_grid = np.meshgrid(np.arange(len(up_shifts)), np.arange(len(down_shifts)), indexing="ij")
        distance = np.abs(up_grid - plain_up) + np.abs(down_grid - plain_down)
        keys = (down_grid[allowed], up_grid[allowed], distance[allowed], np.round(figure[allowed], 9))
        best = np.lexsort(keys)[0]
        up_steps, down_steps = int(up_grid[allowed][best]), int(down_grid[allowed][best])

    # apply the chosen shifts
    effective = centred.copy()
    effective[lowest] += gains[lowest] * up_shifts[up_steps]
    effective[highest] += gains[highest] * down_shifts[down_steps]
    inl_value, span_value = ramp_figures(effective, low, high)
    sndr_value = sine_sndr(effective, centre, sigma)

    # encode the selects
    selects = ["C"] * SLICES
    for index in lowest:
        selects[index] = "U"
    for index in highest:
        selects[index] = "D"
    sel_word = sum(SELECT_VALUES[select] << (2 * index) for index, select in enumerate(selects))

    _, up_p, up_n, _ = up_options[up_steps]
    _, down_p, down_n, _ = down_options[down_steps]
    return TrimResult(
        method=method,
        codes={"CP": cp, "CN": cn, "UP": up_p, "UN": up_n, "DP": down_p, "DN": down_n},
        selects=tuple(selects),
        sel_word=sel_word,
        thresholds_mv=tuple(float(value) for value in effective),
        centred_mv=tuple(float(value) for value in centred),
        median_mv=centre,
        sigma_os_mv=float(sigma),
        shifts_mv={"U": float(up_shifts[up_steps]), "D": float(down_shifts[down_steps])},
        steps={"U": up_steps, "D": down_steps},
        inl_lsb=float(inl_value[0]),
        span_codes=int(span_value[0]),
        sndr_db=float(sndr_value[0]),
    )
