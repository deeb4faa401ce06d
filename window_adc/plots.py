"""Datasheet plots from a run's outputs."""

import argparse
import json
import math
import sys
import textwrap
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from . import datasheet, measure, wake

ROOT = datasheet.ROOT
CONFIGURATION = ROOT / "signoff" / "adc.toml"
FOLDER = ROOT / "doc"
CAPTIONS = "datasheet_plots.rst"
COMMAND = "python3 -m window_adc.plots"
PICTURES = {"ramp": "datasheet_ramp.png", "wake": "datasheet_wake.png", "sndr": "datasheet_sndr.png",
            "sndr_amplitude": "datasheet_sndr_amplitude.png"}
SNDR_LIMIT_DB = 19
MAX_CODE = measure.MAX_CODE
WIDTH_IN = 6.0
DPI = 100
# PD is held at the supply until its release, so its level then gives the supply of the run
SUPPLY_RANGE = (1.0, 1.4)
SERIES = {"line": "line-choice trim", "searched": "fold, searched shifts", "plain": "plain fold",
          "one_reference": "one reference"}
RQ_SERIES = "line-choice trim, RQ"


class PlotError(ValueError):
    pass


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no file {path}")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PlotError(f"{path} is not JSON: {error}") from None


def number_list(data, key, path, length=None):
    """A list of finite numbers under key, of the given length if one is given."""
    values = data.get(key) if isinstance(data, dict) else None
    if not isinstance(values, list) or not values:
        raise PlotError(f"{path}: no list {key}")
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in values):
        raise PlotError(f"{path}: {key} holds a value that is not a finite number")
    if length is not None and len(values) != length:
        raise PlotError(f"{path}: {key} has {len(values)} values, not {length}")
    return np.array(values, dtype=float)


def code_list(data, key, path, length):
    codes = number_list(data, key, path, length)
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes > MAX_CODE):
        raise PlotError(f"{path}: {key} holds a value that is not a code from 0 to {MAX_CODE}")
    return codes.astype(int)


def read_ramp(path):
    """Inputs, transistor codes, the model's codes (None if absent) and the corner and seed of a ramp.json."""
    data = read_json(path)
    inputs = number_list(data, "inputs_mv", path)
    if inputs.size < 2:
        raise PlotError(f"{path}: fewer than two ramp steps")
    n_h = code_list(data, "n_h", path, inputs.size)
    model = code_list(data, "model_n_h", path, inputs.size) if "model_n_h" in data else None
    trim = data.get("trim") if isinstance(data.get("trim"), dict) else {}
    return {"inputs_mv": inputs, "n_h": n_h, "model_n_h": model,
            "corner": trim.get("corner", Path(path).parent.name), "seed": trim.get("seed")}


def read_model(path):
    """The model bench's SNDR of every seed, by trim or reference, with its corner."""
    data = read_json(path)
    if not isinstance(data, dict) or not isinstance(data.get("corner"), str):
        raise PlotError(f"{path}: no corner")
    seeds = data.get("seeds")
    if isinstance(seeds, list) and seeds and all(isinstance(seed, int) for seed in seeds):
        numbers = np.array(seeds)
    elif isinstance(seeds, int) and not isinstance(seeds, bool) and seeds > 0:
        numbers = np.arange(1, seeds + 1)
    else:
        raise PlotError(f"{path}: seeds is neither a count nor a list of seeds")
    sndr = data.get("sndr_db")
    if not isinstance(sndr, dict):
        raise PlotError(f"{path}: no sndr_db")
    missing = [key for key in ("line", "one_reference") if key not in sndr]
    if missing:
        raise PlotError(f"{path}: sndr_db has no {', '.join(missing)}")
    unknown = sorted(set(sndr) - set(SERIES))
    if unknown:
        raise PlotError(f"{path}: unknown series {', '.join(unknown)} in sndr_db")
    series = {key: number_list(sndr, key, path, numbers.size) for key in SERIES if key in sndr}
    number_list(data, "sigma_os_mv", path, numbers.size)
    noise = data.get("noise_mv")
    if not isinstance(noise, (int, float)) or isinstance(noise, bool) or not math.isfinite(noise):
        raise PlotError(f"{path}: noise_mv is not a number")
    sweep = read_sweep(data["amplitude_sweep"], path, numbers.size) if "amplitude_sweep" in data else None
    rq = number_list(data, "sndr_rq_db", path, numbers.size) if "sndr_rq_db" in data else None
    return {"corner": data["corner"], "seeds": numbers, "series": series, "noise_mv": float(noise), "sweep": sweep,
            "rq": rq}


