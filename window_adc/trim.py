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
METHODS = ("plain", "searched", "line")
DEFAULT_METHOD = "line"
SPAN_AIM = MIN_SPAN + SPAN_MARGIN
MEDIAN_LIMIT_MV = 1000 * TAP_STEP
ROUNDS = 3
SHIFTED_LINES = ("U", "D")
LINE_CODES = {"U": ("UP", "UN"), "D": ("DP", "DN"), "C": ("CP", "CN")}
RQ_ENTRIES = SLICES + 1
RQ_BITS = 9
RQ_FRACTION = 8
RQ_MIN = -(1 << (RQ_BITS - 1))
RQ_MAX = (1 << (RQ_BITS - 1)) - 1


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
    trimmed_median_mv: float
    span_short: bool
    moves: int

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
    try:
        values = np.asarray(list(thresholds_mv), dtype=float)
    except (TypeError, ValueError):
        raise TrimError("a threshold is not a number") from None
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
    """Gain ratios as a (2, 31) array, REFU then REFD, 1 where unknown.

    gains may map "U" and "D" each to a mapping or list of per-slice ratios, or give one mapping or list
    for both lines.
    """
    values = np.ones((len(SHIFTED_LINES), SLICES))
    if gains is None:
        return values
    if isinstance(gains, dict) and set(gains) & set(SHIFTED_LINES):
        if set(gains) - set(SHIFTED_LINES):
            raise TrimError(f"gains name lines {sorted(map(str, gains))}, only U and D are shifted")
        per_line = [(SHIFTED_LINES.index(line), gains[line]) for line in SHIFTED_LINES if line in gains]
    else:
        per_line = [(row, gains) for row in range(len(SHIFTED_LINES))]
    for row, line_gains in per_line:
        if line_gains is None:
            continue
        if isinstance(line_gains, np.ndarray):
            line_gains = line_gains.tolist()
        items = line_gains.items() if isinstance(line_gains, dict) else enumerate(line_gains)
        for index, gain in items:
            try:
                number, ratio = int(index), float(gain)
            except (TypeError, ValueError):
                raise TrimError(f"bad gain ratio {gain!r} for slice {index!r}") from None
            if not 0 <= number < SLICES or not math.isfinite(ratio) or ratio <= 0:
                raise TrimError(f"bad gain ratio {gain!r} for slice {index!r}")
            values[row, number] = ratio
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


def sine_sndr(thresholds, centre, amplitude):
    """Noiseless SNDR in dB of n_H for the row's sine, for each row of a threshold matrix."""
    thresholds = np.atleast_2d(thresholds)
    inputs = sine.inputs(amplitude, centre)
    codes = (thresholds[:, :, None] < inputs[None, None, :]).sum(axis=1)
    return sine.sndr_db(codes)


