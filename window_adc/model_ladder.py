"""Shift lines of the model's ladder."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import blocks, spice, trim

SHIFTED = {"U": ("UP", "UN", 1), "D": ("DP", "DN", -1)}


class LadderError(ValueError):
    pass


def shift_curves(tables, vcm):
    """REFU and REFD less REFC at codes 16/16, in mV, for every shift step the trim can choose."""
    centre = 1000 * (tables["CP"][16] - tables["CN"][16])
    curves = {}
    for line, (positive, negative, _) in SHIFTED.items():
        options = trim.line_options(tables, positive, negative, vcm)
        curves[line] = np.array([option[3] for option in options]) - centre
    return curves


def shift_figures(tables, vcm):
    """Reach and least step of each shifted line, each taken in its own direction.

    The reach is the largest shift toward the centre that the line can set, and the step is the least
    change of the shift from one step of the trim's grid to the next.
    """
    figures = {}
    for line, curve in shift_curves(tables, vcm).items():
        direction = SHIFTED[line][2]
        if curve.size < 2 or not np.all(np.isfinite(curve)):
            raise LadderError(f"REF{line} has no usable shift curve")
        figures[line] = {"reach_mv": float((direction * curve).max()), "step_mv": float((direction * np.diff(curve)).min())}
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model's ladder: reach and step of the shifted lines")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "ss"))
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    corner = spice.corner(args.corner)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "model_ladder" / corner.process)
    print(f"model_ladder: {corner.name}, taps through the muxes, runs in {folder}", flush=True)

    # read the taps through the muxes, as the model bench does
    tables = blocks.run_mux((corner.name, str(folder / "mux")))
    figures = shift_figures(tables, corner.param("vcm"))
    for line, found in figures.items():
        print(f"model_ladder: REF{line} reaches {found['reach_mv']:.2f} mV toward the centre, "
              f"least step {found['step_mv']:.3f} mV", flush=True)
    print(f"shift_reach_mv = {min(found['reach_mv'] for found in figures.values()):.3f}")
    print(f"shift_step_min_mv = {min(found['step_mv'] for found in figures.values()):.4f}")


if __name__ == "__main__":
    sys.exit(main())
