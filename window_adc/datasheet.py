"""Datasheet rows from the sign-off reports."""

import argparse
import csv
import dataclasses
import json
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

from . import spice

ROOT = spice.ROOT
CONFIGURATIONS = [ROOT / "signoff" / "adc.toml", ROOT / "signoff" / "slice.toml", ROOT / "signoff" / "refbuf.toml"]
REPORTS = ROOT / "build" / "signoff"
DOCUMENT = ROOT / "doc" / "datasheet_rows.rst"
COMMAND = "python3 -m window_adc.datasheet"
WIDTH = 110

# benches whose figures no netlist view describes
BENCH_SOURCES = {"model": "model", "logic_bench": "RTL", "logic_reset": "RTL", "logic_flow": "OpenROAD flow"}
# rows that compare the model with their bench's transistors
MODEL_AGAINST = {"model_agreement"}

GROUPS = [
    ("Conversion", ["ramp", "model", "model_ladder"]),
    ("Input drive", ["input_drive"]),
    ("Comparator slice", ["resolve"]),
    ("References and bias", ["refbuf_ac", "refbuf_dc", "kick_zout", "ladder_settle", "bias_start"]),
    ("Power-down and wake-up", ["pd_current", "wake", "wake_early"]),
    ("Logic", ["logic_bench", "logic_reset", "logic_flow"]),
]
OTHER_GROUP = "Other rows"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(?P<corner>\w+)(?: sample (?P<sample>\d+)|, (?P<statistic>[^,]+))?$")
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>\w+), (?P<state>met|missed|not measured)\b")
STRETCH_TABLE = re.compile(r"^(?P<state>met|missed|not measured)\b.*\(stretch\)$")


class DatasheetError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    stretch: bool
    corners: tuple
    samples: int
    project: bool

    @property
    def bench(self):
        return self.figure.split(".")[0]


@dataclasses.dataclass(frozen=True)
class Configuration:
    name: str
    path: Path
    corners: dict
    rows: list
    benches: dict
    cells: set
    drawn: set


@dataclasses.dataclass(frozen=True)
class Value:
    row: str
    corner: str
    sample: int | None
    statistic: str | None
    value: float
    unit: str


@dataclasses.dataclass(frozen=True)
class Result:
    row: Row
    source: str
    state: str
    reason: str
    cells: dict


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no configuration {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def as_list(value):
    if value is None:
        return []
    return [value] if isinstance(value, str) else list(value)


def configuration(path):
    """Corners, rows, benches and cells of a configuration and the files that it includes."""
    path = Path(path)
    own = read_toml(path)
    parts = [(read_toml(ROOT / name), False) for name in as_list(own.get("include"))] + [(own, True)]
    corners, rows, benches, cells, drawn = {}, [], {}, set(), set()
    for part, project in parts:
        for corner in part.get("corner", []):
            corners[corner["name"]] = corner.get("process", "")
        for bench in part.get("bench", []):
            benches[bench["name"]] = bench
        library = part.get("library", {})
        cells.update(library.get("cells", []))
        if "layout" in library:
            drawn.update(library.get("cells", []))
        for cell in part.get("cell", []):
            cells.add(cell["name"])
            if "layout" in cell:
                drawn.add(cell["name"])
        for spec in part.get("spec", []):
            rows.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", ""),
                            spec.get("about", ""), bool(spec.get("stretch", False)), tuple(spec.get("corners", [])),
                            int(spec.get("samples", 0)), project))
    if not corners:
        raise DatasheetError(f"{path} names no corner")
    if not rows:
        raise DatasheetError(f"{path} has no row")
    return Configuration(own.get("name", path.stem), path, corners, rows, benches, cells, drawn)


