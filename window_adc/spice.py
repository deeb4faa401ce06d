"""ngspice runs for the ADC tooling."""

import dataclasses
import numbers
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "adc.limits.toml"
SLICE = ["slice", "comparator", "selector", "sr_latch"]
BLOCKS = ["bias", "ladder", "tg_mux2", "refbuf", "clock_driver", *SLICE]
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
OPTIONS = ".option method=gear reltol=1e-4"
# largest step of the macro decks
MACRO_STEP_NS = 0.2
# re-quantization table preset in the co-simulated logic
RQ_TABLE = "rq_table.hex"
RQ_ENTRIES = 32
RQ_MIN, RQ_MAX = -256, 255

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit|failed!", re.M)
# ngspice's words when its operating point gives up and falls back to a transient one, which drops .ic
FALLBACK = re.compile(r"Transient op (started|finished)|Transient operation point", re.I)
INITIAL_CONDITION = re.compile(r"^\s*\.ic\b", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?:\s|$)", re.M)


class SpiceError(RuntimeError):
    pass


def workers(requested):
    """Parallel ngspice runs of one bench: as many as requested, at least one, and at most the cores.

    Under signoff, which gives each bench one core and runs as many benches at once as there are cores, a
    bench takes at most half the cores: runs beyond its share only share cores with the other benches and
    slow each other, while half keeps a lone long bench quick on a larger host.
    """
    cores = len(os.sched_getaffinity(0))
    share = cores // 2 if os.environ.get("SIGNOFF_CORNER") else cores
    return max(1, min(int(requested), share))


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    hbt: str
    params: tuple

    def param(self, name):
        return dict(self.params)[name]


def corners():
    """The corners of the locked limits file, by name."""
    found = {}
    for entry in tomllib.loads(LIMITS.read_text())["corner"]:
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                      entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"),
                                      tuple(sorted(entry.get("params", {}).items())))
    return found


def corner(name):
    """A corner by its full name or by its process alone (tt, ss, ff)."""
    known = corners()
    if name in known:
        return known[name]
    matches = [entry for entry in known.values() if entry.process == name]
    if len(matches) != 1:
        raise SpiceError(f"no corner {name!r}; there are {', '.join(known)}")
    return matches[0]


def under_signoff(corner):
    """Whether signoff runs this command at this corner and gives its own header and cells."""
    return os.environ.get("SIGNOFF_CORNER") == corner.name and bool(os.environ.get("SIGNOFF_HEADER"))


def header(corner):
    if under_signoff(corner):
        return f'.include "{os.environ["SIGNOFF_HEADER"]}"\n{OPTIONS}\n'
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MODELS
    sections = {"MOSlv": f"mos_{corner.process}", "RES": f"res_{corner.res}", "CAP": f"cap_{corner.cap}"}
    lines = [f".lib {models}/corner{file}.lib {section}" for file, section in sections.items()]
    lines += [OPTIONS, f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f".param {name}={value:g}" for name, value in corner.params]
    return "\n".join(lines) + "\n"


def extracted_slice():
    """The extracted slice netlist named by SLICE_NETLIST, for runs outside signoff, or None."""
    path = os.environ.get("SLICE_NETLIST")
    if path and not Path(path).is_file():
        raise SpiceError(f"SLICE_NETLIST names no file {path}")
    return Path(path) if path else None


