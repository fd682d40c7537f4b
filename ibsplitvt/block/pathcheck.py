"""Path delay from Liberty tables, against the STA report"""

import re
from bisect import bisect_left
from dataclasses import dataclass
from pathlib import Path

from ..char import libread

PIN_LINE = re.compile(
    r"^\s*(?:(?P<cap>-?\d+\.\d+)\s+)?(?P<slew>-?\d+\.\d+)\s+(?P<delay>-?\d+\.\d+)\s+"
    r"(?P<time>-?\d+\.\d+)\s+(?P<edge>[\^v])\s+(?P<pin>\S+)\s+\((?P<cell>[^()]+)\)\s*$")
OTHER_LINE = re.compile(
    r"^\s*(?:-?\d+\.\d+\s+)*[\^v]?\s*(?:clock \S+ \((?:rise|fall) edge\)|clock network delay "
    r"\((?:ideal|propagated)\)|input external delay|\S+ \((?:in|out)\)|data arrival time)\s*$")
TIME_UNITS = {"1ns": 1.0, "1ps": 1e-3, "10ps": 1e-2, "100ps": 1e-1}
LOAD_UNITS = {"pf": 1.0, "ff": 1e-3}
TOLERANCE = 0.01
BRACES = re.compile(r"[{}]")
CELL = re.compile(r"\bcell\s*\(")


class PathError(ValueError):
    """A path report or a Liberty table that can't be used."""


@dataclass
class Arc:
    instance: str
    cell: str
    from_pin: str
    to_pin: str
    input_edge: str
    edge: str
    slew_ns: float
    load_pf: float
    reported_ns: float
    table_ns: float = 0.0


def pin_lines(report):
    """PIN_LINE matches of the first path of a report_checks text, up to its data arrival time."""
    lines = report.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.startswith("-----"))
    except StopIteration:
        raise PathError("no path table in the report") from None
    pins = []
    for line in lines[start + 1:]:
        if "data arrival time" in line:
            break
        if not line.strip():
            continue
        match = PIN_LINE.match(line)
        if match:
            pins.append(match)
            continue
        if not OTHER_LINE.match(line):
            raise PathError(f"can't read path line {line.strip()!r}")
    else:
        raise PathError("path has no data arrival time")
    return pins


def arcs(report):
    """Cell arcs of the first path of a report_checks text with slew and cap fields."""
    pins = pin_lines(report)
    found = []
    for before, after in zip(pins, pins[1:]):
        instance, _, from_pin = before["pin"].rpartition("/")
        owner, _, to_pin = after["pin"].rpartition("/")
        if not instance or instance != owner:
            continue
        if after["cap"] is None:
            raise PathError(f"output {after['pin']} has no load in the report")
        found.append(Arc(instance, after["cell"], from_pin, to_pin,
                         "rise" if before["edge"] == "^" else "fall",
                         "rise" if after["edge"] == "^" else "fall",
                         float(before["slew"]), float(after["cap"]), float(after["delay"])))
    if not found:
        raise PathError("path has no cell arc")
    return found


def interpolate(index, value):
    """Lower position and weight for linear interpolation, extrapolating at the ends."""
    if len(index) < 2:
        raise PathError("table index has fewer than two points")
    position = min(max(bisect_left(index, value) - 1, 0), len(index) - 2)
    low, high = index[position], index[position + 1]
    return position, (value - low) / (high - low)


def table_value(table, first, second):
    index_1, index_2, rows = table
    row, weight_1 = interpolate(index_1, first)
    column, weight_2 = interpolate(index_2, second)
    low = rows[row][column] * (1 - weight_2) + rows[row][column + 1] * weight_2
    high = rows[row + 1][column] * (1 - weight_2) + rows[row + 1][column + 1] * weight_2
    return low * (1 - weight_1) + high * weight_1


def closing(text, opening):
    """Position just past the brace that closes the one at opening."""
    depth = 0
    for brace in BRACES.finditer(text, opening):
        depth += 1 if brace.group() == "{" else -1
        if depth == 0:
            return brace.end()
    raise PathError("a Liberty group is not closed")


