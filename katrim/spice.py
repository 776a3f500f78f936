import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "comparator.limits.toml"
LIBRARY = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"

# The kit bins its models on the width of one finger only in ngspice's hsa mode, which has to be set before the
# deck is read, so every run folder gets this start-up file.
START_UP = "set ngbehavior=hsa\nset ng_nomodcheck\n"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b.*$|^\s*meas(ure)?\b.*\bfailed\b.*$", re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    """An ngspice run failed, printed an error, or did not print every figure it was asked for."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(limits=LIMITS):
    """The locked corners, in the order of the limits file."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read the corners from {limits}: {error}") from error

    found = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
             for entry in table.get("corner", [])]
    if not found:
        raise SpiceError(f"{limits} names no corner")
    return {corner.name: corner for corner in found}


def kit_library():
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    library = root / LIBRARY
    if not library.is_file():
        raise SpiceError(f"kit library {library} not found, set PDK_ROOT to the folder that holds sky130A")
    return library


def header(title, corner, mismatch=False, seed=None):
    """First lines of a probe deck: title, models of the corner, temperature and supply."""
    section = corner.process + ("_mm" if mismatch else "")
    lines = [title, f".lib {kit_library()} {section}", f".temp {corner.temp:g}", f".param supply={corner.vdd:g}"]
    if seed is not None:
        # agauss draws per instance while the deck is read, so the seed has to be an option, not setseed.
        lines.insert(1, f".option seed={int(seed)}")
    return "\n".join(lines) + "\n"


def parse(output, names, optional=()):
    """The figures a deck printed as 'name = value', each of the names asked for and any of the optional ones."""
    if not output.strip():
        raise SpiceError("ngspice printed nothing")

    error = NGSPICE_ERROR.search(output)
    if error:
        raise SpiceError(f"ngspice reported: {error.group(0).strip()}")

    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if not match or (match.group(1) not in names and match.group(1) not in optional):
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SpiceError(f"figure {name} is not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SpiceError(f"figure {name} is not finite: {line.strip()!r}")
        if name in figures:
            raise SpiceError(f"figure {name} printed twice")
        figures[name] = value

    missing = [name for name in names if name not in figures]
    if missing:
        raise SpiceError(f"ngspice did not print {', '.join(missing)}")
    return figures


def run(deck, folder, names, optional=()):
    """Run one deck in batch ngspice, one thread, in its own folder, and return the figures named."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "deck.spice"
    path.write_text(deck)
    (folder / ".spiceinit").write_text(START_UP)

    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on PATH") from error

    output = result.stdout + result.stderr
    (folder / "ngspice.txt").write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} in {folder}\n{output[-1500:]}")
    try:
        return parse(output, names, optional)
    except SpiceError as error:
        raise SpiceError(f"{error} (run in {folder})") from None
