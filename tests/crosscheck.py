"""Hand checks of characterised figures"""

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from ibsplitvt.char import libread
from ibsplitvt.char.deck import statements
from ibsplitvt.char.logic import CELLS

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build" / "char"
REFERENCE = ROOT / "doc" / "cells" / "reference"
EXTRACTED = ROOT / "build" / "extracted"

# Limits of the checks
LEAKAGE_FACTOR = 2.0
CAPACITANCE_SHARE = 0.35
ENERGY_RATIO = (1.0, 2.0)
FALL_SHARE = 0.2
LOAD_SHARE = 0.1

GROUP = re.compile(r"leakage_power\s*\(\s*\)\s*\{([^{}]*)\}")
ATTRIBUTE = re.compile(r"(\w+)\s*:\s*(\"[^\"]*\"|[^;\s]+)\s*;")


class ResultError(AssertionError):
    """A result, netlist or Liberty file that is missing or can't be read."""


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ResultError(f"{where}: {value!r} is not a number")
    return float(value)


@dataclass
class Result:
    """One cell at one corner, as build/char/CORNER/CELL.json holds it."""
    path: Path
    data: dict

    def item(self, *keys):
        node = self.data
        for key in keys:
            try:
                node = node[key]
            except (KeyError, IndexError, TypeError):
                name = "/".join(str(key) for key in keys)
                raise ResultError(f"{self.path}: {name} is missing") from None
        return node

    def numbers(self, *keys):
        values = self.item(*keys)
        if not isinstance(values, list) or not values:
            raise ResultError(f"{self.path}: {'/'.join(keys)} is not a list of numbers")
        return [number(value, f"{self.path}: {'/'.join(keys)}") for value in values]

    @property
    def vdd(self):
        return number(self.item("vdd"), f"{self.path}: vdd")

    @property
    def slews(self):
        return self.numbers("slews")

    @property
    def loads(self):
        return self.numbers("loads")

    def capacitance(self, pin, edge):
        """Pin capacitance in pF."""
        return number(self.item("capacitance", pin, edge), f"{self.path}: {pin} {edge}")

    def leakage(self, gmin):
        """Leakage of every state in nW at one gmin ("1e-15")."""
        states = self.item("leakage", gmin)
        if not isinstance(states, dict) or not states:
            raise ResultError(f"{self.path}: leakage at gmin {gmin} holds no states")
        return {tag: number(value, f"{self.path}: leakage {tag} at gmin {gmin}")
                for tag, value in states.items()}

    def table(self, output, pins, edge, kind):
        """One table of the arc from pins to output, rows by slew and columns by load."""
        arcs = [arc for arc in self.item("arcs")
                if isinstance(arc, dict) and arc.get("output") == output
                and arc.get("pins") == list(pins)]
        where = f"{self.path}: {'/'.join(pins)} to {output}, {edge} {kind}"
        if len(arcs) != 1:
            raise ResultError(f"{where}: {len(arcs)} arcs found, 1 expected")
        try:
            rows = arcs[0]["tables"][edge][kind]
        except (KeyError, TypeError):
            raise ResultError(f"{where}: table is missing") from None
        shape = (len(self.slews), len(self.loads))
        if (not isinstance(rows, list) or len(rows) != shape[0]
                or any(not isinstance(row, list) or len(row) != shape[1] for row in rows)):
            raise ResultError(f"{where}: table is not {shape[0]} by {shape[1]}")
        return [[number(value, where) for value in row] for row in rows]


def read_result(cell, corner, folder=None):
    """A cell's result at a corner; a kit cell's is the committed reference data."""
    if folder is None:
        folder = REFERENCE if CELLS[cell].reference else RESULTS
    path = Path(folder) / corner / f"{cell}.json"
    if not path.is_file():
        raise ResultError(f"{path} is missing; run ibsplitvt char first")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ResultError(f"{path} can't be read: {error}") from None
    if not isinstance(data, dict) or data.get("cell") != cell or data.get("corner") != corner:
        raise ResultError(f"{path} is not the result of {cell} at {corner}")
    return Result(path, data)


# Liberty leakage

def read_leakage(path):
    """Leakage by when condition, {when: value in the file's unit}, from leakage_power groups."""
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"{path} is missing")
    found = {}
    for body in GROUP.findall(path.read_text()):
        attributes = dict(ATTRIBUTE.findall(body))
        if "value" not in attributes or "when" not in attributes:
            raise ResultError(f"{path}: a leakage_power group lacks its value or when")
        when = attributes["when"].strip('"')
        if when in found:
            raise ResultError(f"{path}: when {when!r} appears twice")
        try:
            found[when] = number(float(attributes["value"]), f"{path}: when {when!r}")
        except ValueError:
            raise ResultError(f"{path}: when {when!r} has value {attributes['value']!r}") from None
    if not found:
        raise ResultError(f"{path} holds no leakage_power group")
    return found


def state_tag(when, groups):
    """State tag of a when condition: one digit per input group, in order."""
    known = {pin for group in groups for pin in group}
    values = {}
    for term in when.split("&"):
        term = term.strip()
        pin = term[1:] if term.startswith("!") else term
        if pin not in known or pin in values:
            raise ResultError(f"when {when!r}: {pin!r} is unknown or named twice")
        values[pin] = 0 if term.startswith("!") else 1
    digits = []
    for group in groups:
        found = {values.get(pin) for pin in group}
        if None in found or len(found) != 1:
            raise ResultError(f"when {when!r} doesn't give {'/'.join(group)} one value")
        digits.append(str(found.pop()))
    return "".join(digits)


