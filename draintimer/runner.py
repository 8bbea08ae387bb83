# ------------------------------------------------------------------
# runner.py    ngspice runs of the command benches under signoff
# ------------------------------------------------------------------

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from draintimer import waveform
from draintimer.errors import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

TRIM_VDD  = 1.80
TRIM_TEMP = 27.0

TEMP_LINE  = re.compile(r"^\.temp[ \t]+(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)
VDD_LINE   = re.compile(r"^\.param[ \t]+vdd[ \t]*=[ \t]*(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)
PRINTED    = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
# the sky130 models are written for HSPICE-compatible parsing
SPICE_INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"

ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)


class SimulationError(MeasurementError):
    pass


# ------------------------------------------------------------------
# Conditions from signoff
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Conditions:
    corner: str
    vdd: float
    temp: float
    folder: Path
    header: Path
    netlist: Path
    params: dict = field(default_factory=dict)


def _environment(name, environ):
    value = environ.get(name)
    if value is None or not value.strip():
        raise MeasurementError(f"{name} is not set; run this bench under signoff")
    return value.strip()


def _finite(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise MeasurementError(f"{what} {text!r} is not a number") from error
    if not math.isfinite(value):
        raise MeasurementError(f"{what} {text!r} is not finite")
    return value


def conditions(environ=None):
    environ = os.environ if environ is None else environ
    folder = Path(_environment("SIGNOFF_DIR", environ))
    header = Path(_environment("SIGNOFF_HEADER", environ))
    netlist = Path(_environment("SIGNOFF_NETLIST", environ))
    for path in (folder, header, netlist):
        if not path.exists():
            raise MeasurementError(f"{path} does not exist")
    known = {"SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP"}
    params = {name[len("SIGNOFF_"):].lower(): value for name, value in environ.items()
              if name.startswith("SIGNOFF_") and name not in known}
    return Conditions(
        corner=_environment("SIGNOFF_CORNER", environ),
        vdd=_finite(_environment("SIGNOFF_VDD", environ), "SIGNOFF_VDD"),
        temp=_finite(_environment("SIGNOFF_TEMP", environ), "SIGNOFF_TEMP"),
        folder=folder, header=header, netlist=netlist, params=params)


# ------------------------------------------------------------------
# Header at other supply and temperature
# ------------------------------------------------------------------
# The trim search runs at the corner's process and the sample's
# mismatch, but at 1.80 V and 27 C, so only these two lines change.

def header_at(text, vdd, temp):
    for pattern, what in ((TEMP_LINE, ".temp"), (VDD_LINE, ".param vdd")):
        found = pattern.findall(text)
        if len(found) != 1:
            raise MeasurementError(f"header holds {len(found)} {what} lines, not exactly one")
    text = TEMP_LINE.sub(f".temp {temp:g}", text)
    return VDD_LINE.sub(f".param vdd={vdd:g}", text)


# ------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------

def printed(text, name):
    values = []
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match and match.group(1).lower() == name.lower():
            values.append(match.group(2))
    if len(values) != 1:
        raise MeasurementError(f"{name} is printed {len(values)} times, not once")
    return _finite(values[0], name)


# ------------------------------------------------------------------
# One ngspice run
# ------------------------------------------------------------------

def run(deck, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.match(line)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise SimulationError(f"ngspice run {name} failed: {detail}")
    return log


def run_wave(deck, folder, name, table):
    log = run(deck, folder, name)
    return log, waveform.load(Path(folder) / table)
