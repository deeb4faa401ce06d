"""Bench decks on the drawn cells."""

import argparse
import os
import re
import sys
from pathlib import Path

from . import mismatch, spice

BENCHES = spice.ROOT / "benches"
INCLUDE = re.compile(r'^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?\s*$', re.I)
PROBE = re.compile(r"@n\.([\w.]+)\.n(sg13_lv_nmos|sg13_lv_pmos)\[(\w+)\]", re.I)
# device parameters that add up over parallel fingers
ADDITIVE = {"ids", "gm", "gds", "gmb"}


class DeckError(RuntimeError):
    pass


def top_instances(text):
    """The deck's own subcircuit instances, by lower-case name, each with its subcircuit."""
    found, inside = {}, False
    for line in mismatch.logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = True
        elif words[0] == ".ends":
            inside = False
        elif not inside and words[0].startswith("x"):
            plain = [word for word in words if "=" not in word]
            found[plain[0]] = plain[-1]
    return found


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def finger_paths(path, top, library, in_use):
    """The instance paths that simulate the device at a schematic path, in the netlist in use.

    A block held as drawn has renumbered devices, so its schematic device is found by its model and
    terminal nets, and every finger of it is returned. A device that the netlist names is returned as it is.
    """
    parts = path.lower().split(".")
    if parts[0] not in top:
        raise DeckError(f"the deck has no instance {parts[0]} for the probe on {path}")
    block = top[parts[0]]
    for depth in range(1, len(parts)):
        lines = in_use.get(block, library.get(block))
        if lines is None:
            raise DeckError(f"no subcircuit {block} for the probe on {path}")
        names = [words[0] for words in lines]
        if block not in library or names == [words[0] for words in library[block]]:
            children = {words[0]: [word for word in words if "=" not in word][-1] for words in lines}
            if parts[depth] not in children:
                raise DeckError(f"{block} has no device {parts[depth]} for the probe on {path}")
            block = children[parts[depth]]
            if depth == len(parts) - 1:
                return [".".join(parts)]
            continue

        # find the fingers of a drawn block's device
        device = ".".join(parts[depth:])
        mapped, _ = mismatch.map_extracted(block, library, lines)
        fingers = sorted((instance for instance, schematic in mapped.items() if schematic == device), key=natural)
        if not fingers:
            raise DeckError(f"{block} has no device {device}, drawn or in its schematic")
        prefix = ".".join(parts[:depth])
        return [f"{prefix}.{finger}" for finger in fingers]
    raise DeckError(f"the probe on {path} names a block, not a device")


def expand_probes(text, library, in_use):
    """The deck with each probe on a schematic device spread over the device's fingers.

    A .save line lists every finger. In an expression the fingers are summed, which holds only for
    parameters that add up over parallel devices, so any other parameter of a split device fails.
    """
    top = top_instances(text)
    count = 0

    def probes(found):
        nonlocal count
        paths = finger_paths(found.group(1), top, library, in_use)
        parameter = found.group(3).lower()
        if len(paths) > 1 and parameter not in ADDITIVE:
            raise DeckError(f"{found.group(0)} is drawn in {len(paths)} fingers, and {parameter} does not add up over them")
        if paths != [found.group(1).lower()]:
            count += 1
        return [f"@n.{path}.n{found.group(2).lower()}[{parameter}]" for path in paths]

    def summed(terms):
        return terms[0] if len(terms) == 1 else "(" + " + ".join(terms) + ")"

    lines = []
    for line in text.splitlines():
        if line.lstrip().lower().startswith(".save"):
            line = PROBE.sub(lambda found: " ".join(probes(found)), line)
        else:
            line = PROBE.sub(lambda found: summed(probes(found)), line)
        lines.append(line)
    return "\n".join(lines) + "\n", count


def compose(path, corner, library=None, netlist=None):
    """The bench deck with the corner's header, the cells in use and its probes on the drawn devices.

    Includes of the block files give way to the cells in use, and any other include is made absolute.
    """
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"no bench deck {path}")
    title, _, body = path.read_text().partition("\n")
    if not title.startswith("*") or not body.strip():
        raise DeckError(f"{path} is no deck with a title line")

    # keep the block includes apart
    blocks, lines = [], []
    for line in body.splitlines():
        found = INCLUDE.match(line)
        if not found:
            lines.append(line)
            continue
        target = (path.parent / found.group(1)).resolve()
        if target.parent == spice.ROOT / "spice" and target.stem in spice.BLOCKS:
            blocks.append(target.stem)
        elif target.is_file():
            lines.append(f'.include "{target}"')
        else:
            raise DeckError(f"{path} includes {found.group(1)}, which is missing")
    if not blocks:
        raise DeckError(f"{path} includes no block")

    library = library if library is not None else mismatch.load_library()
    netlist = netlist if netlist is not None else mismatch.netlist_in_use()
    in_use = mismatch.parse_subcircuits([netlist]) if netlist else {}
    expanded, count = expand_probes("\n".join(lines), library, in_use)
    deck = f"{title}\n{spice.header(corner)}{spice.cells(corner, extra=(), blocks=blocks)}{expanded}"
    return deck, count


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a bench deck with its probes on the drawn devices")
    parser.add_argument("deck")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    corner = spice.corner(args.corner)
    name = Path(args.deck).stem
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "benches" / name / corner.process)
    try:
        deck, count = compose(args.deck, corner)
        print(f"{name}: {corner.name}, {count} probes moved to drawn devices, runs in {folder}", flush=True)
        text = spice.run(deck, folder, name)
        figures = [line.strip() for line in text.splitlines() if spice.VALUE.match(line)]
        if not figures:
            raise DeckError(f"{name} printed no figure")
    except (DeckError, mismatch.NetlistError, spice.SpiceError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(figures))


if __name__ == "__main__":
    main()
