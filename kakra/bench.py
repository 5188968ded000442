# ============================================================================
# bench.py       deck assembly and ngspice runs for command benches
# ============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from kakra.errors import MeasurementError
from kakra.netlist import read_subcircuits
from kakra.trim import IF_MODES

INCLUDE  = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
TEMP     = re.compile(r"^\.temp\s+\S+\s*$", re.IGNORECASE)
VDD      = re.compile(r"^\.param\s+vdd\s*=\s*\S+\s*$", re.IGNORECASE)
TRIM     = re.compile(r"^(Vt([0-3])\s+tset\2\s+0\s+)(\S+)\s*$")
IF_PARAM = re.compile(r"^\.param\s+if_mhz\s*=\s*\S+\s*$", re.IGNORECASE)
ECHO     = re.compile(r"^(\w+) = (\S+)\s*$")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def if_mode(text, source):
    """The IF mode in MHz from its text, which must name a built mode."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasurementError(f"{source} {text!r} is not a number") from None
    if value not in IF_MODES:
        built = " and ".join(f"{mode:g}" for mode in IF_MODES)
        raise MeasurementError(f"{source}: IF of {text} MHz asked for; only {built} MHz are built")
    return value


def bench_if_mhz():
    """The IF of the run in MHz, from SIGNOFF_IF_MHZ; unset is the 100 MHz IF.

    A mode that is not built stops the bench, so that its rows fail instead
    of reading another mode's figures.
    """
    text = os.environ.get("SIGNOFF_IF_MHZ")
    if text is None:
        return IF_MODES[0]
    return if_mode(text, "SIGNOFF_IF_MHZ")


def deck_if_mhz(folder):
    """The IF mode that a deck echoed into its log."""
    value = echoed(Path(folder) / "run.log", ["bench_if_mhz"])["bench_if_mhz"]
    return if_mode(value, f"{folder}: bench_if_mhz")


def _number(name):
    text = environment(name)
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} {text!r} is not finite")
    return value


def bench_temperature():
    """The run's temperature in C, from SIGNOFF_TEMP."""
    return _number("SIGNOFF_TEMP")


def bench_supply():
    """The run's supply in V, from SIGNOFF_VDD."""
    return _number("SIGNOFF_VDD")


# ----------------------------------------------------------------------------
# Header with another temperature and supply
# ----------------------------------------------------------------------------

def header(text, temp_c=None, vdd=None):
    """The corner header, with its .temp and vdd replaced where given.

    The header must hold exactly one of each, so that a changed header
    format fails here instead of leaving the corner's own values in place.
    """
    lines = text.splitlines()
    for pattern, value, line in ((TEMP, temp_c, ".temp {}"), (VDD, vdd, ".param vdd={}")):
        found = [index for index, entry in enumerate(lines) if pattern.match(entry.strip())]
        if len(found) != 1:
            raise MeasurementError(f"header holds {len(found)} lines like {line.format('X')!r}")
        if value is not None:
            lines[found[0]] = line.format(value)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Deck body
# ----------------------------------------------------------------------------

def body(deck_text, root, provided=()):
    """Title and body of a project deck, with $ROOT includes made absolute.

    An include whose subcircuits the netlist already provides is dropped, as
    signoff drops it from a plain deck, so that an extracted cell is never
    shadowed by its schematic.
    """
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith(("*", ".")):
        raise MeasurementError("deck has no title line")
    title, rest = lines[0], []
    for line in lines[1:]:
        match = INCLUDE.match(line.strip())
        if match:
            path = Path(root) / match.group(1)
            if not path.is_file():
                raise MeasurementError(f"deck includes missing file {path}")
            defined = set(read_subcircuits(path))
            if defined and defined <= set(provided):
                continue
            if defined & set(provided):
                raise MeasurementError(f"{path} defines some of the netlist's cells, not all")
            line = f".include {path}"
        rest.append(line)
    return title, "\n".join(rest) + "\n"


def set_trim_code(deck_text, code):
    """Deck text with the trim pin sources driven for code (0 to 15)."""
    if not 0 <= code <= 15:
        raise MeasurementError(f"trim code {code} is outside 0 to 15")
    lines, found = [], set()
    for line in deck_text.splitlines():
        match = TRIM.match(line.strip())
        if match:
            bit = int(match.group(2))
            if bit in found:
                raise MeasurementError(f"trim source Vt{bit} appears twice")
            found.add(bit)
            level = "{vdd}" if code >> bit & 1 else "0"
            line = match.group(1) + level
        lines.append(line)
    if found != {0, 1, 2, 3}:
        raise MeasurementError(f"deck drives trim bits {sorted(found)}, not 0 to 3")
    return "\n".join(lines) + "\n"


def line_index(lines, pattern, what, source):
    """Index of the one line of a deck that matches pattern."""
    found = [index for index, line in enumerate(lines) if re.match(pattern, line.strip())]
    if len(found) != 1:
        raise MeasurementError(f"{source}: {len(found)} lines for the {what}, need one")
    return found[0]


def set_line(deck_text, pattern, line, what):
    """Deck text with its one line matching pattern replaced by line."""
    lines = deck_text.splitlines()
    found = [index for index, entry in enumerate(lines) if pattern.match(entry.strip())]
    if len(found) != 1:
        raise MeasurementError(f"deck holds {len(found)} lines setting {what}, need one")
    lines[found[0]] = line
    return "\n".join(lines) + "\n"


def set_if_mode(deck_text, if_mhz):
    """Deck text with its one if_mhz parameter line set to the mode."""
    if_mode(if_mhz, "IF mode")
    return set_line(deck_text, IF_PARAM, f".param if_mhz={if_mhz:g}", "if_mhz")


def assemble(deck_text, header_text, netlist_path, root):
    title, rest = body(deck_text, root, read_subcircuits(netlist_path))
    return f"{title}\n{header_text}.include {netlist_path}\n{rest}"


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def run_ngspice(deck, folder, expect):
    """Run deck in folder and return the path of the file it must write."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=False)
    (folder / "run.sp").write_text(deck)

    # ngspice writes its notes to stderr unbuffered and its echoes to stdout
    # in blocks, so in one file a note can land inside an echoed figure.
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as err:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=log, stderr=err).returncode
    text = "\n".join((folder / name).read_text(errors="replace") for name in ("run.log", "run.err"))
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if status != 0 or errors:
        raise MeasurementError(f"ngspice failed in {folder}: status {status}, "
                               + "; ".join(errors[:3]))
    result = folder / expect
    if not result.is_file():
        raise MeasurementError(f"ngspice wrote no {expect} in {folder}")
    return result


# ----------------------------------------------------------------------------
# Deck logs
# ----------------------------------------------------------------------------

def echoed(log_path, names):
    """Figures that a deck echoes into its log as 'name = value'."""
    log_path = Path(log_path)
    try:
        lines = log_path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise MeasurementError(f"{log_path}: cannot read ({error})") from None
    figures = {}
    for line in lines:
        match = ECHO.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in figures:
            raise MeasurementError(f"{log_path}: {match.group(1)} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{log_path}: unusable line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{log_path}: {match.group(1)} is not finite")
        figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{log_path}: no {', '.join(missing)}")
    return figures


# ----------------------------------------------------------------------------
# Command bench output
# ----------------------------------------------------------------------------

def print_figures(figures):
    """Print every figure as 'name = value', or none if one is not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_command(program, main):
    """Exit status of main(), 1 with a message when a measurement fails."""
    try:
        return main()
    except MeasurementError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
