"""Buffer output impedance fit."""

import argparse
import sys

import numpy as np
from scipy.optimize import least_squares

from . import measure, thresholds

KEYS = ("r0", "l", "r_high", "r_c", "c_out")
LOW_HZ, HIGH_HZ = 1e6, 300e6


class FitError(ValueError):
    pass


def read_impedance(path):
    """Frequency and complex impedance from kick_zout's zout.txt (wrdata of v(out) for a 1 A test current)."""
    try:
        columns = measure.read_wrdata(path, ("real", "imaginary"))
    except measure.MeasureError as error:
        raise FitError(str(error)) from None
    frequency = columns["time"]
    if frequency.size < 10:
        raise FitError(f"{path} holds {frequency.size} frequencies, too few to fit")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError(f"{path} holds frequencies that do not rise")
    return frequency, columns["real"] + 1j * columns["imaginary"]


def impedance(fit, frequency):
    """(r0 + L) in parallel with r_high and with (r_c + c_out), as the threshold bench draws it."""
    omega = 2j * np.pi * np.asarray(frequency)
    inductive = fit["r0"] + omega * fit["l"]
    capacitive = fit["r_c"] + 1 / (omega * fit["c_out"])
    return 1 / (1 / inductive + 1 / fit["r_high"] + 1 / capacitive)


def in_band(frequency):
    return (frequency >= LOW_HZ * (1 - 1e-9)) & (frequency <= HIGH_HZ * (1 + 1e-9))


def worst_error(fit, frequency, measured):
    inside = in_band(frequency)
    return float(np.max(np.abs(impedance(fit, frequency[inside]) / measured[inside] - 1)))


def fit_network(frequency, measured, start):
    """The five elements that fit the measured impedance from 1 to 300 MHz, by least relative error."""
    inside = in_band(frequency)
    if np.count_nonzero(inside) < 10:
        raise FitError("fewer than 10 frequencies between 1 and 300 MHz")
    frequency, measured = frequency[inside], measured[inside]

    def residual(logs):
        error = impedance(dict(zip(KEYS, np.exp(logs))), frequency) / measured - 1
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, np.log([start[key] for key in KEYS]), xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise FitError(f"the fit did not converge: {result.message}")
    return {key: float(value) for key, value in zip(KEYS, np.exp(result.x))}


def rounded(fit):
    return {"r0": round(fit["r0"], 1), "l": float(f"{fit['l']:.4g}"), "r_high": round(fit["r_high"], 0),
            "r_c": round(fit["r_c"], 0), "c_out": float(f"{fit['c_out']:.4g}")}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the threshold bench's buffer network to kick_zout's impedance")
    parser.add_argument("files", nargs="+", help="PROCESS=PATH of each corner's zout.txt, for example tt=zout.txt")
    args = parser.parse_args(argv)
    fits = {}
    try:
        for item in args.files:
            process, _, path = item.partition("=")
            if process not in thresholds.BUFFER_FIT or not path:
                raise FitError(f"{item!r} is not PROCESS=PATH with a process of {sorted(thresholds.BUFFER_FIT)}")
            frequency, measured = read_impedance(path)
            fit = rounded(fit_network(frequency, measured, thresholds.BUFFER_FIT[process]))
            before = worst_error(thresholds.BUFFER_FIT[process], frequency, measured) * 100
            after = worst_error(fit, frequency, measured) * 100
            print(f"zout_fit: {process} worst error {before:.2f}% with the fit in use, {after:.2f}% refitted", flush=True)
            fits[process] = fit
    except FitError as error:
        print(f"zout_fit: {error}", file=sys.stderr)
        return 1

    # print the lines for thresholds.BUFFER_FIT
    for process, fit in fits.items():
        print(f'    "{process}": {{"r0": {fit["r0"]}, "l": {fit["l"]:.4g}, "r_high": {fit["r_high"]}, '
              f'"r_c": {fit["r_c"]}, "c_out": {fit["c_out"] * 1e15:.4g}e-15}},')
    return 0


if __name__ == "__main__":
    sys.exit(main())
