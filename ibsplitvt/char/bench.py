"""Bench command support"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .deck import statements
from .measured import MeasureError, number

SPICEINIT = "set num_threads=1\n"
TIMEOUT_S = 600

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class BenchError(Exception):
    """A netlist, run or reading that gives no figure."""


# Environment

@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    folder: Path


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def corner_from_environment():
    name = environment("SIGNOFF_CORNER")
    text = environment("SIGNOFF_VDD")
    try:
        vdd = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {text!r}, not a number") from None
    header = Path(environment("SIGNOFF_HEADER"))
    if not header.is_file():
        raise BenchError(f"no header {header}")
    return Corner(name, vdd, header, Path(environment("SIGNOFF_DIR")))


# Netlists

def subcircuit_span(text, name, where):
    """The statements of a netlist, with the first and last line of its one .subckt name."""
    try:
        lines = statements(text)
    except ValueError as error:
        raise BenchError(f"{where} is garbled: {error}") from None
    starts = [index for index, line in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1
              and line.split()[1] == name]
    if len(starts) != 1:
        raise BenchError(f"{where} holds {len(starts)} .subckt {name}, not one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines))
            if lines[index].split()[0].lower() == ".ends"]
    if not ends:
        raise BenchError(f".subckt {name} in {where} has no .ends")
    return lines, start, ends[0]


# Runs and readings

def readings(text, names, where):
    """The named 'name = number' values of an ngspice log."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match[1].lower() in names:
            found.setdefault(match[1].lower(), set()).add(match[2])
    values = {}
    for name in names:
        texts = found.get(name)
        if not texts:
            raise BenchError(f"{where}: ngspice printed no {name}")
        if len(texts) > 1:
            raise BenchError(f"{where}: {name} was printed with {len(texts)} different values")
        try:
            values[name] = number(texts.pop(), f"{where}: {name}")
        except MeasureError as error:
            raise BenchError(str(error)) from None
    return values


def simulate(folder, name, deck, names):
    """Run one deck in its own folder, and read the named values."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S, stdin=subprocess.DEVNULL,
                                env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {TIMEOUT_S} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode} (see {log})")
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*error", line, re.I)]
    if errors:
        raise BenchError(f"{name}: ngspice reported {errors[0].strip()!r} (see {log})")
    return readings(result.stdout, names, f"{name} (see {log})")
