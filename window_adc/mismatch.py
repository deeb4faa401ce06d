"""Seeded device mismatch."""

import dataclasses
import hashlib
import math
import os
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
PELGROM = {NMOS: (3.9e-3, 0.5e-2), PMOS: (2.2e-3, 0.33e-2)}
PASSIVES = {"rppd", "cap_cmim"}
# LVS lets the drawn width of a device differ by 1%
WIDTH_TOLERANCE = 0.01
KEY_SUBCIRCUITS = {"slice": "slice", "buffer": "refbuf"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


class NetlistError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    path: str
    model: str
    w: float
    l: float
    m: float = 1.0

    def area_um2(self):
        return self.w * 1e6 * self.l * 1e6 * self.m


def spice_number(text):
    """A SPICE value such as 0.13u or 2e-6, in SI units."""
    found = NUMBER.match(text.strip().lower())
    if not found:
        raise NetlistError(f"not a plain number: {text!r}")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def logical_lines(text):
    """The netlist's lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


class Library(dict):
    """Subcircuits by lower-case name, each a list of its instance lines, with their ports apart."""

    def __init__(self):
        super().__init__()
        self.ports = {}


def parse_subcircuits(texts):
    """The subcircuits of some netlist texts, by lower-case name, each a list of its instance lines."""
    found = Library()
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.lower().split()
            if words[0] == ".subckt":
                if current is not None:
                    raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
                current = words[1]
                if current in found:
                    raise NetlistError(f"subcircuit {current} is defined twice")
                found[current] = []
                found.ports[current] = [word for word in words[2:] if "=" not in word]
            elif words[0] == ".ends":
                if current is None:
                    raise NetlistError(".ends without .subckt")
                current = None
            elif current is not None and words[0].startswith("x"):
                found[current].append(words)
        if current is not None:
            raise NetlistError(f"subcircuit {current} has no .ends")
    return found


def load_library(folder=None):
    """The subcircuits of every block file under spice/."""
    folder = Path(folder or ROOT / "spice")
    files = sorted(folder.glob("*.spice"))
    if not files:
        raise NetlistError(f"no block files in {folder}")
    return parse_subcircuits(path.read_text() for path in files)


def devices(subcircuit, library, prefix=""):
    """The MOS devices under a subcircuit, by dotted instance path, in netlist order."""
    name = subcircuit.lower()
    if name not in library:
        raise NetlistError(f"no subcircuit {name}")
    found = []
    for words in library[name]:
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        instance, model = plain[0], plain[-1]
        path = f"{prefix}{instance}"
        if model in PELGROM:
            if "w" not in params or "l" not in params:
                raise NetlistError(f"{name}/{instance} lacks w or l")
            m = spice_number(params["m"]) if "m" in params else 1.0
            found.append(Device(path, model, spice_number(params["w"]), spice_number(params["l"]), m))
        elif model in PASSIVES:
            continue
        elif model in library:
            found += devices(model, library, prefix=f"{path}.")
        else:
            raise NetlistError(f"{name}/{instance} uses unknown subcircuit {model}")
    return found


def terminals(subcircuit, library, nets=None, prefix=""):
    """(path, model, drain, gate, source, bulk) of every MOS under a subcircuit, with flattened net names.

    A net inside an instance x1 is named x1_net, as extraction names it; ports take the net they are
    connected to.
    """
    name = subcircuit.lower()
    if name not in library:
        raise NetlistError(f"no subcircuit {name}")
    nets = nets or {port: port for port in library.ports[name]}
    def net(local):
        return nets.get(local, prefix.replace(".", "_") + local)

    found = []
    for words in library[name]:
        plain = [word for word in words if "=" not in word]
        instance, model, connections = plain[0], plain[-1], plain[1:-1]
        if model in PELGROM:
            if len(connections) != 4:
                raise NetlistError(f"{name}/{instance} has {len(connections)} terminals, not 4")
            found.append((f"{prefix}{instance}", model, *[net(local) for local in connections]))
        elif model in library:
            child_ports = library.ports[model]
            if len(child_ports) != len(connections):
                raise NetlistError(f"{name}/{instance} connects {len(connections)} nets to {model}'s {len(child_ports)} ports")
            child_nets = {port: net(local) for port, local in zip(child_ports, connections)}
            found += terminals(model, library, child_nets, f"{prefix}{instance}.")
    return found


def signature(model, drain, gate, source, bulk):
    return model, gate, bulk, tuple(sorted((drain, source)))


def map_extracted(subcircuit, library, extracted):
    """The schematic device path of each extracted device, found by model and terminal nets.

    extracted is a flat list of instance words as parsed from the extracted subcircuit. Drain and source
    may be swapped, and split fingers all map to their one schematic device. Extracted devices whose nets
    match no schematic device (shorted dummies) are returned apart; a schematic device with no extracted
    match or whose fingers do not add up to its width, or two schematic devices on the same nets, is an error.
    """
    schematic = {}
    for path, model, *nets in terminals(subcircuit, library):
        key = signature(model, *nets)
        if key in schematic:
            raise NetlistError(f"{schematic[key]} and {path} share their model and nets, so extraction can't tell them apart")
        schematic[key] = path
    mapped, dummies = {}, []
    for words in extracted:
        plain = [word for word in words if "=" not in word]
        instance, model, connections = plain[0], plain[-1], plain[1:-1]
        if model not in PELGROM:
            continue
        if len(connections) != 4:
            raise NetlistError(f"extracted {instance} has {len(connections)} terminals, not 4")
        path = schematic.get(signature(model, *connections))
        if path is None:
            dummies.append(instance)
        else:
            mapped[instance] = path
    if missing := sorted(set(schematic.values()) - set(mapped.values())):
        raise NetlistError(f"no extracted device for {', '.join(missing)}")

    # check that the fingers add up to their schematic device
    drawn = dict.fromkeys(schematic.values(), 0.0)
    for words in extracted:
        if words[0] in mapped:
            params = dict(word.split("=", 1) for word in words if "=" in word)
            if "w" not in params:
                raise NetlistError(f"extracted {words[0]} has no width")
            drawn[mapped[words[0]]] += spice_number(params["w"]) * (spice_number(params["m"]) if "m" in params else 1.0)
    for device in devices(subcircuit, library):
        if abs(drawn[device.path] - device.w * device.m) > WIDTH_TOLERANCE * device.w * device.m:
            raise NetlistError(f"{device.path} is drawn {drawn[device.path] * 1e6:g} um wide, "
                               f"not {device.w * device.m * 1e6:g} um")
    return mapped, dummies


def subcircuit_for(key):
    """The block that a draw key names: slice5 is a slice, buffer_cp a refbuf."""
    stem = re.match(r"[a-z]+", key.lower())
    if not stem or stem.group(0) not in KEY_SUBCIRCUITS:
        raise NetlistError(f"draw key {key!r} names no known block")
    return KEY_SUBCIRCUITS[stem.group(0)]


def stream(seed, path):
    """A random generator fixed by the seed and the device's path."""
    digest = hashlib.sha256(f"{int(seed)}:{path}".encode()).digest()
    return np.random.Generator(np.random.PCG64(int.from_bytes(digest[:16], "little")))


def sigmas(device):
    """Pelgrom sigmas of a device: delvto in volts and dbeta/beta as a fraction."""
    if device.model not in PELGROM:
        raise NetlistError(f"no Pelgrom coefficients for {device.model}")
    vt_coefficient, beta_coefficient = PELGROM[device.model]
    root_area = math.sqrt(device.area_um2())
    return vt_coefficient / root_area, beta_coefficient / root_area


def draw(seed, path, device):
    """delvto in volts and dbeta/beta for the device at path (as in slice5/xcmp.xm1)."""
    sigma_vt, sigma_beta = sigmas(device)
    vt_unit, beta_unit = stream(seed, path).standard_normal(2)
    return sigma_vt * vt_unit, sigma_beta * beta_unit


def netlist_in_use():
    """The text of the netlist that signoff simulates, or of the extracted slice named by SLICE_NETLIST."""
    path = os.environ.get("SIGNOFF_NETLIST") or os.environ.get("SLICE_NETLIST")
    if not path:
        return None
    return read_netlist(Path(path))


def read_netlist(path, depth=0):
    """A netlist file's text with every .include read in place."""
    if depth > 8:
        raise NetlistError(f"includes nest too deep at {path}")
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if words and words[0].lower() in (".include", ".inc"):
            included = Path(" ".join(words[1:]).strip("'\""))
            lines.append(read_netlist(included if included.is_absolute() else path.parent / included, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def draws(seed, prefixes, library=None, netlist=None):
    """Each device's ngspice path, model and draw, for a mapping of instance prefixes to draw keys.

    netlist is the text of the netlist being simulated, where it differs from the schematic files: a
    block that it holds flat, as extracted, is matched to its schematic device by device.
    """
    library = library if library is not None else load_library()
    netlist = netlist if netlist is not None else netlist_in_use()
    in_use = parse_subcircuits([netlist]) if netlist is not None else {}
    found = []
    for prefix, key in prefixes.items():
        block = subcircuit_for(key)
        schematic = {device.path: device for device in devices(block, library)}
        if block in in_use and not any(words[-1] in library for words in in_use[block]):
            mapped, _ = map_extracted(block, library, in_use[block])
            for instance, path in mapped.items():
                device = schematic[path]
                delvto, beta = draw(seed, f"{key}/{path}", device)
                found.append((f"{prefix.lower()}.{instance}", device.model, delvto, beta))
            continue
        for device in schematic.values():
            delvto, beta = draw(seed, f"{key}/{device.path}", device)
            found.append((f"{prefix.lower()}.{device.path}", device.model, delvto, beta))
    return found


def alter_lines(seed, prefixes, library=None, netlist=None):
    """ngspice .control lines that set delvto and factuo of every drawn device."""
    lines = []
    for path, model, delvto, beta in draws(seed, prefixes, library, netlist):
        lines.append(f"alter @n.{path}.n{model}[delvto]={delvto:.6e}")
        lines.append(f"alter @n.{path}.n{model}[factuo]={1 + beta:.8f}")
    return "\n".join(lines) + "\n"


def include_text(seed, prefixes, library=None):
    header = f"* Generated by window_adc.mismatch for seed {int(seed)}, {len(prefixes)} instances; do not edit.\n"
    return header + alter_lines(seed, prefixes, library)


def write_include(path, seed, prefixes, library=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(include_text(seed, prefixes, library))
    return path


def macro_prefixes(top="xadc"):
    """Instance prefixes of the 31 slices and six buffers inside adc_core, by draw key."""
    prefixes = {f"{top}.xslice{index}": f"slice{index}" for index in range(31)}
    prefixes |= {f"{top}.xbuf{line}": f"buffer_{line}" for line in ("cp", "cn", "up", "un", "dp", "dn")}
    return prefixes


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="Write the mismatch include of the macro for one seed")
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("output")
    args = parser.parse_args(argv)
    path = write_include(args.output, args.seed, macro_prefixes())
    print(f"mismatch: seed {args.seed} written to {path}")


if __name__ == "__main__":
    main()