def spice_lines(path):
    """Lines of a SPICE file, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no SPICE file {path}")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instance_of(line):
    """The subcircuit that an X line instantiates, or None for any other line."""
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 2 or words[0][0] not in "xX":
        return None
    return words[-1].lower()


def deck_cells(deck):
    """Every subcircuit that a deck reaches through its includes and its instances."""
    children, top, pending, seen = {}, set(), [Path(deck)], set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        current = None
        for line in spice_lines(path):
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword in (".include", ".inc") and len(words) > 1:
                pending.append((path.parent / words[1].strip("'\"")).resolve())
            elif keyword == ".subckt" and len(words) > 1:
                current = words[1].lower()
                children.setdefault(current, set())
            elif keyword == ".ends":
                current = None
            elif (name := instance_of(line)) is not None:
                (children[current] if current else top).add(name)

    # walk the hierarchy from the deck's own instances
    reached, queue = set(), list(top)
    while queue:
        name = queue.pop()
        if name not in reached:
            reached.add(name)
            queue.extend(children.get(name, ()))
    return reached


def bench_source(config, bench):
    """What a bench of the configuration simulates: the schematic, an extracted cell, the model or the logic."""
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    entry = config.benches.get(bench)
    if entry is None:
        return None
    if "deck" in entry:
        used = deck_cells(ROOT / entry["deck"]) & config.cells
    else:
        used = set(as_list(entry.get("cell")))
    drawn = sorted(used & config.drawn)
    if not drawn:
        return "schematic"
    if used <= config.drawn:
        return "extracted " + " and ".join(drawn)
    return "extracted " + " and ".join(drawn) + " in schematic blocks"


def row_source(config, row):
    source = bench_source(config, row.bench)
    if source is not None and row.name in MODEL_AGAINST:
        return f"model against the {source}"
    return source


def read_report(folder, config):
    """report.json of one run, checked for its configuration's name and its spec check."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"no report {path}")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise DatasheetError(f"{path} has no checks")
    if report.get("name") != config.name:
        raise DatasheetError(f"{path} is the report of {report.get('name')!r}, not of {config.name!r}")
    if not isinstance(report.get("verdict"), str):
        raise DatasheetError(f"{path} has no verdict")
    if "spec" in report.get("not_run", []):
        raise DatasheetError(f"{path}: the spec check was not run")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list) or not isinstance(spec.get("notes"), list):
        raise DatasheetError(f"{path} has no spec check with items and notes")
    for item in spec["items"]:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) or "status" not in item:
            raise DatasheetError(f"{path}: a spec item without a name or a status: {item!r}")
    return report


def read_values(path, config):
    """Every figure of spec/values.csv, each at a corner of the configuration."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no figures {path}")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(line)} fields, not {len(VALUES_HEADER)}")
        row, where, text, unit, _ = line
        match = WHERE.match(where)
        if not match or match["corner"] not in config.corners:
            raise DatasheetError(f"{path}:{number}: unparsed place {where!r}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {text!r} is not finite")
        sample = int(match["sample"]) if match["sample"] else None
        values.append(Value(row, match["corner"], sample, match["statistic"], value, unit))
    return values


def table_states(path):
    """The status words of spec/table.md by the row's description."""
    path = Path(path)
    if not path.is_file():
        return {}
    states = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split(" | ")]
        if len(cells) == 8:
            states[cells[0]] = cells[7]
    return states


def margin(row, value):
    """Distance of a value inside its nearest bound; negative outside."""
    bounds = []
    if row.maximum is not None:
        bounds.append(row.maximum - value)
    if row.minimum is not None:
        bounds.append(value - row.minimum)
    if not bounds:
        raise DatasheetError(f"row {row.name} has no limit")
    return min(bounds)


def worst(row, values):
    """The value nearest to or furthest beyond the row's limit."""
    if not values:
        raise DatasheetError(f"row {row.name}: no value to pick from")
    return min(values, key=lambda value: margin(row, value.value))


def format_number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def corner_cell(row, values):
    """The figure of one row at one corner, with its samples or statistic."""
    if not values:
        return None
    if len(values) == 1 and values[0].sample is None:
        value = values[0]
        return format_number(value.value) + (f" ({value.statistic})" if value.statistic else "")
    if any(value.sample is None for value in values):
        raise DatasheetError(f"row {row.name}: several figures at {values[0].corner} that are not samples")
    picked = worst(row, values)
    return f"{format_number(picked.value)} (worst of {len(values)} samples)"


def row_corners(config, row):
    """The corners at which a row holds: its own list, the typical corner for samples, or every corner."""
    if row.corners:
        return list(row.corners)
    if row.samples:
        return [name for name, process in config.corners.items() if process == "tt"]
    return list(config.corners)


def row_state(row, items, notes, states):
    """The row's state (met, pending, unmet, missed, not measured) and its reason, as the report gives them."""
    if row.stretch:
        for note in notes:
            match = STRETCH_NOTE.match(note)
            if match and match["name"] == row.name:
                return match["state"], ""
        match = STRETCH_TABLE.match(states.get(row.about, ""))
        if match:
            return match["state"], ""
        raise DatasheetError(f"the report gives no state for the stretch row {row.name}")
    item = items.get(row.name)
    if item is None:
        raise DatasheetError(f"the report has no result for the row {row.name}")
    if item["status"] == "pass":
        return "met", ""
    if item["status"] == "fail" and item.get("pending"):
        return "pending", str(item["pending"])
    if item["status"] == "fail":
        return "unmet", str(item.get("text", ""))
    raise DatasheetError(f"row {row.name}: status {item['status']!r}")