def cells(corner, extra=("adc_core",), blocks=BLOCKS):
    """The block netlists: signoff's cells where it runs us, else the project's files.

    Outside signoff, SLICE_NETLIST may name the slice as extracted (signoff extract), which then stands in
    for the slice's schematic files.
    """
    if under_signoff(corner):
        lines = [f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    elif (slice_netlist := extracted_slice()) is not None:
        lines = [f'.include "{ROOT / "spice" / (name + ".spice")}"' for name in blocks if name not in SLICE]
        lines += [f'.include "{slice_netlist.resolve()}"'] if "slice" in blocks else []
    else:
        lines = [f'.include "{ROOT / "spice" / (name + ".spice")}"' for name in blocks]
    lines += [f'.include "{ROOT / "spice" / (name + ".spice")}"' for name in extra]
    return "\n".join(lines) + "\n"


def write_table(path, entries):
    """Write a re-quantization table as $readmemh text: line n holds entry n as 9-bit two's complement."""
    entries = list(entries)
    if len(entries) != RQ_ENTRIES:
        raise SpiceError(f"a re-quantization table has {RQ_ENTRIES} entries, not {len(entries)}")
    for index, entry in enumerate(entries):
        if isinstance(entry, bool) or not isinstance(entry, numbers.Integral):
            raise SpiceError(f"entry {index} of the re-quantization table is {entry!r}, not an integer")
        if not RQ_MIN <= entry <= RQ_MAX:
            raise SpiceError(f"entry {index} of the re-quantization table, {entry}, lies outside {RQ_MIN} to {RQ_MAX}")
    Path(path).write_text("".join(f"{int(entry) & 0x1FF:03x}\n" for entry in entries))


def logic_cosim(folder, table=None):
    """The logic's co-simulation wrapper for a deck run in folder, with the Icarus image linked there.

    ngspice lowers the case of sim_args paths, so the image is linked into the run folder by a short name.
    A table of 32 entries is written into the folder and preset at time zero; without one, RQ_VALID stays low.
    """
    folder = Path(folder)
    link = folder / "adc_logic.vvp"
    link.parent.mkdir(parents=True, exist_ok=True)
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build" / "rtl" / "adc_logic.vvp")
    arguments = '"./adc_logic.vvp"'
    (folder / RQ_TABLE).unlink(missing_ok=True)
    if table is not None:
        write_table(folder / RQ_TABLE, table)
        # Start the file name with ./, because ngspice reads =name in a model line as a parameter.
        arguments += f' "+rq_table=./{RQ_TABLE}"'
    text = (ROOT / "benches" / "adc_logic_cosim.inc").read_text()
    return text.replace('"$ROOT/build/rtl/adc_logic.vvp"', arguments)


def environment():
    """ngspice's start-up file: one thread and the kit's compiled models."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return dict(os.environ, OPENBLAS_NUM_THREADS="1")
    folder = ROOT / "build" / "spiceinit"
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sorted((Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    text = "\n".join(lines) + "\n"

    # Replace the file whole, because parallel workers read it while others start.
    path = folder / ".spiceinit"
    if not path.is_file() or path.read_text() != text:
        spare = folder / f".spiceinit.{os.getpid()}"
        spare.write_text(text)
        os.replace(spare, path)
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OPENBLAS_NUM_THREADS="1")


def check_fallback(deck, *logs):
    """Fail a deck that sets its state by .ic when its log shows the transient operating point."""
    if not INITIAL_CONDITION.search(deck):
        return
    for text in logs:
        if found := [line.strip() for line in text.splitlines() if FALLBACK.search(line)]:
            raise SpiceError(f"the operating point fell back to a transient one, which drops .ic ({found[0]})")


def run(deck, folder, name="run"):
    """Run one deck in its own folder and return its log; any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path, log, notes = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.err"
    path.write_text(deck)

    # Keep stderr apart, because its notes would otherwise split the figures echoed on stdout.
    with open(log, "w") as out, open(notes, "w") as err:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=err, env=environment())
    text, note_text = log.read_text(errors="replace"), notes.read_text(errors="replace")
    for source in (text, note_text):
        if problems := [line.strip() for line in source.splitlines() if ERROR.search(line)]:
            raise SpiceError(f"{log}: {problems[0]}")
    try:
        check_fallback(deck, text, note_text)
    except SpiceError as error:
        raise SpiceError(f"{log}: {error}") from None
    if done.returncode:
        raise SpiceError(f"{log}: ngspice exited with {done.returncode}")
    return text


def values(text, *names):
    """The figures printed as 'name = number'; each name asked for must be there."""
    found = {}
    for name, number in VALUE.findall(text):
        found[name.lower()] = float(number)
    if missing := [name for name in names if name.lower() not in found]:
        raise SpiceError(f"the run printed no {', '.join(missing)}")
    return found
