"""Reference line levels against ladder code."""

from pathlib import Path

import numpy as np

from . import mismatch, spice

LINES = ("CP", "CN", "UP", "UN", "DP", "DN")
CODES = 32
BUFFERS = {f"xbuf{line.lower()}": f"buffer_{line.lower()}" for line in LINES}


def code_nodes(line):
    return [f"code_{line.lower()}{bit}" for bit in range(4, -1, -1)]


def levels_deck(corner, seed, buffers=True):
    """Ladder, bias and the six buffers at DC, stepped through every code.

    Without buffers the deck prints each mux output instead (mux_LINE_CODE), which at DC is the voltage
    of the tap that the mux selects, because a buffer input draws no current.
    """
    vdd = corner.vdd
    nodes = " ".join(node for line in LINES for node in code_nodes(line))
    title = "* reference levels" if buffers else "* ladder taps through the muxes"
    lines = [title, spice.header(corner), spice.cells(corner, extra=())]

    # reference, supply and the blocks
    lines += [f"vdd vdd 0 {vdd:g}", f"vref vref 0 {corner.param('vref'):g}", "vpd pd 0 0",
              "xbias pd vbn vdd 0 bias",
              f"xladder vref pd {nodes} tcp tcn tup tun tdp tdn vdd 0 ladder"]
    for line in LINES:
        name = line.lower()
        if buffers:
            lines.append(f"xbuf{name} t{name} ref{name} ref{name} vbn pd vdd 0 refbuf")
        lines += [f"v{node} {node} 0 dc 0" for node in code_nodes(line)]

    # step every line through its codes together
    lines += [".control"]
    if buffers:
        lines.append(mismatch.alter_lines(seed, BUFFERS).rstrip())
    prefix, output = ("level", "ref") if buffers else ("mux", "t")
    for code in range(CODES):
        for line in LINES:
            for bit, node in zip(range(4, -1, -1), code_nodes(line)):
                lines.append(f"alter v{node} dc = {vdd * ((code >> bit) & 1):g}")
        lines.append("op")
        for line in LINES:
            name = f"{prefix}_{line.lower()}_{code}"
            lines.append(f"let {name} = v({output}{line.lower()})")
            lines.append(f"echo {name} = $&{name}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(corner, seed, folder):
    """Buffer output in volts for each line and code, from the mux run and one DC sweep of the seed's buffers.

    The tables are also written as level_LINE_CODE figures to levels.log, where the crossings read them.
    """
    from . import blocks
    folder = Path(folder)
    mux = blocks.run_mux((corner.name, str(folder)))
    inputs, curves = blocks.run_sweep((corner.name, (seed,), str(folder)))
    table = blocks.seed_tables(mux, inputs, curves, seed)

    # record the tables before the check, so that a failing line can still be read
    lines = [f"* reference levels of seed {seed} at {corner.name}, from the mux run and the buffer sweep"]
    lines += [f"level_{line.lower()}_{code} = {table[line][code]:.9g}" for line in LINES for code in range(CODES)]
    (folder / "levels.log").write_text("\n".join(lines) + "\n")
    check(table, corner)
    return table


def operating_points(corner, seed, folder):
    """The same tables from 32 operating points of the ladder, bias and six buffers together."""
    text = spice.run(levels_deck(corner, seed), folder, "levels")
    names = [f"level_{line.lower()}_{code}" for line in LINES for code in range(CODES)]
    found = spice.values(text, *names)
    table = {line: np.array([found[f"level_{line.lower()}_{code}"] for code in range(CODES)]) for line in LINES}
    check(table, corner)
    return table


def check(table, corner):
    """Each line must step monotonically by about 2 mV a code, in its own direction."""
    directions = {"CP": 1, "CN": 1, "UP": 1, "UN": -1, "DP": -1, "DN": 1}
    for line, values in table.items():
        steps = np.diff(values) * directions[line] * 1000
        if len(values) != CODES or not np.all(np.isfinite(values)):
            raise spice.SpiceError(f"line {line} has no level for every code")
        if steps.min() < 0.5 or steps.max() > 4:
            raise spice.SpiceError(f"line {line} steps from {steps.min():.2f} to {steps.max():.2f} mV a code at {corner.name}")
