"""GDI node levels for the datasheet"""

import csv
import subprocess
from pathlib import Path

from . import measured
from .run import CharError

# Bench that each cell's figures come from, and the specification rows that carry them
BENCHES = {"gdi_f1_1": "gdi_levels"}
ROWS = {"gdi_f1_1": {"margin": "gdi_f1_1_low_margin", "current": "gdi_f1_1_static_current"}}

# Scale from each accepted unit to V and nA
UNITS = {"margin": {"V": 1.0, "mV": 1e-3},
         "current": {"A": 1e9, "mA": 1e6, "uA": 1e3, "nA": 1.0, "pA": 1e-3}}
COLUMNS = ("row", "where", "value", "unit", "netlist")


def folder(build_dir):
    return Path(build_dir) / "signoff" / "ibsplitvt.levels"


def table(build_dir):
    return folder(build_dir) / "spec" / "values.csv"


def measure(names, corners, config, build_dir, report=print):
    """Run the level benches of the named cells with signoff sim, which leaves spec/values.csv."""
    benches = sorted({BENCHES[name] for name in names if name in BENCHES})
    if not benches:
        return
    command = ["signoff", "sim", config, *benches, "--out", str(folder(build_dir)),
               "--corner", ",".join(corners)]
    report("ibsplitvt: " + " ".join(command))
    status = subprocess.run(command, stdin=subprocess.DEVNULL).returncode
    if status != 0:
        raise CharError(f"signoff sim exited {status}; the datasheet of "
                        f"{', '.join(name for name in names if name in BENCHES)} needs "
                        f"{', '.join(benches)}")


def read(path, name, corners, netlist="layout"):
    """Margin (V) and static current (nA) of a cell at each corner from a values.csv:
    {corner: {"margin": V, "current": nA, "netlist": kind}}."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path} is missing; the datasheet of {name} needs the "
                        f"{BENCHES[name]} bench, which ibsplitvt char runs with signoff sim")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or tuple(lines[0]) != COLUMNS:
        raise CharError(f"{path}: the header is not {','.join(COLUMNS)}")

    # Collect the rows of this cell
    wanted = {row: figure for figure, row in ROWS[name].items()}
    found = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(COLUMNS):
            raise CharError(f"{path} line {number} has {len(line)} fields, not {len(COLUMNS)}")
        row, where, text, unit, kind = line
        if row not in wanted or where not in corners:
            continue
        figure = wanted[row]
        if (where, figure) in found:
            raise CharError(f"{path}: {row} at {where} appears twice")
        if kind != netlist:
            raise CharError(f"{path}: {row} at {where} was taken on the {kind} netlist, "
                            f"not the {netlist}")
        if unit not in UNITS[figure]:
            raise CharError(f"{path}: {row} is in {unit!r}; accepted: "
                            f"{', '.join(UNITS[figure])}")
        try:
            value = measured.number(text, f"{path}: {row} at {where}")
        except measured.MeasureError as error:
            raise CharError(str(error)) from None
        found[(where, figure)] = value * UNITS[figure][unit]

    # Refuse a corner without both figures
    levels = {}
    for corner in corners:
        levels[corner] = {"netlist": netlist}
        for figure, row in ROWS[name].items():
            if (corner, figure) not in found:
                raise CharError(f"{path} has no {row} at {corner}")
            levels[corner][figure] = found[(corner, figure)]
    return levels