def read_sweep(sweep, path, seeds):
    """Amplitudes in sigma_OS and the median over the seeds of the SNDR of n_H and of RQ at each."""
    if not isinstance(sweep, dict):
        raise PlotError(f"{path}: amplitude_sweep is not a record")
    amplitudes = number_list(sweep, "amplitudes_sigma", path)
    if np.any(amplitudes <= 0) or np.any(np.diff(amplitudes) <= 0):
        raise PlotError(f"{path}: the sweep's amplitudes do not rise from above zero")
    medians = {}
    for key in ("n_h_db", "rq_db"):
        rows = sweep.get(key)
        if not isinstance(rows, list) or len(rows) != amplitudes.size:
            raise PlotError(f"{path}: amplitude_sweep has no {key} row for each of {amplitudes.size} amplitudes")
        values = [number_list({key: row}, key, path, seeds) for row in rows]
        medians[key] = np.median(np.array(values), axis=1)
    return {"amplitudes": amplitudes, "n_h": medians["n_h_db"], "rq": medians["rq_db"]}


def wake_supply(data, release):
    """The supply of a wake run, from PD's level before its release."""
    before = data["pd"][data["time"] < release]
    if before.size == 0:
        raise PlotError("no sample before the PD release")
    level = float(np.median(before))
    if not SUPPLY_RANGE[0] <= level <= SUPPLY_RANGE[1]:
        raise PlotError(f"PD sits at {level:.3f} V before its release, not at a supply")
    return level


def read_wake(folder):
    """Waveforms of a wake run in ns from the release, with n_H decoded, and the bench's wake figures."""
    folder = Path(folder)
    try:
        release = measure.read_figures(folder / "run.log", "release_ns")["release_ns"] * 1e-9
        data = measure.read_wrdata(folder / "wake.txt", ["clock", "pd", "inp", "inn", *wake.BITS, "valid"])
        supply = wake_supply(data, release)
        wake_time, early, settled, _, _ = wake.wake_figures(folder, supply)
    except measure.MeasureError as error:
        raise PlotError(f"{folder}: {error}") from None
    half = supply / 2
    n_h = np.zeros(data["time"].size, dtype=int)
    for bit in wake.BITS:
        n_h = n_h * 2 + (data[bit] > half)
    return {"time_ns": (data["time"] - release) * 1e9, "n_h": n_h, "valid": (data["valid"] > half).astype(int),
            "wake_ns": wake_time, "early": early, "settled": settled, "supply": supply, "corner": folder.name}


def figure(rows):
    fig = Figure(figsize=(WIDTH_IN, 0.6 + 2.2 * rows))
    return fig, fig.subplots(rows, 1, squeeze=False, sharex=True)


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI, bbox_inches="tight")
    print(f"plots: wrote {path}", flush=True)


def plot_ramp(ramps, path):
    fig, axes = figure(len(ramps))
    for axis, ramp in zip(axes[:, 0], ramps):
        axis.step(ramp["inputs_mv"], ramp["n_h"], where="mid", color="tab:blue", label="transistors")
        if ramp["model_n_h"] is not None:
            axis.step(ramp["inputs_mv"], ramp["model_n_h"], where="mid", color="tab:orange", linestyle="--",
                      label="model")
        else:
            axis.text(0.98, 0.06, "model codes not in this output", transform=axis.transAxes, ha="right",
                      fontsize=8, color="0.4")
        axis.set_ylim(-1, MAX_CODE + 1)
        axis.set_ylabel("n_H")
        axis.set_title(ramp["corner"] + (f", seed {ramp['seed']}" if ramp["seed"] is not None else ""), fontsize=9)
        axis.legend(loc="upper left", fontsize=8)
        axis.grid(alpha=0.3)
    axes[-1, 0].set_xlabel("differential input (mV)")
    save(fig, path)


