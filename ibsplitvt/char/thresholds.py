"""Threshold study of tgmux2_1"""

import argparse
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import measured, models, run
from .deck import DATASHEET_SLEW, GMINS, Point, Session
from .logic import Cell, tag

CELL = "tgmux2_1"
KIT_CELL = "sky130_fd_sc_hd__mux2_1"
CDL = Path("cells") / f"{CELL}.cdl"
KIT_SPICE = Path("libs.ref") / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
TABLE = Path("build") / "study" / f"{CELL}_thresholds.csv"
RUNS = Path("build") / "study" / "run"
COMMAND = "python3 -m ibsplitvt.char.thresholds"

CORNER = "tt"
LOAD = 0.005
WIRING = 0.5e-15
GMIN, FINER_GMIN = GMINS
MOST_JOBS = 4

# Every source and drain is taken as a contacted diffusion of its own, 0.265 um long across
# the full width, because that is what Magic extracts for an unshared terminal of the
# library's 0.42 um devices (ad = 0.1113 um^2, pd = 1.37 um in sg1_nand2_1). No credit is
# given for shared diffusion, in tgmux2_1 or in the kit cell.
DIFFUSION = 0.265

# The one width at which the library draws a pfet_01v8 finger
LVT_PFET_FINGER = 0.42

FUNCTION = "(S&A1)|(!S&A0)"
MUX = Cell(CELL, (("A0",), ("A1",), ("S",)), {"X": FUNCTION})
KIT_MUX = Cell(KIT_CELL, (("A0",), ("A1",), ("S",)), {"X": FUNCTION}, reference=True)
A0, S = 0, 2

HVT = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8_hvt"}
LVT = {"nfet": "sky130_fd_pr__nfet_01v8_lvt", "pfet": "sky130_fd_pr__pfet_01v8"}
FLAVOUR = {model: name for name, table in (("HVT", HVT), ("LVT", LVT))
           for model in table.values()}
OTHER = {HVT[kind]: LVT[kind] for kind in HVT} | {LVT[kind]: HVT[kind] for kind in LVT}

GROUPS = {
    "input_n": ("input inverter nfets", ("XMNA0", "XMNA1")),
    "input_p": ("input inverter pfets", ("XMPA0", "XMPA1")),
    "select_n": ("S inverter nfet", ("XMNS",)),
    "select_p": ("S inverter pfet", ("XMPS",)),
    "gate_n": ("transmission-gate nfets", ("XMT0N", "XMT1N")),
    "gate_p": ("transmission-gate pfets", ("XMT0P", "XMT1P")),
    "output_n": ("output nfets", ("XMNO0", "XMNO1")),
    "output_p": ("output pfets", ("XMPO0", "XMPO1")),
}
AS_DRAWN = "as_drawn"
KIT_ROW = "mux2_1"

# Cells whose datasheet states the threshold of each device group
REQUIRED = (CELL,)

# Why each group has its threshold, beside the figures of the study
REASONS = {
    "input_n": "They only leak, because neither slower edge waits for A0N or A1N to fall.",
    "input_p": "A0N rising sets the slower edge from A0. The 0.63 um HVT pfet is faster than "
               "the one 0.42 um LVT finger that an LVT pfet may be, and leaks less.",
    "select_n": "It only leaks.",
    "select_p": "The one 0.42 um LVT finger is no faster than the 0.63 um HVT pfet, and leaks "
                "more.",
    "gate_n": "They pass M on both slower edges, at no cost in the worst state.",
    "gate_p": "They only leak, because the LVT nfets already carry the slower edges.",
    "output_n": "They pull X down on the slower edge from A0, at no cost in the worst state.",
    "output_p": "They speed only the slower edge from S, which meets its target without them, "
                "at close to three times the worst state.",
}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


class StudyError(RuntimeError):
    """A study input that is missing or wrong, or a run that failed."""


@dataclass
class Figures:
    """Slower-edge delays in s and leakage per state in W of one variant."""
    a0: float
    s: float
    leakage: dict

    @property
    def least(self):
        return measured.extremes(self.leakage)[0]

    @property
    def worst(self):
        return measured.extremes(self.leakage)[1]