def cell_groups(text, names):
    """Parse only the named cells of a large Liberty text."""
    first = CELL.search(text)
    pieces = [text[:first.start()] if first else text]
    for name in names:
        match = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(name), text)
        if not match:
            raise PathError(f"cell {name} is not in the Liberty")
        pieces.append(text[match.start():closing(text, match.end() - 1)])
    return libread.parse("\n".join(pieces) + "\n}\n")


def applies(timing, input_edge, output_edge):
    """Whether a timing group gives the delay of one input edge to one output edge."""
    kind = timing.attributes.get("timing_type", "combinational")
    if kind == "rising_edge":
        return input_edge == "rise"
    if kind == "falling_edge":
        return input_edge == "fall"
    if kind not in ("combinational", "combinational_rise", "combinational_fall"):
        return False
    if kind != "combinational" and not kind.endswith(output_edge):
        return False
    sense = timing.attributes.get("timing_sense", "non_unate")
    if sense == "positive_unate":
        return input_edge == output_edge
    if sense == "negative_unate":
        return input_edge != output_edge
    return True


class Tables:
    """Delay tables of the cells on a path, from several Liberty files."""

    def __init__(self, paths, names):
        self.cells, self.scale = {}, {}
        wanted = set(names)
        for path in paths:
            text = Path(path).read_text()
            present = [name for name in wanted if re.search(
                r'\bcell\s*\(\s*"?%s"?\s*\)' % re.escape(name), text)]
            if not present:
                continue
            library = cell_groups(text, present)
            time_unit = TIME_UNITS.get(str(library.attribute("time_unit")).replace(" ", ""))
            load = library.attributes.get("capacitive_load_unit")
            if time_unit is None or not load:
                raise PathError(f"{path}: time or load unit can't be read")
            amount, unit = load[0][0], load[0][1].lower()
            if unit not in LOAD_UNITS:
                raise PathError(f"{path}: load unit {unit!r} can't be read")
            templates = {group.name: group for group in library.find("lu_table_template")}
            for cell in library.find("cell"):
                self.cells[cell.name] = (cell, templates)
                self.scale[cell.name] = (time_unit, float(amount) * LOAD_UNITS[unit])
            wanted -= set(present)
        if wanted:
            raise PathError(f"no Liberty holds {', '.join(sorted(wanted))}")

    def delay(self, arc):
        """Largest table delay over the timing groups that give this arc's edges, in ns."""
        cell, templates = self.cells[arc.cell]
        time_unit, load_unit = self.scale[arc.cell]
        pin = cell.one("pin", arc.to_pin)
        found = []
        for timing in pin.find("timing"):
            if timing.attributes.get("related_pin", "").strip() != arc.from_pin:
                continue
            if not applies(timing, arc.input_edge, arc.edge):
                continue
            for table_group in timing.find(f"cell_{arc.edge}"):
                where = f"{arc.cell} {arc.from_pin} to {arc.to_pin} cell_{arc.edge}"
                table = libread.lookup(table_group, where)
                template = templates.get(table_group.name)
                first = template.attributes.get("variable_1", "") if template else ""
                load = arc.load_pf / load_unit
                slew = arc.slew_ns / time_unit
                if "capacitance" in str(first):
                    value = table_value(table, load, slew)
                else:
                    value = table_value(table, slew, load)
                found.append(value * time_unit)
        if not found:
            raise PathError(f"{arc.cell} has no cell_{arc.edge} from {arc.input_edge} of "
                            f"{arc.from_pin} to {arc.to_pin}")
        return max(found)


def check(report, liberty_paths, tolerance=TOLERANCE):
    """Each arc's table delay and the sums; raises when the sums differ by more than tolerance."""
    path = arcs(report)
    tables = Tables(liberty_paths, {arc.cell for arc in path})
    for arc in path:
        arc.table_ns = tables.delay(arc)
    reported = sum(arc.reported_ns for arc in path)
    table = sum(arc.table_ns for arc in path)
    if reported <= 0:
        raise PathError("path delay is not positive")
    difference = (table - reported) / reported
    result = {"arcs": [vars(arc) for arc in path], "reported_ns": reported,
              "table_ns": table, "difference": difference, "tolerance": tolerance}
    if abs(difference) > tolerance:
        raise PathError(f"Liberty sum {table:.4f} ns differs from the reported "
                        f"{reported:.4f} ns by {difference:+.2%}, over {tolerance:.0%}")
    return result