def plot_wake(runs, path):
    fig, axes = figure(len(runs))
    for axis, run in zip(axes[:, 0], runs):
        axis.plot(run["time_ns"], run["n_h"], color="tab:blue", label="n_H")
        axis.set_ylim(-1, MAX_CODE + 1)
        axis.set_ylabel("n_H")
        for code in run["settled"]:
            axis.axhspan(code - 1, code + 1, color="tab:green", alpha=0.15)
        axis.axvline(0, color="0.3", linestyle=":", label="PD release")
        axis.axvline(run["wake_ns"], color="tab:red", linestyle="--", label=f"wake {run['wake_ns']:.1f} ns")
        valid = axis.twinx()
        valid.plot(run["time_ns"], run["valid"], color="tab:purple", linewidth=1)
        valid.set_ylim(-0.1, 3.5)
        valid.set_yticks([0, 1])
        valid.set_ylabel("VALID", color="tab:purple")
        axis.set_title(run["corner"], fontsize=9)
        axis.legend(loc="upper left", fontsize=8)
        axis.grid(alpha=0.3)
    axes[-1, 0].set_xlabel("time from PD release (ns)")
    save(fig, path)


def plot_sndr(model, path):
    fig, axes = figure(1)
    axis = axes[0, 0]
    markers = {"line": "o", "searched": "D", "plain": "s", "one_reference": "x"}
    for key, values in model["series"].items():
        axis.plot(model["seeds"], values, linestyle="none", marker=markers[key], markersize=4, label=SERIES[key])
    if model.get("rq") is not None:
        axis.plot(model["seeds"], model["rq"], linestyle="none", marker="^", markersize=4, label=RQ_SERIES)
    axis.axhline(SNDR_LIMIT_DB, color="tab:red", linestyle="--", label=f"limit {SNDR_LIMIT_DB} dB")
    axis.set_xlabel("seed")
    axis.xaxis.set_major_locator(MaxNLocator(integer=True))
    axis.set_ylabel("SNDR (dB)")
    axis.set_title(f"model at {model['corner']}, noise {model['noise_mv']:g} mV", fontsize=9)
    axis.legend(fontsize=8, ncol=5, loc="upper center", bbox_to_anchor=(0.5, -0.25))
    axis.grid(alpha=0.3)
    save(fig, path)


def plot_sndr_amplitude(model, path):
    fig, axes = figure(1)
    axis = axes[0, 0]
    sweep = model["sweep"]
    axis.plot(sweep["amplitudes"], sweep["n_h"], marker="o", markersize=4, label="n_H")
    axis.plot(sweep["amplitudes"], sweep["rq"], marker="s", markersize=4, label="RQ")
    axis.axhline(SNDR_LIMIT_DB, color="tab:red", linestyle="--", label=f"limit {SNDR_LIMIT_DB} dB")
    axis.set_xlabel("amplitude (sigma_OS)")
    axis.set_ylabel("median SNDR (dB)")
    axis.set_title(f"model at {model['corner']}, median of {model['seeds'].size} seeds, noise {model['noise_mv']:g} mV",
                   fontsize=9)
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(alpha=0.3)
    save(fig, path)


def caption(text):
    return textwrap.wrap(text, datasheet.WIDTH, initial_indent="   ", subsequent_indent="   ", break_on_hyphens=False)