class SineGrid:
    """Sums over the sine's n_H from each threshold's own terms, for any set of thresholds.

    A coherent sine of S samples takes each phase 2 pi m / S once, and phases m and S/2 - m give the same
    input, so the samples reduce to the S/2 + 1 inputs of a half period with weights 2 (1 at the two
    peaks), and the bin's cosine part cancels. A threshold t then adds W(t), the weight of the inputs
    above it, to the sum of n_H, S(t), the same sum of weight times sine, to the bin, and min(W(t), W(u))
    with every threshold u (itself included) to the sum of n_H squared. The marks are the window's ends,
    for the span, and one ladder step either side of the centre, for the median.
    """

    def __init__(self, centre, sigma):
        if sine.SAMPLES % 4:
            raise TrimError(f"{sine.SAMPLES} samples do not reduce to a half period")
        quarter = sine.SAMPLES // 4
        phase = 2 * np.pi * np.arange(-quarter, quarter + 1) / sine.SAMPLES
        weights = np.where(np.abs(np.arange(-quarter, quarter + 1)) == quarter, 1.0, 2.0)
        self.points = centre + sigma * np.sin(phase)
        self.weight_above = np.append(np.cumsum(weights[::-1])[::-1], 0.0)
        self.sine_above = np.append(np.cumsum((weights * np.sin(phase))[::-1])[::-1], 0.0)
        self.marks = np.array([centre - sigma, centre + sigma, centre - MEDIAN_LIMIT_MV, centre + MEDIAN_LIMIT_MV])

    def terms(self, thresholds):
        """W, S and the count below each mark, for thresholds of any shape."""
        thresholds = np.asarray(thresholds, dtype=float)
        index = np.searchsorted(self.points, thresholds, side="right")
        return self.weight_above[index], self.sine_above[index], (thresholds[..., None] < self.marks).astype(int)

    @staticmethod
    def cross(up, down):
        """Sum of min(W) over every pair of an up and a down slice, for every pair of levels."""
        return np.minimum(up[:, None, :, None], down[None, :, None, :]).sum(axis=(0, 1))

    def figures(self, stay, up, down, cross=None):
        """SNDR, span and median excess in slices for every pair of levels, as (up, down) arrays.

        stay holds the terms of the unmoved slices, one a slice, and up and down those of the moved
        groups, one row a slice and one column a level. The median of the 31 thresholds lies within one
        ladder step of the centre when at least 16 lie below the upper mark and at most 15 below the
        lower one, and the excess counts the slices by which that fails.
        """
        (stay_w, stay_s, stay_marks), (up_w, up_s, up_marks), (down_w, down_s, down_marks) = stay, up, down
        if cross is None:
            cross = self.cross(up_w, down_w)
        first = stay_w.sum() + up_w.sum(axis=0)[:, None] + down_w.sum(axis=0)[None, :]
        projection = stay_s.sum() + up_s.sum(axis=0)[:, None] + down_s.sum(axis=0)[None, :]
        own = np.minimum(stay_w[:, None], stay_w[None, :]).sum()
        up_own = np.minimum(up_w[:, None, :], up_w[None, :, :]).sum(axis=(0, 1))
        down_own = np.minimum(down_w[:, None, :], down_w[None, :, :]).sum(axis=(0, 1))
        up_stay = np.minimum(stay_w[:, None, None], up_w[None, :, :]).sum(axis=(0, 1))
        down_stay = np.minimum(stay_w[:, None, None], down_w[None, :, :]).sum(axis=(0, 1))
        second = (own + (up_own + 2 * up_stay)[:, None] + (down_own + 2 * down_stay)[None, :] + 2 * cross)
        signal = projection ** 2
        rest = sine.SAMPLES * second - first ** 2 - 2 * signal
        with np.errstate(divide="ignore", invalid="ignore"):
            sndr = np.where((rest > 0) & (signal > 0), 10 * np.log10(2 * signal / rest), -np.inf)
        marks = stay_marks.sum(axis=0) + up_marks.sum(axis=0)[:, None, :] + down_marks.sum(axis=0)[None, :, :]
        span = marks[..., 1] - marks[..., 0]
        excess = np.maximum(SLICES // 2 + 1 - marks[..., 3], 0) + np.maximum(marks[..., 2] - SLICES // 2, 0)
        return sndr, span, excess


def shift_grid(stay, up_values, up_gains, up_levels, down_values, down_gains, down_levels, centre, sigma):
    """Noiseless sine SNDR, span and median excess (see SineGrid.figures) for every pair of levels.

    stay holds the unmoved thresholds; a slice of the up group sits at its value plus its gain times the
    level, and so does one of the down group.
    """
    grid = SineGrid(centre, sigma)

    def group(values, gains, levels):
        values, gains = np.asarray(values, dtype=float), np.asarray(gains, dtype=float)
        return grid.terms(values[:, None] + gains[:, None] * np.asarray(levels, dtype=float)[None, :])

    return grid.figures(grid.terms(stay), group(up_values, up_gains, up_levels), group(down_values, down_gains, down_levels))


def span_tier(span):
    """The span as the trim ranks it: every span of 30 codes or more alike, 28 and 29 alike, below that by codes."""
    span = np.asarray(span)
    return np.where(span >= SPAN_AIM, SPAN_AIM, np.where(span >= MIN_SPAN, MIN_SPAN, span))


class LineSearch:
    """The trim's candidates for one threshold set, scored on the sine's sums.

    A slice on REFC sits at its centred threshold. A moved slice sits at its threshold measured at R_0 plus
    its gain ratio times its line's differential less R_0, so gains measured at a candidate's codes
    reproduce that candidate's trip points exactly. Each slice's terms on REFC and on both lines are
    kept, so a single-slice change costs one update of the up-down pair sums and one grid.
    """

    def __init__(self, measured, centred, gains, levels, centre, sigma, median_rule, plain):
        self.measured, self.centred, self.gains, self.levels = measured, centred, gains, levels
        self.median_rule, self.plain = median_rule, plain
        self.grid = SineGrid(centre, sigma)
        self.on_centre = self.grid.terms(centred)
        self.on_line = [self.grid.terms(measured[:, None] + gains[row][:, None] * levels[row][None, :])
                        for row in range(len(SHIFTED_LINES))]
        shape = (levels[0].size, levels[1].size)
        up_grid, down_grid = np.meshgrid(np.arange(shape[0]), np.arange(shape[1]), indexing="ij")
        self.tie_keys = (down_grid.ravel(), up_grid.ravel(),
                         (np.abs(up_grid - plain[0]) + np.abs(down_grid - plain[1])).ravel())
        self.shape = shape

    def groups(self, selects):
        stay = tuple(term[selects == 0] for term in self.on_centre)
        up = tuple(term[selects == 1] for term in self.on_line[0])
        down = tuple(term[selects == 2] for term in self.on_line[1])
        return stay, up, down

    def best(self, selects, cross):
        """The best pair of levels for these selects, as (key, steps); smaller keys are better."""
        sndr, span, excess = self.grid.figures(*self.groups(selects), cross)
        if not self.median_rule:
            excess = np.zeros_like(excess)
        keys = (excess.ravel(), -span_tier(span).ravel(), -np.round(sndr, 9).ravel())
        chosen = np.ones(keys[0].size, dtype=bool)
        for values in keys:
            chosen &= values == values[chosen].min()
        candidates = np.flatnonzero(chosen)
        best = candidates[np.lexsort(tuple(values[candidates] for values in self.tie_keys))[0]]
        key = (int(keys[0][best]), int(keys[1][best]), float(keys[2][best]))
        return key, tuple(int(value) for value in np.unravel_index(best, self.shape))

    def cross_change(self, selects, index, old, new):
        """The change of the up-down pair sums when slice index moves from select old to new."""
        change = np.zeros(self.shape)
        up_w, down_w = self.on_line[0][0], self.on_line[1][0]
        for sign, which in ((-1, old), (1, new)):
            others = np.flatnonzero((selects == 3 - which) & (np.arange(SLICES) != index))
            if which == 1:
                change += sign * np.minimum(up_w[index][:, None], down_w[others][:, None, :]).sum(axis=0)
            elif which == 2:
                change += sign * np.minimum(up_w[others][:, :, None], down_w[index][None, :]).sum(axis=0)
        return change

    def thresholds(self, selects, steps):
        values = self.centred.copy()
        for row in range(len(SHIFTED_LINES)):
            group = selects == row + 1
            values[group] = self.measured[group] + self.gains[row, group] * self.levels[row][steps[row]]
        return values

    def search(self, selects, movable):
        """Single-slice moves toward the centre, each with its best pair of levels, while the key improves."""
        cross = self.grid.cross(self.on_line[0][0][selects == 1], self.on_line[1][0][selects == 2])
        key, steps = self.best(selects, cross)
        moves = 0
        while movable:
            trials = []
            for index, select in movable:
                target = 0 if selects[index] == select else select
                changed = selects.copy()
                changed[index] = target
                trial_cross = cross + self.cross_change(selects, index, selects[index], target)
                trials.append((*self.best(changed, trial_cross), index, changed, trial_cross))
            trial_key, trial_steps, index, changed, trial_cross = min(trials, key=lambda trial: (trial[0], trial[2]))
            if not trial_key < key:
                break
            selects, key, steps, cross = changed, trial_key, trial_steps, trial_cross
            moves += 1
        return selects, steps, moves


def trim(thresholds_mv, tables=None, gains=None, method=DEFAULT_METHOD, vcm=VCM, measured_codes=MEASURED_CODES):
    """Choose the codes and selects from the 31 thresholds in mV measured at the centre reference.

    The five lowest slices move to REFU and the five highest to REFD. The plain trim shifts both lines by
    2 sigma_OS, the searched trim tries every pair of shifts, and the line trim also lets each slice
    between them move toward the centre, alternating single-slice changes with the grid of shifts until
    nothing improves. Each search keeps the highest SNDR of the specification's sine (amplitude sigma_OS
    about the median, see sine.py), computed from the thresholds without noise, among the choices whose
    span over the window reaches 30 codes, else 28, else the widest span, which the result then marks.
    The line trim first keeps the trimmed thresholds' median within one ladder step of the centre.
    gains gives the gain ratio of a slice on REFU and REFD (see checked_gains), 1 where unknown.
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

    # list the levels each line can reach
    up_options = line_options(tables, "UP", "UN", vcm)
    down_options = line_options(tables, "DP", "DN", vcm)
    up_levels = np.array([option[3] for option in up_options]) - measured_reference
    down_levels = np.array([option[3] for option in down_options]) - measured_reference
    up_shifts = up_levels + measured_reference - centre_reference
    down_shifts = down_levels + measured_reference - centre_reference
    plain = (int(np.argmin(np.abs(up_shifts - 2 * sigma))), int(np.argmin(np.abs(down_shifts + 2 * sigma))))

    # fold the five lowest up and the five highest down
    selects = np.zeros(SLICES, dtype=int)
    selects[order[:FOLD]] = 1
    selects[order[-FOLD:]] = 2
    search = LineSearch(measured, centred, gains, (up_levels, down_levels), centre, sigma, method == "line", plain)

    # search the shifts, and for the line trim the inner slices' lines too
    moves = 0
    if method == "plain":
        steps = plain
    else:
        movable = []
        if method == "line":
            movable = [(int(index), 1) for index in order[FOLD:SLICES // 2]]
            movable += [(int(index), 2) for index in order[SLICES // 2 + 1:SLICES - FOLD]]
        selects, steps, moves = search.search(selects, movable)

    # figures of the chosen trim
    effective = search.thresholds(selects, steps)
    inl_value, span_value = ramp_figures(effective, low, high)
    sndr_value = sine_sndr(effective, centre, sigma)
    names = ["C", "U", "D"]
    chosen = [names[select] for select in selects]
    sel_word = sum(SELECT_VALUES[select] << (2 * index) for index, select in enumerate(chosen))
    _, up_p, up_n, _ = up_options[steps[0]]
    _, down_p, down_n, _ = down_options[steps[1]]
    return TrimResult(
        method=method,
        codes={"CP": cp, "CN": cn, "UP": up_p, "UN": up_n, "DP": down_p, "DN": down_n},
        selects=tuple(chosen),
        sel_word=sel_word,
        thresholds_mv=tuple(float(value) for value in effective),
        centred_mv=tuple(float(value) for value in centred),
        median_mv=centre,
        sigma_os_mv=float(sigma),
        shifts_mv={"U": float(up_shifts[steps[0]]), "D": float(down_shifts[steps[1]])},
        steps={"U": steps[0], "D": steps[1]},
        inl_lsb=float(inl_value[0]),
        span_codes=int(span_value[0]),
        sndr_db=float(sndr_value[0]),
        trimmed_median_mv=float(np.median(effective)),
        span_short=bool(span_value[0] < MIN_SPAN),
        moves=moves,
    )


@dataclasses.dataclass(frozen=True)
class Rounds:
    final: TrimResult
    chosen_round: int
    rounds: tuple
    gains: dict
    bisections: tuple

    def as_dict(self):
        return dataclasses.asdict(self)


def line_codes(codes, line):
    """The two codes that set a line's differential, as the key of a bisection on it."""
    positive, negative = LINE_CODES[line]
    return int(codes[positive]), int(codes[negative])


def line_level(tables, codes, line, reference):
    """A line's differential at the codes less the reference, in mV."""
    positive, negative = LINE_CODES[line]
    return 1000 * (tables[positive][codes[positive]] - tables[negative][codes[negative]]) - reference


def measured_trim(predicted, trips, median_rule):
    """A candidate with every moved slice at its trip point measured at the candidate's codes, and its key."""
    effective = np.array(predicted.centred_mv)
    for index, trip in trips.items():
        effective[index] = trip
    low, high = predicted.median_mv - predicted.sigma_os_mv, predicted.median_mv + predicted.sigma_os_mv
    inl_value, span_value = ramp_figures(effective, low, high)
    sndr_value = float(sine_sndr(effective, predicted.median_mv, predicted.sigma_os_mv)[0])
    median = float(np.median(effective))
    scored = dataclasses.replace(predicted, thresholds_mv=tuple(float(value) for value in effective),
                                 inl_lsb=float(inl_value[0]), span_codes=int(span_value[0]), sndr_db=sndr_value,
                                 trimmed_median_mv=median, span_short=bool(span_value[0] < MIN_SPAN))
    excess = max(abs(median - predicted.median_mv) - MEDIAN_LIMIT_MV, 0.0) if median_rule else 0.0
    return scored, (round(excess, 6), -int(span_tier(scored.span_codes)), -round(sndr_value, 9))


def trim_rounds(thresholds_mv, measure, tables=None, method=DEFAULT_METHOD, rounds=ROUNDS, vcm=VCM,
                measured_codes=MEASURED_CODES, log=print):
    """The trim repeated with gain ratios measured on the moved slices, for at most `rounds` rounds.

    measure(codes, lines, expected) bisects the slices that lines maps to "U" or "D" at those codes and
    returns each one's trip point in mV, with expected giving the trim's prediction of each. A bisection
    is kept by slice, line and that line's codes, and a candidate is scored only with trip points measured
    at its own codes. Gain ratios depend on the codes, so the search can return to an earlier candidate
    or alternate between two; the rounds stop when a candidate needs no new bisection or after the last
    round, and the best candidate is taken. Every candidate is fully measured, so the chosen one is too.
    """
    measured = checked_thresholds(thresholds_mv)
    tables = checked_tables(tables if tables is not None else nominal_tables(vcm))
    if rounds < 1:
        raise TrimError(f"{rounds} rounds")
    reference = 1000 * (tables["CP"][measured_codes[0]] - tables["CN"][measured_codes[1]])
    known, gains, history = {}, {line: {} for line in SHIFTED_LINES}, []

    for number in range(1, rounds + 1):
        predicted = trim(measured, tables, gains, method, vcm, measured_codes)
        moved = {index: select for index, select in enumerate(predicted.selects) if select != "C"}
        keys = {index: (index, select, line_codes(predicted.codes, select)) for index, select in moved.items()}

        # bisect the moved slices not yet measured at these codes
        wanted = {index: moved[index] for index, key in keys.items() if key not in known}
        if wanted:
            found = measure(predicted.codes, wanted, {index: predicted.thresholds_mv[index] for index in wanted})
            for index in wanted:
                value = found.get(index) if isinstance(found, dict) else None
                if value is None or not math.isfinite(float(value)):
                    raise TrimError(f"round {number}: no trip point of slice {index} on REF{wanted[index]}")
                known[keys[index]] = float(value)

        # score the candidate on its own measurements
        trips = {index: known[key] for index, key in keys.items()}
        scored, key = measured_trim(predicted, trips, method == "line")
        history.append({"round": number, "trim": scored, "key": key, "predicted_sndr_db": predicted.sndr_db,
                        "predicted_span_codes": predicted.span_codes, "bisected": sorted(wanted)})
        log(f"trim: round {number}: {len(moved)} moved, {len(wanted)} bisected, shifts U {scored.shifts_mv['U']:+.1f} "
            f"D {scored.shifts_mv['D']:+.1f} mV, predicted SNDR {predicted.sndr_db:.2f} dB span {predicted.span_codes}, "
            f"measured SNDR {scored.sndr_db:.2f} dB span {scored.span_codes}")

        # gains for the next search from these measurements
        # A level within a ladder step of R_0 gives no gain, because the bisection's resolution would dominate it.
        for index, select in moved.items():
            level = line_level(tables, predicted.codes, select, reference)
            if abs(level) >= 1000 * TAP_STEP:
                gains[select][index] = float((trips[index] - measured[index]) / level)
        if not wanted:
            break

    # take the best fully measured candidate
    best = min(range(len(history)), key=lambda number: (history[number]["key"], number))
    final = history[best]["trim"]
    final_gains = {line: {} for line in SHIFTED_LINES}
    for index, select in enumerate(final.selects):
        if select != "C":
            level = line_level(tables, final.codes, select, reference)
            trip = known[(index, select, line_codes(final.codes, select))]
            final_gains[select][index] = float((trip - measured[index]) / level) if abs(level) > 1e-9 else 1.0
    records = tuple({"round": entry["round"], "codes": entry["trim"].codes, "selects": "".join(entry["trim"].selects),
                     "sndr_db": entry["trim"].sndr_db, "span_codes": entry["trim"].span_codes,
                     "predicted_sndr_db": entry["predicted_sndr_db"],
                     "predicted_span_codes": entry["predicted_span_codes"], "bisected": entry["bisected"]}
                    for entry in history)
    bisections = tuple({"slice": index, "line": line, "codes": list(codes), "trip_mv": value}
                       for (index, line, codes), value in sorted(known.items()))
    log(f"trim: round {history[best]['round']} taken, measured SNDR {final.sndr_db:.2f} dB, span {final.span_codes}"
        + (f", below {MIN_SPAN} codes, the widest span found" if final.span_short else ""))
    return Rounds(final=final, chosen_round=history[best]["round"], rounds=records, gains=final_gains,
                  bisections=bisections)


@dataclasses.dataclass(frozen=True)
class Requantization:
    entries: tuple
    median_mv: float
    lsb_mv: float
    saturated: tuple

    def as_dict(self):
        return dataclasses.asdict(self)


def requantization(thresholds_mv, sigma_os_mv, log=print):
    """The RQ table of n_H = 0..31 from the trimmed thresholds, in LSB/8 about their median.

    Entry n is the midpoint of the sorted thresholds t(n) and t(n + 1), and entries 0 and 31 lie half a mean
    step beyond t(1) and t(31). The LSB is 2 sigma_OS / 31. An entry beyond the 9-bit range saturates and
    is logged.
    """
    values = np.sort(checked_thresholds(thresholds_mv))
    if not isinstance(sigma_os_mv, (int, float)) or not math.isfinite(sigma_os_mv) or sigma_os_mv <= 0:
        raise TrimError(f"sigma_OS of {sigma_os_mv!r} mV")
    step = (values[-1] - values[0]) / (SLICES - 1)
    if step <= 0:
        raise TrimError("the thresholds have no spread")
    median = float(values[SLICES // 2])
    lsb = 2 * sigma_os_mv / SLICES

    # midpoints and the two end entries
    points = np.concatenate(([values[0] - step / 2], (values[:-1] + values[1:]) / 2, [values[-1] + step / 2]))
    scaled = RQ_FRACTION * (points - median) / lsb

    # round half up, then saturate
    rounded = np.floor(scaled + 0.5).astype(int)
    entries = np.clip(rounded, RQ_MIN, RQ_MAX)
    saturated = tuple(int(number) for number in np.flatnonzero(entries != rounded))
    for number in saturated:
        log(f"trim: RQ entry {number} at {scaled[number] / RQ_FRACTION:+.3f} LSB saturates at {entries[number]:+d}")
    return Requantization(entries=tuple(int(entry) for entry in entries), median_mv=median, lsb_mv=float(lsb),
                          saturated=saturated)

