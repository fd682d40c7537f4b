"""Weakest kit output"""

import fnmatch
import itertools
import os
import re
from dataclasses import dataclass
from pathlib import Path

from ibsplitvt.char import libread

LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
PLATFORM_CONFIG = "platforms/sky130hd/config.mk"

LOAD = "total_output_net_capacitance"

# Three-state arcs are left out, so an output with no other cell_rise (the tie cell's HI and
# LO) is skipped
ENABLE_ARCS = {"three_state_enable", "three_state_disable"}

TIME_UNIT = re.compile(r"^\s*([0-9.]+)\s*(ps|ns|us)\s*$", re.I)
TIME_SCALE = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}
LOAD_SCALE = {"ff": 1e-15, "pf": 1e-12}

FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|([!'&*|+^()]))")


# Strength in kohm (ps/fF), the cell_rise slope between the two largest loads of the slowest
# rising arc, greatest over input slews
@dataclass(frozen=True)
class Output:
    cell: str
    pin: str
    related: str
    kohm: float
    held: tuple
    function: str = ""


class WeakestError(ValueError):
    """A Liberty or platform file that gives no weakest output."""


# Liberty function

def function_tokens(text):
    position, found = 0, []
    text = text.strip()
    while position < len(text):
        match = FUNCTION_TOKEN.match(text, position)
        if not match or match.end() == position:
            raise WeakestError(f"can't read {text[position:]!r} in function {text!r}")
        name, constant, mark = match.groups()
        if name:
            found.append(("name", name))
        elif constant:
            found.append(("constant", int(constant)))
        else:
            found.append(("mark", mark))
        position = match.end()
    return found


def function_names(text):
    return sorted({value for kind, value in function_tokens(text) if kind == "name"})


def evaluate(text, values):
    """Value of a Liberty function: ! and ' first, then & * or adjacency, then ^, then | +."""
    items = function_tokens(text)
    position = 0

    def peek():
        return items[position] if position < len(items) else None

    def take():
        nonlocal position
        if position >= len(items):
            raise WeakestError(f"function {text!r} ends early")
        position += 1
        return items[position - 1]

    def primary():
        kind, value = take()
        if (kind, value) == ("mark", "!"):
            result = 1 - primary()
        elif (kind, value) == ("mark", "("):
            result = either()
            if take() != ("mark", ")"):
                raise WeakestError(f"function {text!r} lacks a ')'")
        elif kind == "constant":
            result = value
        elif kind == "name":
            if value not in values:
                raise WeakestError(f"function {text!r} names {value!r}, which has no value")
            result = 1 if values[value] else 0
        else:
            raise WeakestError(f"unexpected {value!r} in function {text!r}")
        while peek() == ("mark", "'"):
            take()
            result = 1 - result
        return result

    def both():
        result = primary()
        while True:
            item = peek()
            if item in (("mark", "&"), ("mark", "*")):
                take()
            elif item is None or item[0] == "mark" and item[1] not in "!(":
                return result
            result &= primary()

    def exclusive():
        result = both()
        while peek() == ("mark", "^"):
            take()
            result ^= both()
        return result

    def either():
        result = exclusive()
        while peek() in (("mark", "|"), ("mark", "+")):
            take()
            result |= exclusive()
        return result

    result = either()
    if position != len(items):
        raise WeakestError(f"can't read function {text!r} past {items[position][1]!r}")
    return result


def sensitising(function, related, inputs, when=None):
    """Every state of the other inputs of the function (and of the arc's when) in which
    related switches the function."""
    names = function_names(function)
    if related not in names:
        return ()
    names = sorted(set(names) | set(function_names(when) if when else ()))
    if any(name not in inputs for name in names):
        return ()
    others = [name for name in names if name != related]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        if when and not any(evaluate(when, {**state, related: level}) for level in (0, 1)):
            continue
        if evaluate(function, {**state, related: 0}) != evaluate(function, {**state, related: 1}):
            states.append(state)
    return tuple(states)


# Units and tables

def ohms_per_unit(library):
    """Ohms of one Liberty time unit over one capacitance unit."""
    time_text = library.attributes.get("time_unit")
    match = TIME_UNIT.match(time_text or "")
    if not match:
        raise WeakestError(f"library {library.name!r} has no time_unit that can be read ({time_text!r})")
    seconds = float(match[1]) * TIME_SCALE[match[2].lower()]
    load = library.attributes.get("capacitive_load_unit")
    if not isinstance(load, list) or len(load[0]) != 2 or load[0][1].lower() not in LOAD_SCALE:
        raise WeakestError(f"library {library.name!r} has no capacitive_load_unit that can be read")
    try:
        farads = float(load[0][0]) * LOAD_SCALE[load[0][1].lower()]
    except ValueError:
        raise WeakestError(f"library {library.name!r} has a capacitive_load_unit of "
                           f"{load[0][0]!r}") from None
    return seconds / farads


def axes(table, templates, where):
    """The load and slew index of a table, from its own indexes or its template's."""
    template = templates.get(table.name)
    found = {}
    for number in (1, 2):
        variable = template.attributes.get(f"variable_{number}") if template else None
        if variable is None:
            if number == 1:
                raise WeakestError(f"{where}: its template {table.name!r} is missing or has no "
                                   f"variable_1")
            continue
        source = table if f"index_{number}" in table.attributes else template
        if f"index_{number}" not in source.attributes:
            raise WeakestError(f"{where}: no index_{number}")
        found[variable] = (number, libread.floats(source.attributes[f"index_{number}"][0], where))
    if LOAD not in found:
        raise WeakestError(f"{where}: the table has no {LOAD} axis")
    return found


def slope(table, templates, where):
    """Greatest slope over slews between the two largest loads, in Liberty units."""
    try:
        found = axes(table, templates, where)
        load_axis, loads = found[LOAD]
        values = table.attribute("values")[0]
        rows = [libread.floats([line], where) for line in values]
    except libread.LibertyError as error:
        raise WeakestError(str(error)) from None
    others = [index for variable, (number, index) in found.items() if variable != LOAD]
    other = others[0] if others else [0.0]

    # Check table size
    if len(found) == 1:
        rows = [[value for row in rows for value in row]]
    by_slew = load_axis == 2 or len(found) == 1
    expected = (len(other), len(loads)) if by_slew else (len(loads), len(other))
    if len(rows) != expected[0] or any(len(row) != expected[1] for row in rows):
        given = sum(len(row) for row in rows)
        raise WeakestError(f"{where}: {given} values for an index of {expected[0]} by {expected[1]}")
    if len(loads) < 2:
        raise WeakestError(f"{where}: fewer than two loads")

    # Take the two largest loads
    columns = rows if by_slew else [list(line) for line in zip(*rows)]
    order = sorted(range(len(loads)), key=lambda position: loads[position])
    upper, lower = order[-1], order[-2]
    if loads[upper] == loads[lower]:
        raise WeakestError(f"{where}: its two largest loads are equal")
    return max((line[upper] - line[lower]) / (loads[upper] - loads[lower]) for line in columns)


# Reading

def usable(cell, patterns):
    if any(fnmatch.fnmatchcase(cell.name, pattern) for pattern in patterns):
        return False
    return str(cell.attributes.get("dont_use", "false")).lower() != "true"


def signal_pins(cell):
    pins = list(cell.find("pin"))
    for bus in cell.find("bus"):
        pins.extend(bus.find("pin"))
    return pins


def outputs_of(cell, templates, scale):
    pins = signal_pins(cell)
    directions = {pin.name: str(pin.attributes.get("direction", "")).lower() for pin in pins}
    driven = [pin for pin in pins if directions[pin.name] in ("output", "inout")]

    # Skip decap, fill, tap and antenna cells
    lone_input = len(pins) == 1 and directions[pins[0].name] == "input" and not pins[0].find("timing")
    if not pins or lone_input:
        return []
    if not driven:
        raise WeakestError(f"cell {cell.name} has no output pin")

    inputs = {name for name, direction in directions.items() if direction in ("input", "inout")}
    found = []
    for pin in driven:
        arcs = []
        for timing in pin.find("timing"):
            if timing.attributes.get("timing_type", "combinational") in ENABLE_ARCS:
                continue
            for table in timing.find("cell_rise"):
                where = (f"{cell.name} pin {pin.name} cell_rise from "
                         f"{timing.attributes.get('related_pin')}")
                arcs.append((slope(table, templates, where), timing))
        if not arcs:
            continue

        # Take the slowest rising arc
        value, timing = max(arcs, key=lambda arc: arc[0])
        related = str(timing.attributes.get("related_pin", "")).split()
        if len(related) != 1:
            raise WeakestError(f"{cell.name} pin {pin.name}: its slowest rising arc has related_pin "
                               f"{timing.attributes.get('related_pin')!r}, not one pin")
        function = pin.attributes.get("function")
        when = timing.attributes.get("when")
        held = sensitising(function, related[0], inputs, when) if function else ()
        found.append(Output(cell.name, pin.name, related[0], value * scale / 1e3, held,
                            function or ""))
    return found


def read(text, dont_use=()):
    """Every output of every usable cell, greatest kohm first."""
    try:
        library = libread.parse(text)
    except libread.LibertyError as error:
        raise WeakestError(f"the Liberty does not parse: {error}") from None
    scale = ohms_per_unit(library)
    templates = {group.name: group for group in library.find("lu_table_template")}
    found = []
    for cell in library.find("cell"):
        if usable(cell, dont_use):
            found.extend(outputs_of(cell, templates, scale))
    if not found:
        raise WeakestError(f"library {library.name!r} has no usable output with a cell_rise table")
    return sorted(found, key=lambda output: (-output.kohm, output.cell, output.pin))


def weakest(text, dont_use=()):
    return read(text, dont_use)[0]


# Platform configuration

def dont_use_cells(config_text):
    """The names and patterns that a platform config.mk gives DONT_USE_CELLS."""
    lines = []
    for line in config_text.replace("\\\r\n", " ").replace("\\\n", " ").splitlines():
        lines.append(line.split("#", 1)[0])
    names = []
    assignment = re.compile(r"^\s*(?:export\s+|override\s+)*DONT_USE_CELLS\s*(\+=|\?=|:=|::=|=)(.*)$")
    for line in lines:
        match = assignment.match(line)
        if not match:
            continue
        operator, words = match[1], match[2].split()
        if operator == "+=":
            names.extend(words)
        elif operator == "?=":
            if not names:
                names = list(words)
        else:
            names = list(words)
    return tuple(names)


CACHE = {}


def kit_outputs(pdk_root=None, flow_home=None):
    """Every usable output of the kit's tt Liberty on the sky130hd platform, read once."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    flow_home = flow_home or os.environ.get("FLOW_HOME")
    if not pdk_root:
        raise WeakestError("PDK_ROOT is not set")
    if not flow_home:
        raise WeakestError("FLOW_HOME is not set")
    liberty = Path(pdk_root) / LIBERTY
    config = Path(flow_home) / PLATFORM_CONFIG
    key = (str(liberty.resolve()), str(config.resolve()))
    if key not in CACHE:
        texts = []
        for path in (liberty, config):
            try:
                texts.append(path.read_text())
            except OSError as error:
                raise WeakestError(f"can't read {path}: {error.strerror or error}") from None
        CACHE[key] = tuple(read(texts[0], dont_use_cells(texts[1])))
    return CACHE[key]


def kit_weakest(pdk_root=None, flow_home=None):
    """The weakest output of the kit's tt Liberty that the sky130hd platform may place."""
    return kit_outputs(pdk_root, flow_home)[0]