def captions(label, made, sources):
    """doc/datasheet_plots.rst: each plot with a caption that names its run, or why it is not there."""
    lines = [f".. Generated by ``{COMMAND}``. Edit the script, not this file.", ""]
    label = datasheet.escape(label)
    if "ramp" in made:
        ramps = made["ramp"]
        without = [ramp["corner"] for ramp in ramps if ramp["model_n_h"] is None]
        note = (f" The model's codes are not in this run's output at {', '.join(without)}, so only the transistors"
                " are drawn there." if without else " The dashed line is the model with the same seed.")
        lines += [f".. figure:: {PICTURES['ramp']}", "   :alt: n_H against the input on the trimmed ramp", "",
                  *caption(f"n_H of the trimmed macro on the 40-cycle ramp across plus and minus sigma_OS, on"
                           f" transistors with the {sources['ramp']} (run: {label}).{note}"), ""]
    else:
        lines += ["The plot of n_H on the trimmed ramp was not made, because no ramp output was given.", ""]
    if "wake" in made:
        lines += [f".. figure:: {PICTURES['wake']}", "   :alt: n_H and VALID after the PD release", "",
                  *caption(f"n_H and VALID after the PD release, on transistors with the {sources['wake']} (run:"
                           f" {label}). The green bands are the settled codes plus and minus 1 code, and the"
                           " dashed line is the wake time."), ""]
    else:
        lines += ["The wake-up plot was not made, because no wake output was given.", ""]
    if "sndr" in made:
        model = made["sndr"]
        lines += [f".. figure:: {PICTURES['sndr']}", "   :alt: SNDR of each seed with and without the technique", "",
                  *caption(f"SNDR at 1 MHz and an amplitude of sigma_OS of each of {model['seeds'].size} seeds,"
                           f" from the model at {model['corner']} (run: {label}), with three references after"
                           f" each trim and with one reference"
                           + (", and of the re-quantized code RQ after the line-choice trim" if model.get("rq") is not None else "")
                           + f". The dashed line is the specification's {SNDR_LIMIT_DB} dB."), ""]
    else:
        lines += ["The SNDR plot of the seeds was not made, because no model output was given.", ""]
    if "sndr_amplitude" in made:
        model = made["sndr_amplitude"]
        lines += [f".. figure:: {PICTURES['sndr_amplitude']}", "   :alt: SNDR against the amplitude with and without RQ",
                  "",
                  *caption(f"Median SNDR at 1 MHz of {model['seeds'].size} seeds against the sine's amplitude, from"
                           f" the model at {model['corner']} with noise (run: {label}), of n_H and of the"
                           " re-quantized code RQ of the same samples. The dashed line is the specification's"
                           f" {SNDR_LIMIT_DB} dB at an amplitude of sigma_OS."), ""]
    elif "sndr" in made:
        lines += ["The SNDR plot against the amplitude was not made, because the model output holds no sweep.", ""]
    else:
        lines += ["The SNDR plot against the amplitude was not made, because no model output was given.", ""]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a run's outputs")
    parser.add_argument("--label", required=True, help='the run, for example "signoff run of commit 1234abc, CI"')
    parser.add_argument("--ramp", nargs="+", default=[], help="ramp.json of the ramp bench, one a corner")
    parser.add_argument("--wake", nargs="+", default=[], help="run folders of the wake bench, one a corner")
    parser.add_argument("--model", help="model.json of the model bench")
    parser.add_argument("--configuration", default=str(CONFIGURATION), help="the configuration that ran the benches")
    parser.add_argument("--out", default=str(FOLDER))
    args = parser.parse_args(argv)
    if not args.label.strip():
        parser.error("the label is empty")
    if not (args.ramp or args.wake or args.model):
        parser.error("no output to plot")

    out = Path(args.out)
    made, sources = {}, {}
    try:
        config = datasheet.configuration(args.configuration)
        if args.ramp:
            print(f"plots: ramp from {' '.join(args.ramp)}", flush=True)
            made["ramp"] = [read_ramp(path) for path in args.ramp]
            sources["ramp"] = datasheet.bench_source(config, "ramp") or "ramp bench"
            plot_ramp(made["ramp"], out / PICTURES["ramp"])
        if args.wake:
            print(f"plots: wake-up from {' '.join(args.wake)}", flush=True)
            made["wake"] = [read_wake(folder) for folder in args.wake]
            sources["wake"] = datasheet.bench_source(config, "wake") or "wake bench"
            plot_wake(made["wake"], out / PICTURES["wake"])
        if args.model:
            print(f"plots: SNDR from {args.model}", flush=True)
            made["sndr"] = read_model(args.model)
            plot_sndr(made["sndr"], out / PICTURES["sndr"])
            if made["sndr"]["sweep"] is not None:
                made["sndr_amplitude"] = made["sndr"]
                plot_sndr_amplitude(made["sndr_amplitude"], out / PICTURES["sndr_amplitude"])
            else:
                print(f"plots: {args.model} holds no amplitude sweep", flush=True)
        for name, picture in PICTURES.items():
            if name not in made and (out / picture).exists():
                print(f"plots: removing {out / picture}, which this run does not make", flush=True)
                (out / picture).unlink()
    except (PlotError, datasheet.DatasheetError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    (out / CAPTIONS).write_text(captions(args.label, made, sources))
    print(f"plots: wrote {out / CAPTIONS}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