def results(config, folder):
    """Every row of a configuration with its figures from one run's report."""
    folder = Path(folder)
    report = read_report(folder, config)
    values = read_values(folder / "spec" / "values.csv", config)
    states = table_states(folder / "spec" / "table.md")
    spec = report["checks"]["spec"]
    items = {item["name"]: item for item in spec["items"]}

    found = []
    for row in config.rows:
        state, reason = row_state(row, items, spec["notes"], states)
        own = [value for value in values if value.row == row.name]
        for value in own:
            if value.unit != row.unit:
                raise DatasheetError(f"row {row.name}: figure in {value.unit!r}, the row in {row.unit!r}")
        cells = {}
        for corner in row_corners(config, row):
            cells[corner] = corner_cell(row, [value for value in own if value.corner == corner])
            if cells[corner] is None and state == "met":
                raise DatasheetError(f"row {row.name} is met but has no figure at {corner}")
        source = row_source(config, row)
        if source is None and state == "met":
            raise DatasheetError(f"row {row.name} is met but its bench {row.bench} is not in {config.path.name}")
        found.append(Result(row, source or "no bench yet", state, reason, cells))
    return report["verdict"], found


def escape(text):
    """Text safe in a reStructuredText paragraph."""
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=\s|$|[.,;:)])", r"\\_", text)


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        text = f"{format_number(row.minimum)} to {format_number(row.maximum)}{unit}"
    elif row.maximum is not None:
        text = f"at most {format_number(row.maximum)}{unit}"
    elif row.minimum is not None:
        text = f"at least {format_number(row.minimum)}{unit}"
    else:
        text = "none"
    return text + (" (project)" if row.project else "") + (" (stretch)" if row.stretch else "")


def state_text(result):
    if result.state == "pending":
        return f"pending: {escape(result.reason)}"
    if result.state == "unmet":
        return f"unmet: {escape(result.reason)}" if result.reason else "unmet"
    return result.state


def list_table(corners, entries):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {corner}" for corner in corners]
    lines += ["     - From", "     - State"]
    for result in entries:
        row = result.row
        lines.append(f"   * - ``{row.name}``" + (f", {escape(row.about)}" if row.about else ""))
        lines.append(f"     - {escape(limit_text(row))}")
        for corner in corners:
            cell = result.cells.get(corner, "")
            lines.append(f"     - {cell if cell is not None else 'no figure'}")
        lines += [f"     - {result.source}", f"     - {state_text(result)}"]
    return lines


def grouped(found):
    known = {bench for _, benches in GROUPS for bench in benches}
    groups = [(title, [result for result in found if result.row.bench in benches]) for title, benches in GROUPS]
    groups.append((OTHER_GROUP, [result for result in found if result.row.bench not in known]))
    return [(title, entries) for title, entries in groups if entries]


def document(label, runs):
    """doc/datasheet_rows.rst from (configuration, verdict, results) of one run of each configuration."""
    lines = [f".. Generated by ``{COMMAND}`` from the sign-off reports. Edit the script, not this file.", ""]
    verdicts = " and ".join(f"``signoff run signoff/{config.path.name}`` ended SIGNOFF {verdict}"
                            for config, verdict, _ in runs)
    intro = (f"Every figure in these tables comes from one run ({escape(label)}), in which {verdicts}. Where a row"
             " has mismatch samples, its figure is the worst sample at that corner. The column From gives what was"
             " simulated. An empty cell is a corner at which the row does not hold.")
    lines += [*textwrap.wrap(intro, WIDTH, break_on_hyphens=False), ""]
    for config, _, found in runs:
        corners = list(config.corners)
        for title, entries in grouped(found):
            heading = f"{title}, signoff/{config.path.name}"
            lines += [heading, "~" * len(heading), "", *list_table(corners, entries), ""]
    return "\n".join(line.rstrip() for line in lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's rows from the sign-off reports")
    parser.add_argument("--label", required=True, help='the run, for example "signoff run of commit 1234abc, CI"')
    parser.add_argument("--reports", default=str(REPORTS), help="the folder that holds each configuration's report folder")
    parser.add_argument("--configurations", nargs="+", default=[str(path) for path in CONFIGURATIONS])
    parser.add_argument("--out", default=str(DOCUMENT))
    args = parser.parse_args(argv)
    if not args.label.strip():
        parser.error("the label is empty")

    runs = []
    try:
        for path in args.configurations:
            config = configuration(path)
            folder = Path(args.reports) / config.name
            print(f"datasheet: {config.path.name} from {folder / 'report.json'}", flush=True)
            verdict, found = results(config, folder)
            states = ", ".join(f"{sum(result.state == state for result in found)} {state}"
                               for state in ("met", "pending", "unmet", "missed", "not measured"))
            print(f"datasheet: {len(found)} rows, {states}; verdict {verdict}", flush=True)
            runs.append((config, verdict, found))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(document(args.label, runs))
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
