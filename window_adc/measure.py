"""Figures from simulated waveforms."""

import math
import re
from pathlib import Path

import numpy as np

MAX_CODE = 31
SETTLE_TAIL = 5
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class MeasureError(ValueError):
    pass


def numbers(values, name, minimum=1):
    """A finite float array from a plain sequence, at least minimum long."""
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(list(values), dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} is not a flat sequence")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} samples, needs {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def codes(values, name="n_H", minimum=1):
    """Output codes as integers 0..31."""
    array = numbers(values, name, minimum)
    rounded = np.rint(array)
    if np.any(np.abs(array - rounded) > 1e-6) or np.any(rounded < 0) or np.any(rounded > MAX_CODE):
        raise MeasureError(f"{name} holds a value that is not a code 0..{MAX_CODE}")
    return rounded.astype(int)


def span_codes(n_h):
    """Maximum minus minimum of n_H over the ramp."""
    values = codes(n_h, minimum=2)
    return int(values.max() - values.min())


def code_drops(n_h):
    """Sum of the decreases of n_H over a rising ramp."""
    steps = np.diff(codes(n_h, minimum=2))
    return int(-steps[steps < 0].sum())


def flip_point(ramp, bits):
    """The ramp input where a slice's DOUT goes high and stays high, midway between the two samples."""
    inputs = numbers(ramp, "ramp", 2)
    levels = numbers(bits, "DOUT", 2)
    if inputs.size != levels.size:
        raise MeasureError(f"ramp has {inputs.size} samples and DOUT {levels.size}")
    if np.any((levels != 0) & (levels != 1)):
        raise MeasureError("DOUT holds a value that is not 0 or 1")
    if levels[-1] != 1:
        raise MeasureError("DOUT never ends high on the ramp")
    low = np.flatnonzero(levels == 0)
    if low.size == 0:
        raise MeasureError("DOUT is high from the first sample; the ramp starts above the trip point")
    last = low[-1]
    return float((inputs[last] + inputs[last + 1]) / 2)


def flip_points(ramp, dout_bits):
    """Flip points of every slice, from a sequence of per-slice DOUT sequences."""
    if dout_bits is None or len(dout_bits) == 0:
        raise MeasureError("no DOUT sequences")
    return [flip_point(ramp, bits) for bits in dout_bits]


def flip_distances(flips, trips):
    """Per-slice flip point minus bisected trip point, and the largest magnitude with its slice."""
    flip_values = numbers(flips, "flip points")
    trip_values = numbers(trips, "trip points")
    if flip_values.size != trip_values.size:
        raise MeasureError(f"{flip_values.size} flip points against {trip_values.size} trip points")
    distances = flip_values - trip_values
    worst = int(np.argmax(np.abs(distances)))
    return [float(value) for value in distances], float(abs(distances[worst])), worst


def gain_ratios(moved, centre, shifts):
    """(t_moved - t_centre) / shift for each moved slice, from mappings of slice to mV."""
    if not moved:
        raise MeasureError("no moved slices")
    ratios = {}
    for index, value in moved.items():
        if index not in centre or index not in shifts:
            raise MeasureError(f"slice {index} lacks its centre threshold or its shift")
        shift = float(shifts[index])
        trip_moved, trip_centre = float(value), float(centre[index])
        if not all(math.isfinite(number) for number in (shift, trip_moved, trip_centre)):
            raise MeasureError(f"slice {index} has a value that is not finite")
        if abs(shift) < 1e-9:
            raise MeasureError(f"slice {index} has no shift")
        ratios[index] = (trip_moved - trip_centre) / shift
    return ratios


def mean_current(times, currents, start, stop):
    """Trapezoidal mean of a current over start..stop, with the ends interpolated."""
    time = numbers(times, "time", 2)
    current = numbers(currents, "current", 2)
    if time.size != current.size:
        raise MeasureError(f"{time.size} times against {current.size} currents")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g}..{stop:g} s lies outside the samples {time[0]:g}..{time[-1]:g} s")
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_current = np.interp(window_time, time, current)
    area = np.sum((window_current[1:] + window_current[:-1]) / 2 * np.diff(window_time))
    return float(area / (stop - start))


def settled_codes(n_h, after, pattern=1, tail=SETTLE_TAIL):
    """The settled code of each level of the input's pattern: the median of its last `tail` samples after release."""
    level = np.arange(len(n_h)) % pattern
    return [float(np.median(np.asarray(n_h)[after & (level == index)][-tail:])) for index in range(pattern)]