def spice_number(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise StudyError(f"{where}: {text!r} is not a SPICE number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIX[match.group(2).lower()]
    return value


def subcircuit(text, name, where):
    """Index of a .subckt's header among the text's lines, and its lines up to its .ends."""
    lines = text.splitlines()
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if start is None and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            body = lines[start:index + 1]
            if any(line.lstrip().startswith("+") for line in body):
                raise StudyError(f"{where}: .subckt {name} has continuation lines, which the "
                                 f"study does not read")
            return start, body
    if start is None:
        raise StudyError(f"{where}: no .subckt {name}")
    raise StudyError(f"{where}: .subckt {name} has no .ends")


def devices(lines, where):
    """Device statements of a subckt: {name: (line index, words)}."""
    found = {}
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0].upper() not in "XM":
            continue
        if len(words) < 6:
            raise StudyError(f"{where}: device line can't be read: {line.strip()!r}")
        if words[0] in found:
            raise StudyError(f"{where}: device {words[0]} appears twice")
        found[words[0]] = (index, words)
    return found


def sizes(words, where):
    """W and L of a device line in um, under the kit's scale of 1 um."""
    found = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if equals:
            found[key.lower()] = spice_number(value, f"{where}, {words[0]} {key}")
    for key in ("w", "l"):
        if key not in found:
            raise StudyError(f"{where}: {words[0]} has no {key}")
    return found


def read_cdl(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing (run from the project root)")
    return path.read_text()


def flip(text, names, where=str(CDL)):
    """The CDL with each named device changed to the other threshold, same W and L."""
    lines = text.splitlines(keepends=True)
    offset, body = subcircuit(text, CELL, where)
    found = devices(body, where)
    for name in names:
        if name not in found:
            raise StudyError(f"{where}: no device {name} in {CELL}")
        index, words = found[name]
        model = words[5]
        if model not in OTHER:
            raise StudyError(f"{where}: {name} is a {model}, which has no other threshold")
        other = OTHER[model]
        width = sizes(words, where)["w"]
        if model == LVT["pfet"] and abs(width - LVT_PFET_FINGER) > 1e-9:
            raise StudyError(f"{where}: {name} is {width} um wide, and a pfet_01v8 is drawn "
                             f"only as {LVT_PFET_FINGER} um fingers")
        line = lines[offset + index]
        line = re.sub(rf"(?<=\s){re.escape(model)}(?=\s|$)", other, line, count=1)

        # A wider HVT pfet becomes one LVT finger, the nearest drawable device
        if other == LVT["pfet"] and abs(width - LVT_PFET_FINGER) > 1e-9:
            line = re.sub(r"(?<=\s)w=\S+", f"w={LVT_PFET_FINGER}", line, count=1, flags=re.I)
        lines[offset + index] = line
    return "".join(lines)


def schematic(text, name, where):
    """A simulation netlist of one subckt: junctions from W, and wiring on each internal net."""
    _, body = subcircuit(text, name, where)
    ports = body[0].split()[2:]
    found = devices(body, where)
    internal = []
    for index, words in found.values():
        size = sizes(words, where)
        if not {"ad", "as", "pd", "ps"} & set(size):
            area = round(DIFFUSION * size["w"], 6)
            perimeter = round(2 * (size["w"] + DIFFUSION), 6)
            body[index] = (f"{body[index].rstrip()} ad={area} as={area} "
                           f"pd={perimeter} ps={perimeter}")
        for net in words[1:5]:
            if net not in ports and net not in internal:
                internal.append(net)
    wiring = [f"Cw{index} {net} 0 {WIRING:.3e}" for index, net in enumerate(internal)]
    lines = [f"* {name} schematic for the threshold study, written by {COMMAND}"]
    lines += body[:-1] + wiring + body[-1:]
    return "\n".join(lines) + "\n", internal


def points(cell):
    """One transient for each sensitising state of A0 and of S."""
    found = []
    for group in (A0, S):
        for side in run.sides(cell, group):
            found.append(Point(f"t{group}_{tag(side)}", group, side, DATASHEET_SLEW, LOAD))
    return found


def figures(cell, values, leakage, where):
    """Slower-edge delays from A0 and from S, and the leakage of every state at GMIN."""
    # Take the slower edge over every sensitising state
    slowest = {}
    for point in points(cell):
        found = values.get(point.key)
        if found is None:
            raise StudyError(f"{where}: point {point.key} is missing")
        for edge in ("d1_x", "d2_x"):
            delay = found.get(edge)
            if not isinstance(delay, float) or delay <= 0:
                raise StudyError(f"{where}: point {point.key} {edge} is {delay!r}, not a delay")
            slowest[point.group] = max(slowest.get(point.group, 0.0), delay)

    # Collect every state at both gmins
    states = {GMIN: {}, FINER_GMIN: {}}
    for state in cell.states():
        for gmin in states:
            key = (tag(state), gmin)
            if key not in leakage:
                raise StudyError(f"{where}: leakage of state {tag(state)} at gmin {gmin:.0e} "
                                 f"is missing")
            states[gmin][tag(state)] = leakage[key]

    # Refuse a state whose leakage still follows gmin
    try:
        moved = measured.converged(states[GMIN], states[FINER_GMIN])
    except measured.MeasureError as error:
        raise StudyError(f"{where}: {error}") from None
    if moved:
        state, share = next(iter(moved.items()))
        raise StudyError(f"{where}: leakage of state {state} moves by {share:.0%} between gmin "
                         f"{GMIN:.0e} and {FINER_GMIN:.0e}")
    return Figures(slowest[A0], slowest[S], states[GMIN])


def simulate(name, cell, netlist, library, corner, folder):
    """One ngspice run of a variant: its transients and its leakage states."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "netlist.spice"
    path.write_text(netlist)
    session = Session(cell, corner, str(path.resolve()), str(library), points(cell), True)
    try:
        values, leakage = run.simulate(session, folder, netlist)
    except (run.CharError, measured.MeasureError, ValueError) as error:
        raise StudyError(f"{name}: {error}") from None
    try:
        return figures(cell, values, leakage, name)
    except StudyError as error:
        raise StudyError(f"{error} (see {folder})") from None


def variants(text):
    """The as-drawn CDL and one CDL per group flipped: {name: (group, CDL text)}."""
    found = {AS_DRAWN: (None, text)}
    for group, (_, names) in GROUPS.items():
        found[group] = (group, flip(text, names))
    return found


def flavour(text, group):
    """HVT or LVT, which every device of a group must share."""
    found = devices(subcircuit(text, CELL, str(CDL))[1], str(CDL))
    kinds = {found[name][1][5] for name in GROUPS[group][1]}
    if len(kinds) != 1:
        raise StudyError(f"{CELL}: {GROUPS[group][0]} mix thresholds ({', '.join(sorted(kinds))})")
    return FLAVOUR[kinds.pop()]


def sources(pdk_root, kit="sky130A"):
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "")) / kit
    try:
        library = models.library(root.parent, kit)
    except models.ModelError as error:
        raise StudyError(str(error)) from None
    spice = root / KIT_SPICE
    if not spice.is_file():
        raise StudyError(f"kit netlist {spice} is missing")
    return library, spice


def read_table(path=TABLE):
    """The rows of a written study, keyed by variant, with numbers as floats."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing; run {COMMAND}")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not lines or lines[0].split(",") != list(COLUMNS):
        raise StudyError(f"{path} has no header row of the study's columns")
    found = {}
    for line in lines[1:]:
        values = line.split(",")
        if len(values) != len(COLUMNS):
            raise StudyError(f"{path}: can't read {line!r}")
        row = dict(zip(COLUMNS, values))
        for column in COLUMNS:
            if column in TEXT_COLUMNS or not row[column]:
                row[column] = row[column] or None
                continue
            try:
                row[column] = float(row[column])
            except ValueError:
                raise StudyError(f"{path}: {column} of {row['variant']} is {row[column]!r}, "
                                 f"not a number") from None
        found[row["variant"]] = row
    missing = [name for name in (AS_DRAWN, *GROUPS, KIT_ROW) if name not in found]
    if missing:
        raise StudyError(f"{path} has no row {missing[0]}")
    return found


def ratio(value, base):
    return value / base if base else None


def rows(text, results):
    """Table rows: the as-drawn design, each flipped group, then the kit schematic."""
    drawn, kit = results[AS_DRAWN], results[KIT_ROW]
    table = []
    for name, found in results.items():
        group = None if name in (AS_DRAWN, KIT_ROW) else name
        row = {"variant": name,
               "devices": " ".join(GROUPS[group][1]) if group else "",
               "drawn": flavour(text, group) if group else "",
               "a0_ps": found.a0 * 1e12, "s_ps": found.s * 1e12,
               "a0_ratio": ratio(found.a0, drawn.a0), "s_ratio": ratio(found.s, drawn.s),
               "worst_pw": found.worst[1] * 1e12, "worst_state": found.worst[0],
               "least_pw": found.least[1] * 1e12, "least_state": found.least[0],
               "worst_ratio": ratio(found.worst[1], drawn.worst[1]),
               "a0_vs_mux2_1": ratio(found.a0, kit.a0), "s_vs_mux2_1": ratio(found.s, kit.s),
               "worst_vs_mux2_1": ratio(found.worst[1], kit.worst[1])}
        if name == KIT_ROW:
            for key in ("a0_ratio", "s_ratio", "worst_ratio"):
                row[key] = None

        # Set the group's LVT version against its HVT version
        if group:
            lvt, hvt = (found, drawn) if row["drawn"] == "HVT" else (drawn, found)
            row["lvt_a0_gain"] = 1 - lvt.a0 / hvt.a0
            row["lvt_s_gain"] = 1 - lvt.s / hvt.s
            row["lvt_leak_cost"] = lvt.worst[1] / hvt.worst[1]
        table.append(row)
    return table


COLUMNS = ("variant", "devices", "drawn", "a0_ps", "a0_ratio", "s_ps", "s_ratio", "worst_pw",
           "worst_state", "least_pw", "least_state", "worst_ratio", "lvt_a0_gain",
           "lvt_s_gain", "lvt_leak_cost", "a0_vs_mux2_1", "s_vs_mux2_1", "worst_vs_mux2_1")
DIGITS = {"a0_ps": 1, "s_ps": 1, "worst_pw": 2, "least_pw": 3}
TEXT_COLUMNS = ("variant", "devices", "drawn", "worst_state", "least_state")


def cell_text(column, value):
    if value is None:
        return ""
    if isinstance(value, float):
        digits = DIGITS.get(column, 3)
        return f"{round(value, digits) + 0.0:.{digits}f}"
    return str(value)


def write_table(table, corner, path):
    """The CSV, whose comment lines give its source and conditions."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# Generated by {COMMAND} from {CDL}; do not edit",
             f"# {corner['name']} {corner['vdd']} V {corner['temp']} C, "
             f"{DATASHEET_SLEW * 1000:.0f} ps 20-80 input ramp, {LOAD * 1000:.0f} fF on X, "
             f"{WIRING * 1e15} fF on each internal net, ad = as = {DIFFUSION} W um^2, "
             f"pd = ps = 2 (W + {DIFFUSION}) um, leakage at gmin {GMIN:.0e}",
             f"# States are A0 A1 S. {KIT_ROW} is the kit schematic ({KIT_CELL}) under the "
             f"same rules. Gains and costs compare each group's LVT version with its HVT "
             f"version.",
             ",".join(COLUMNS)]
    for row in table:
        lines.append(",".join(cell_text(column, row.get(column)) for column in COLUMNS))
    path.write_text("\n".join(lines) + "\n")
    return path


def show(table):
    """The table as aligned text."""
    shown = [column for column in COLUMNS if column != "devices"]
    cells = [shown] + [[cell_text(column, row.get(column)) for column in shown]
                             for row in table]
    widths = [max(len(line[index]) for line in cells) for index in range(len(shown))]
    return "\n".join("  ".join(text.rjust(width) if index else text.ljust(width)
                               for index, (text, width) in enumerate(zip(line, widths)))
                     for line in cells)


def study(pdk_root=None, jobs=MOST_JOBS, cdl=CDL, table_path=TABLE, folder=RUNS,
          limits=run.LIMITS, report=print):
    # Check every input before any run
    text = read_cdl(cdl)
    library, spice = sources(pdk_root)
    try:
        corner = run.corners(limits)[CORNER]
    except (run.CharError, KeyError) as error:
        raise StudyError(f"{limits}: no corner {CORNER} ({error})") from None

    # Write each variant's netlist
    jobs_list = []
    for name, (_, variant) in variants(text).items():
        netlist, _ = schematic(variant, CELL, f"{cdl} ({name})")
        jobs_list.append((name, MUX, netlist))
    netlist, _ = schematic(Path(spice).read_text(), KIT_CELL, str(spice))
    jobs_list.append((KIT_ROW, KIT_MUX, netlist))

    lock = threading.Lock()

    def one(job):
        name, cell, netlist = job
        started = time.monotonic()
        found = simulate(name, cell, netlist, library, corner, Path(folder) / name)
        with lock:
            report(f"thresholds: {name} done ({time.monotonic() - started:.0f} s)")
        return name, found

    # Run the variants and the kit cell
    jobs = max(1, min(jobs, MOST_JOBS))
    report(f"thresholds: {len(jobs_list)} ngspice runs at {corner['name']}, {jobs} at a time, "
           f"under {folder}")
    with ThreadPoolExecutor(jobs) as pool:
        results = dict(pool.map(one, jobs_list))

    # Tabulate against the as-drawn cell and mux2_1
    table = rows(text, results)
    path = write_table(table, corner, table_path)
    report(show(table))
    report(f"thresholds: wrote {path}")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--pdk-root", help="folder that holds sky130A (default $PDK_ROOT)")
    parser.add_argument("--jobs", type=int, default=min(MOST_JOBS, run.workers()),
                        help=f"parallel ngspice runs, at most {MOST_JOBS}")
    options = parser.parse_args(argv)
    try:
        study(options.pdk_root, options.jobs)
    except StudyError as error:
        print(f"thresholds: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