def ranked(states):
    """State tags from the least leakage to the greatest."""
    return sorted(states, key=states.get)


# Extracted netlists

@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    sizes: dict


def read_netlist(path, cell):
    """Devices and capacitors of one subcircuit: ([Device], [(net, net, farads)])."""
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"{path} is missing; run ibsplitvt build first")
    try:
        lines = statements(path.read_text())
    except ValueError as error:
        raise ResultError(f"{path}: {error}") from None

    devices, capacitors, inside, ended = [], [], False, False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if not inside:
            continue
        if head == ".ends":
            ended = True
            break
        if head.startswith("x"):
            devices.append(device(words, path))
        elif head.startswith("c") and len(words) == 4:
            try:
                capacitors.append((words[1], words[2], float(words[3])))
            except ValueError:
                raise ResultError(f"{path}: can't read {line!r}") from None
        else:
            raise ResultError(f"{path}: can't read {line!r}")
    if not ended:
        raise ResultError(f"{path} has no complete .subckt {cell}")
    if not devices:
        raise ResultError(f"{path}: .subckt {cell} holds no device")
    return devices, capacitors


def device(words, path):
    sizes = {}
    for item in words[6:]:
        name, _, text = item.partition("=")
        try:
            sizes[name.lower()] = float(text)
        except ValueError:
            raise ResultError(f"{path}: {words[0]} has {item!r}") from None
    if len(words) < 6 or any(name not in sizes for name in ("w", "l", "ad", "pd", "as", "ps")):
        raise ResultError(f"{path}: {words[0]} lacks its nets, model or sizes")
    return Device(words[0], *words[1:6], sizes)


def wiring(capacitors, net):
    """Capacitance of every capacitor that touches a net, F."""
    return sum(value for first, second, value in capacitors
               if net in (first, second) and first != second)


# Comparisons

def within_factor(measured, reference, factor=LEAKAGE_FACTOR):
    if reference <= 0:
        raise ValueError(f"reference {reference!r} is not positive")
    return measured > 0 and reference / factor <= measured <= reference * factor


def within_share(measured, reference, share=CAPACITANCE_SHARE):
    return abs(measured - reference) <= share * abs(reference)


def ratio_between(measured, reference, bounds=ENERGY_RATIO):
    if reference <= 0:
        raise ValueError(f"reference {reference!r} is not positive")
    low, high = bounds
    return low <= measured / reference <= high


def fall_is_small(rise, fall, share=FALL_SHARE):
    """True when the falling edge's energy, either sign, is a small part of the rising one's."""
    return rise > 0 and abs(fall) <= share * rise


def load_independent(energies, loads, vdd, share=LOAD_SHARE):
    """True when energy moves over the loads by less than share of the loads' own C V^2 span."""
    span = (max(loads) - min(loads)) * vdd ** 2
    return max(energies) - min(energies) <= share * span


# Liberty tables

def interpolate(index_1, index_2, rows, first, second):
    """A Liberty table's value at (first, second) by bilinear interpolation inside its span."""
    where = f"table at ({first}, {second})"
    for index in (index_1, index_2):
        if len(index) < 2 or any(low >= high for low, high in zip(index, index[1:])):
            raise ResultError(f"{where}: index {index} does not rise")
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise ResultError(f"{where}: values are not {len(index_1)} by {len(index_2)}")
    if not (index_1[0] <= first <= index_1[-1] and index_2[0] <= second <= index_2[-1]):
        raise ResultError(f"{where} lies outside the table")

    def span(index, value):
        position = max(0, min(len(index) - 2,
                              next(i for i in range(len(index)) if index[i + 1] >= value)))
        share = (value - index[position]) / (index[position + 1] - index[position])
        return position, share

    i, row_share = span(index_1, first)
    j, column_share = span(index_2, second)
    low = rows[i][j] + column_share * (rows[i][j + 1] - rows[i][j])
    high = rows[i + 1][j] + column_share * (rows[i + 1][j + 1] - rows[i + 1][j])
    return low + row_share * (high - low)


def timing(library, cell, pin, output, when=None):
    """The timing group of a cell's arc from pin to output, and of the when condition where
    the arc has more than one group."""
    try:
        pin_group = library.one("cell", cell).one("pin", output)
        found = [group for group in pin_group.find("timing")
                 if group.attributes.get("related_pin") == pin]
    except libread.LibertyError as error:
        raise ResultError(f"{cell}: {error}") from None
    if len(found) > 1 and when is not None:
        found = [group for group in found if group.attributes.get("when") == when]
    if len(found) != 1:
        raise ResultError(f"{cell}: {len(found)} timing groups from {pin} to {output} "
                          f"when {when}, not one")
    return found[0]


def table_value(group, kind, slew, load):
    """One table (cell_rise, rise_transition and so on) of a timing group at a slew and load."""
    try:
        index_1, index_2, rows = libread.lookup(group.one(kind), kind)
    except libread.LibertyError as error:
        raise ResultError(str(error)) from None
    return interpolate(index_1, index_2, rows, slew, load)