def wake_ns(times, n_h, valid, release, settled=None, tail=SETTLE_TAIL, pattern=1):
    """Time in ns from PD release to the first VALID code after which n_H stays within 1 code of the settled code.

    The input may repeat a pattern of `pattern` levels, one a sample; each level then has its own settled
    code, the median of its last `tail` samples, or `settled` gives them, one a level in sample order.
    Returns the wake time and the count of early valid codes, VALID samples after release whose code lies
    outside that band.
    """
    time = numbers(times, "time", 2)
    values = codes(n_h, minimum=2)
    flags = numbers(valid, "VALID", 2)
    if not time.size == values.size == flags.size:
        raise MeasureError(f"{time.size} times, {values.size} codes and {flags.size} VALID samples")
    if np.any((flags != 0) & (flags != 1)):
        raise MeasureError("VALID holds a value that is not 0 or 1")
    if int(pattern) != pattern or pattern < 1:
        raise MeasureError(f"an input pattern of {pattern} levels")
    pattern = int(pattern)
    after = time > release
    if after.sum() < tail * pattern:
        raise MeasureError(f"fewer than {tail * pattern} samples after the release")

    # each sample's level in the pattern, and that level's settled code
    level = np.arange(values.size) % pattern
    if settled is None:
        settled = settled_codes(values, after, pattern, tail)
    settled = numbers(np.atleast_1d(settled), "settled code", pattern)
    if settled.size != pattern:
        raise MeasureError(f"{settled.size} settled codes for a pattern of {pattern} levels")
    within = np.abs(values - settled[level]) <= 1
    stays = np.flip(np.cumprod(np.flip(within))).astype(bool)
    # The settled codes must hold over the whole tail they come from, or the run is too short to tell.
    if not stays[-tail * pattern:].all():
        raise MeasureError(f"the code is not settled over the last {tail * pattern} samples")
    candidates = np.flatnonzero(after & (flags == 1) & stays)
    if candidates.size == 0:
        raise MeasureError("no valid code settles after the release")
    early = int(np.sum(after & (flags == 1) & ~within))
    return float((time[candidates[0]] - release) * 1e9), early


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as arrays: time, then one per name.

    Takes both the default layout (a time column before every vector) and wr_singlescale, with or
    without the wr_vecnames header.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no wrdata file {path}")
    names = list(names)
    if not names:
        raise MeasureError("no vector names asked for")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            if number == 1 and not rows:
                continue
            raise MeasureError(f"{path}:{number}: unparsed line {line.strip()[:60]!r}") from None
    if not rows:
        raise MeasureError(f"{path} holds no samples")
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise MeasureError(f"{path} has rows of {sorted(widths)} columns")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")

    # tell the paired layout by its repeated time columns
    columns = table.shape[1]
    paired = columns % 2 == 0 and all(np.array_equal(table[:, 0], table[:, column]) for column in range(2, columns, 2))
    values = table[:, 1::2] if paired else table[:, 1:]
    if values.shape[1] != len(names):
        raise MeasureError(f"{path} holds {values.shape[1]} vectors, not the {len(names)} asked for")
    result = {"time": table[:, 0]}
    for index, name in enumerate(names):
        result[name] = values[:, index]
    return result


def read_figures(path, *names):
    """Figures printed as name = number in an ngspice log; each name asked for must be there."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no log {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"{path} has no figure {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def sample_codes(data, names, times, threshold, width=5):
    """Codes as unsigned integers at the given times, from the width bit waveforms named MSB first (n_H by default)."""
    if len(names) != width:
        raise MeasureError(f"a code of {width} bits needs {width} bit names, MSB first")
    time = numbers(data["time"], "time", 2)
    result = np.zeros(len(times), dtype=int)
    for name in names:
        if name not in data:
            raise MeasureError(f"no waveform {name}")
        levels = np.interp(times, time, data[name]) > threshold
        result = result * 2 + levels
    return result


def ramp_flips(ramp, dout_bits, trips):
    """Flip point minus trip point of every slice whose trip lies more than a step inside the ramp.

    A slice that never flips on the ramp, low at its end or high throughout, counts as missing by the
    ramp's whole span, with the sign of the side it stays on, and is marked as not flipped. Returns
    (slice, distance, flipped) tuples, the largest magnitude and its slice, and the slices left out at
    the ends.
    """
    inputs = numbers(ramp, "ramp", 3)
    trip_values = numbers(trips, "trip points")
    if np.any(np.diff(inputs) <= 0):
        raise MeasureError("the ramp does not rise")
    if dout_bits is None or len(dout_bits) != trip_values.size:
        raise MeasureError("need one DOUT sequence for each trip point")
    step = float(np.mean(np.diff(inputs)))
    span = float(inputs[-1] - inputs[0])
    found, skipped = [], []
    for index, (bits, trip) in enumerate(zip(dout_bits, trip_values)):
        if not inputs[0] + step < trip < inputs[-1] - step:
            skipped.append(index)
            continue
        levels = numbers(bits, "DOUT", inputs.size)
        if levels.size != inputs.size or np.any((levels != 0) & (levels != 1)):
            raise MeasureError(f"slice {index} has a garbled DOUT sequence")
        if levels[-1] != 1:
            found.append((index, span, False))
        elif np.all(levels == 1):
            found.append((index, -span, False))
        else:
            found.append((index, flip_point(inputs, levels) - float(trip), True))
    if not found:
        raise MeasureError("no slice's trip point lies inside the ramp")
    worst = max(found, key=lambda item: abs(item[1]))
    return found, abs(worst[1]), worst[0], skipped
