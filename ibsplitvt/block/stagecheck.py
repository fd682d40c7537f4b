"""Transistor-level stage check"""

import itertools
import json
import os
import re
import resource
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells as library_cells
from ..char import libread, measured
from ..char.deck import ports
from ..char.logic import CELLS, LogicError, evaluate
from ..char.run import SPICEINIT
from .pathcheck import PathError, applies, cell_groups, pin_lines, table_value

# Swing and delay limits (shares of VDD and of OpenSTA's stage)
RAIL_SHARE = 0.1
DELAY_SHARE = 0.15

# Liberty slews are 20% to 80%, so a full ramp is the slew over 0.6
RAMP_SHARE = 0.6

# Run timing. A register driver is clocked twice, the first time to load the other level, and
# WINDOW after the measured edge is one clock period of the CRC-16 block.
EDGE_AT = 0.2e-9
FLOP_CYCLE = 4e-9
DATA_SHARE = 0.75
WINDOW = 5e-9
STEP = 1e-12

# Let the kernel stop a hung ngspice after this much CPU time, so its run fails
CPU_LIMIT = 600

PROCESS_PINS = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "0", "VNB": "0"}
SIGNOFF = "signoff/ibsplitvt.toml"


class StageError(RuntimeError):
    """A stage check that can't run or that failed; the message is one line."""


@dataclass
class Point:
    pin: str
    cell: str
    edge: str
    slew: float
    time: float
    cap: float = None
    delay: float = 0.0

    @property
    def instance(self):
        return self.pin.rpartition("/")[0]

    @property
    def name(self):
        return self.pin.rpartition("/")[2]


@dataclass
class Run:
    """One simulated edge of one instance behind its driver at one corner."""
    instance: str
    cell: str
    corner: str
    edge: str
    input: str
    output: str
    output_edge: str
    driver: str
    driver_cell: str
    driver_input: str
    driver_edge: str
    slew_ns: float
    sta_ns: float
    worst: bool
    switching: dict
    side: dict
    driver_side: dict
    driver_group: tuple
    loads: dict
    flop: dict = None
    items: dict = field(default_factory=dict)
    port: bool = False
    driven_edge: str = None

    @property
    def key(self):
        name = re.sub(r"[^A-Za-z0-9_]", "_", self.instance)
        return f"{name}_{self.input}_{self.driver_input}_{self.corner}_{self.edge}"


# Path reports

def report_points(text, where):
    """Every pin of the data path of a report_checks text, up to its data arrival time."""
    if "No paths found" in text:
        raise StageError(f"{where}: OpenSTA found no path")
    try:
        pins = pin_lines(text)
    except PathError as error:
        raise StageError(f"{where}: {error}") from None
    return [Point(match["pin"], match["cell"], "rise" if match["edge"] == "^" else "fall",
                  float(match["slew"]), float(match["time"]),
                  float(match["cap"]) if match["cap"] else None, float(match["delay"]))
            for match in pins]


def pin_point(points, pin, where):
    found = [point for point in points if point.pin == pin]
    if len(found) != 1:
        raise StageError(f"{where}: {pin} is {len(found)} times on the path, not once")
    return found[0]


# Routed netlist

@dataclass
class Netlist:
    instances: dict
    ports: dict

    def pins_on(self, net):
        return [(name, pin) for name, (_, pins) in self.instances.items()
                for pin, on in pins.items() if on == net]


def plain(name):
    """A Verilog or SPEF name without its escapes."""
    name = name.strip()
    if name.startswith("\\"):
        return name[1:].strip()
    return re.sub(r"\\(.)", r"\1", name)


IDENTIFIER = r"(?:\\\S+\s|[A-Za-z_][\w$]*)"
INSTANCE = re.compile(rf"^\s*({IDENTIFIER})\s*({IDENTIFIER})\s*\((.*?)\)\s*;", re.M | re.S)
CONNECTION = re.compile(rf"\.(\w+)\s*\(\s*((?:\\\S+\s)|[^()\s]*)\s*\)")
DECLARATION = re.compile(r"^\s*(input|output|inout)\s*(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*([^;]+);",
                         re.M)


def read_netlist(text):
    """Instances {name: (cell, {pin: net})} and ports {name: direction} of a flat netlist."""
    body = re.search(r"\bmodule\b.*?\);(.*)\bendmodule\b", text, re.S)
    if not body:
        raise StageError("the netlist has no module")
    ports_found = {}
    for direction, _, high, low, names in DECLARATION.findall(body.group(1)):
        for name in names.split(","):
            name = plain(name)
            if high:
                for bit in range(min(int(high), int(low)), max(int(high), int(low)) + 1):
                    ports_found[f"{name}[{bit}]"] = direction
            else:
                ports_found[name] = direction
    instances = {}
    for cell, name, connections in INSTANCE.findall(body.group(1)):
        cell = plain(cell)
        if cell in ("module", "wire", "input", "output", "inout", "assign"):
            continue
        pins = {pin: plain(net) for pin, net in CONNECTION.findall(connections) if net.strip()}
        instances[plain(name)] = (cell, pins)
    if not instances:
        raise StageError("the netlist has no instance")
    return Netlist(instances, ports_found)


# Parasitics

UNITS = {"PF": 1.0, "FF": 1e-3}


def spef_totals(text):
    """Total capacitance of every net of a SPEF, pF, keyed by plain net name."""
    unit = re.search(r"^\*C_UNIT\s+([\d.]+)\s+(\w+)", text, re.M)
    if not unit or unit.group(2).upper() not in UNITS:
        raise StageError("the SPEF has no C_UNIT that can be read")
    scale = float(unit.group(1)) * UNITS[unit.group(2).upper()]
    mapped = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^(?=\*(?!\d))", text, re.M | re.S)
    if section:
        for line in section.group(1).split("\n"):
            words = line.split()
            if len(words) == 2:
                mapped[words[0]] = words[1]
    totals = {}
    for name, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        try:
            totals[plain(mapped.get(name, name))] = float(value) * scale
        except ValueError:
            raise StageError(f"the SPEF gives net {name} a total of {value!r}") from None
    if not totals:
        raise StageError("the SPEF has no D_NET")
    return totals


PORTS = re.compile(r"\[get_ports\s+(?:\{([^}]*)\}|([^\s\]]+))\s*\]")


def sdc_drivers(text):
    """The driving cell of each input port of an SDC: (cell, pin, {edge: input slew ns})."""
    found = {}
    for line in text.splitlines():
        if not line.strip().startswith("set_driving_cell"):
            continue
        cell = re.search(r"-lib_cell\s+(\S+)", line)
        pin = re.search(r"-pin\s+\{?(\w+)\}?", line)
        names = PORTS.search(line)
        if not cell or not pin or not names:
            raise StageError(f"can't read SDC line {line.strip()!r}")
        slews = {edge: float(value.group(1)) if value else 0.0 for edge, value in (
            (edge, re.search(rf"-input_transition_{edge}\s+([\d.eE+-]+)", line))
            for edge in ("rise", "fall"))}
        for name in (names.group(1) or names.group(2)).split():
            found[name] = (cell.group(1), pin.group(1), slews)
    return found


def sdc_loads(text):
    """Output port loads of an SDC, pF."""
    found = {}
    for value, rest in re.findall(r"^\s*set_load\s+(?:-pin_load\s+)?([\d.eE+-]+)\s+(.*)$",
                                  text, re.M):
        names = PORTS.search(rest)
        if not names:
            raise StageError(f"can't read the ports of set_load {value} {rest.strip()}")
        for name in (names.group(1) or names.group(2)).split():
            found[name] = float(value)
    return found


# Liberty

class Liberty:
    """The cells of a corner that the check needs, from the kit's and the library's files."""

    def __init__(self, paths, names):
        self.cells, self.templates, self.units = {}, {}, {}
        wanted = set(names)
        for path in paths:
            text = Path(path).read_text()
            present = [name for name in wanted
                       if re.search(r'\bcell\s*\(\s*"?%s"?\s*\)' % re.escape(name), text)]
            if not present:
                continue
            top = cell_groups(text, present)
            load = top.attributes.get("capacitive_load_unit")
            unit = load[0][1].lower() if load else None
            if unit not in ("pf", "ff") or str(top.attributes.get("time_unit")) != "1ns":
                raise StageError(f"{path}: time or load unit can't be read")
            scale = float(load[0][0]) * (1.0 if unit == "pf" else 1e-3)
            templates = {group.name: group for group in top.find("lu_table_template")}
            for cell in top.find("cell"):
                self.cells[cell.name], self.templates[cell.name] = cell, templates
                self.units[cell.name] = scale
            wanted -= set(present)
        if wanted:
            raise StageError(f"no Liberty holds {', '.join(sorted(wanted))}")

    def pin(self, cell, pin):
        try:
            return self.cells[cell].one("pin", pin)
        except libread.LibertyError:
            raise StageError(f"{cell} has no pin {pin} in the Liberty") from None

    def direction(self, cell, pin):
        return self.pin(cell, pin).attributes.get("direction")

    def inputs(self, cell):
        return sorted(group.name for group in self.cells[cell].find("pin")
                      if group.attributes.get("direction") == "input")

    def outputs(self, cell):
        return sorted(group.name for group in self.cells[cell].find("pin")
                      if group.attributes.get("direction") == "output")

    def capacitance(self, cell, pin, edge):
        """A pin's capacitance for a rising or falling net, pF, as OpenSTA takes it."""
        attributes = self.pin(cell, pin).attributes
        value = attributes.get(f"{edge}_capacitance", attributes.get("capacitance"))
        if value is None:
            raise StageError(f"{cell} pin {pin} has no capacitance in the Liberty")
        return float(value) * self.units[cell]

    def function(self, cell, pin):
        value = self.pin(cell, pin).attributes.get("function")
        if value is None:
            raise StageError(f"{cell} pin {pin} has no function in the Liberty")
        return value

    def flop(self, cell):
        found = self.cells[cell].find("ff")
        return found[0] if found else None

    def delays(self, cell, related, output, input_edge, output_edge, slew, load):
        """(when, delay ns) of every timing group of an arc at one slew and load."""
        found = []
        for timing in self.pin(cell, output).find("timing"):
            if timing.attributes.get("related_pin", "").strip() != related:
                continue
            if not applies(timing, input_edge, output_edge):
                continue
            for group in timing.find(f"cell_{output_edge}"):
                try:
                    table = libread.lookup(group, f"{cell} {related} to {output}")
                except libread.LibertyError as error:
                    raise StageError(f"{cell} {related} to {output}: {error}") from None
                template = self.templates[cell].get(group.name)
                first = template.attributes.get("variable_1", "") if template else ""
                load_value = load / self.units[cell]
                value = (table_value(table, load_value, slew) if "capacitance" in str(first)
                         else table_value(table, slew, load_value))
                found.append((timing.attributes.get("when"), value))
        return found


# Loads

def lumped(net, edge, netlist, totals, liberty, skip, port_loads):
    """A net's total capacitance from the SPEF plus the Liberty capacitance of every input pin
    on it other than those of the instance skip, and any output port's load, pF; with the
    items that make it up."""
    if net not in totals:
        raise StageError(f"net {net} is not in the SPEF")
    items = {"wire": totals[net]}
    for name, pin in netlist.pins_on(net):
        if name == skip:
            continue
        cell = netlist.instances[name][0]
        if liberty.direction(cell, pin) == "input":
            items[f"{name}/{pin}"] = liberty.capacitance(cell, pin, edge)
    if netlist.ports.get(net) == "output":
        items[f"port {net}"] = port_loads.get(net, 0.0)
    return sum(items.values()), items


# States

def groups_of(cell, liberty):
    """Input groups of a cell: the SG2 pairs of a library cell, else one pin each."""
    if cell in CELLS:
        return [tuple(group) for group in CELLS[cell].groups]
    return [(pin,) for pin in liberty.inputs(cell)]


def sensitising(function, groups, switching, input_edge, output_edge):
    """Side states {pin: level} in which the switching group's edge gives the output edge,
    in ascending order of the other groups' levels."""
    others = [group for group in groups if group != switching]
    before, after = (0, 1) if input_edge == "rise" else (1, 0)
    wanted = (0, 1) if output_edge == "rise" else (1, 0)
    found = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = {pin: level for group, level in zip(others, levels) for pin in group}
        try:
            values = [evaluate(function, {**side, **{pin: level for pin in switching}})
                      for level in (before, after)]
        except LogicError as error:
            raise StageError(f"function {function!r}: {error}") from None
        if tuple(values) == wanted:
            found.append(side)
    return found


def choose_state(liberty, cell, related, output, input_edge, output_edge, slew, load):
    """The side state of an arc. Where the Liberty has one timing group for each sensitising
    state, the state of the slowest group at the path's slew and load is taken, as OpenSTA
    takes that group's delay. Otherwise the first sensitising state is taken, counting the
    other inputs' levels up in the order of their names."""
    groups = groups_of(cell, liberty)
    switching = next((group for group in groups if related in group), None)
    if switching is None:
        raise StageError(f"{cell} has no input {related}")
    states = sensitising(liberty.function(cell, output), groups, switching, input_edge,
                         output_edge)
    if not states:
        raise StageError(f"{cell}: no state of the other inputs takes {related} {input_edge} "
                         f"to {output} {output_edge}")
    timed = [(when, delay) for when, delay in liberty.delays(
        cell, related, output, input_edge, output_edge, slew, load) if when]
    if not timed:
        return switching, states[0]
    best, slowest = None, None
    for state in states:
        values = {**state, **{pin: 0 for pin in switching}}
        for when, delay in timed:
            try:
                holds = evaluate(when, values)
            except LogicError as error:
                raise StageError(f"{cell} when {when!r}: {error}") from None
            if holds and (slowest is None or delay > slowest):
                best, slowest = state, delay
    return switching, best or states[0]


def expression_pins(text):
    return sorted(set(re.findall(r"[A-Za-z_]\w*", text)))


def flop_plan(liberty, cell, output, output_edge):
    """Pins and levels of a register driver: its clock and active edge, its clear and preset
    pins held inactive, and its data levels before the first and the second active edge."""
    group = liberty.flop(cell)
    state_names = [name.strip() for name in group.arguments]
    clocked = str(group.attributes.get("clocked_on", ""))
    match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", clocked)
    if not match:
        raise StageError(f"{cell}: clocked_on {clocked!r} is not one pin")
    clock, clock_edge = match.group(2), "fall" if match.group(1) else "rise"
    held = {}
    controls = [str(group.attributes[key]) for key in ("clear", "preset")
                if key in group.attributes]
    control_pins = sorted({pin for text in controls for pin in expression_pins(text)})
    for levels in itertools.product((1, 0), repeat=len(control_pins)):
        values = dict(zip(control_pins, levels))
        if not any(evaluate(text, values) for text in controls):
            held = values
            break
    else:
        if control_pins:
            raise StageError(f"{cell}: no levels of {', '.join(control_pins)} release it")
    data_pins = [pin for pin in liberty.inputs(cell) if pin != clock and pin not in held]
    function = liberty.function(cell, output).strip()
    if function not in state_names:
        raise StageError(f"{cell}: output {output} is {function!r}, not a state variable")
    inverted = state_names.index(function) == 1
    after = 1 if output_edge == "rise" else 0
    stored = {"before": 1 - after, "after": after}
    if inverted:
        stored = {key: 1 - value for key, value in stored.items()}
    next_state = str(group.attributes.get("next_state", ""))
    data = {}
    for key, value in stored.items():
        for levels in itertools.product((0, 1), repeat=len(data_pins)):
            values = dict(zip(data_pins, levels))
            if evaluate(next_state, values) == value:
                data[key] = values
                break
        else:
            raise StageError(f"{cell}: no data levels store {value}")
    return {"clock": clock, "edge": clock_edge, "held": held, "data": data}


# Planning

def plan(record, corner, netlist, totals, liberty, port_loads, drivers=None, read=None):
    """The two runs of one instance at one corner, one for each edge at its input."""
    read = read or (lambda path: Path(path).read_text())
    instance, cell = record["instance"], record["cell"]
    if instance not in netlist.instances:
        raise StageError(f"{instance} is not in the routed netlist")
    if netlist.instances[instance][0] != cell:
        raise StageError(f"{instance} is {netlist.instances[instance][0]} in the routed "
                         f"netlist, not {cell}")
    driver = record["driver"]
    drivers = drivers or {}
    if driver in netlist.instances:
        driver_cell = netlist.instances[driver][0]
        driver_pins = netlist.instances[driver][1]
        driver_input = record["driver_input"].rpartition("/")[2]
        driver_output = record["driver_output"].rpartition("/")[2]
    elif driver in netlist.ports and driver in drivers:
        driver_cell, pin, port_slews = drivers[driver]
        inputs = liberty.inputs(driver_cell)
        if len(inputs) != 1:
            raise StageError(f"port {driver} is driven by {driver_cell}, which has "
                             f"{len(inputs)} inputs, not one")
        driver_input, driver_output = inputs[0], pin
        driver_pins = {pin: driver}
    elif driver in netlist.ports:
        raise StageError(f"port {driver}, the driver of {instance}, has no driving cell in "
                         "the SDC")
    else:
        raise StageError(f"{driver}, the driver of {instance}, is not in the routed netlist")
    dut_pins = netlist.instances[instance][1]
    input_pin = record["input"].rpartition("/")[2]
    output_pin = record["output"].rpartition("/")[2]

    worst_points = report_points(read(record["reports"]["worst"]),
                                 f"worst {corner} path through {instance}")
    worst_edge = pin_point(worst_points, record["input"], instance).edge
    if corner not in record.get("worst_at", []):
        worst_edge = None

    runs = []
    for edge in ("rise", "fall"):
        where = f"{instance} at {corner}, {input_pin} {edge}"
        points = report_points(read(record["reports"][edge]), where)
        start = pin_point(points, record["driver_input"], where)
        entry = pin_point(points, record["input"], where)
        end = pin_point(points, record["output"], where)
        driven = pin_point(points, record["driver_output"], where)
        if entry.edge != edge:
            raise StageError(f"{where}: OpenSTA's path has {input_pin} {entry.edge}")

        # Start a port's stage at its driving cell's input, behind the input delay
        if driver not in netlist.instances:
            function = liberty.function(driver_cell, driver_output)
            edges = [item for item in ("rise", "fall") if sensitising(
                function, [(driver_input,)], (driver_input,), item, driven.edge)]
            if not edges:
                raise StageError(f"{driver_cell} can't give {driver} {driven.edge}")
            start = Point(driver_input, driver_cell, edges[0], port_slews[edges[0]],
                          driven.time - driven.delay)

        # Lump driver and instance loads
        loads, items = {}, {}
        for pin in liberty.outputs(driver_cell):
            net = driver_pins.get(pin)
            if net:
                loads[f"d_{pin}"], items[f"d_{pin}"] = lumped(
                    net, driven.edge, netlist, totals, liberty, instance, port_loads)
        for pin in liberty.outputs(cell):
            net = dut_pins.get(pin)
            if net:
                loads[f"o_{pin}"], items[f"o_{pin}"] = lumped(
                    net, end.edge, netlist, totals, liberty, None, port_loads)

        # Choose side state and wiring
        switching, side = choose_state(liberty, cell, input_pin, output_pin, edge, end.edge,
                                       entry.slew, end.cap or loads.get(f"o_{output_pin}", 0))
        sources = {net: pin for pin, net in driver_pins.items()
                   if liberty.direction(driver_cell, pin) == "output"}
        wiring = {}
        for pin in switching:
            net = dut_pins.get(pin)
            if net not in sources:
                raise StageError(f"{instance}/{pin} is not driven by {driver} ({driver_cell})")
            wiring[pin] = sources[net]

        # Choose driver state
        flop, driver_side, driver_group = None, {}, (driver_input,)
        if liberty.flop(driver_cell) is not None:
            flop = flop_plan(liberty, driver_cell, driver_output, driven.edge)
            if flop["clock"] != driver_input or flop["edge"] != start.edge:
                raise StageError(f"{where}: the path starts at {driver_input} {start.edge}, "
                                 f"not at {driver_cell}'s active clock edge")
        else:
            driver_group, driver_side = choose_state(
                liberty, driver_cell, driver_input, driver_output, start.edge, driven.edge,
                start.slew, driven.cap or loads.get(f"d_{driver_output}", 0))
        runs.append(Run(instance, cell, corner, edge, input_pin, output_pin, end.edge, driver,
                        driver_cell, driver_input, start.edge, start.slew,
                        end.time - start.time, edge == worst_edge, wiring, side, driver_side,
                        tuple(driver_group), loads, flop, items,
                        driver not in netlist.instances, driven.edge))
    return runs


# Decks

def deck_text(run, corner, models, netlists):
    """The ngspice deck of one run; netlists gives the path of each cell's extracted netlist,
    which the deck includes."""
    vdd, mid = corner["vdd"], corner["vdd"] / 2
    ramp = max(run.slew_ns * 1e-9 / RAMP_SHARE, STEP)
    edge_at = EDGE_AT + (FLOP_CYCLE if run.flop else 0)
    stop = edge_at + ramp + WINDOW
    texts = {cell: Path(netlists[cell]).read_text() for cell in {run.cell, run.driver_cell}}

    def level(value):
        return f"{value * vdd:.6g}"

    def ramp_source(name, node, edges):
        """A PWL source from a list of (time, from, to) ramps."""
        first = edges[0][1]
        points = [f"0 {level(first)}"]
        for at, low, high in edges:
            points += [f"{at:.6e} {level(low)}", f"{at + ramp:.6e} {level(high)}"]
        return f"{name} {node} 0 PWL({' '.join(points)})"

    lines = [f"* ibsplitvt block stage check: {run.instance} ({run.cell}) behind {run.driver} "
             f"({run.driver_cell}) at {run.corner}, {run.input} {run.edge}",
             f".lib \"{models}\" {corner['process']}"]
    lines += [f".include \"{netlists[cell]}\"" for cell in sorted(texts)]
    lines += [f".temp {corner['temp']}", f"vvpwr VPWR 0 {vdd}", "vvgnd VGND 0 0"]

    # Place the driver
    driver_nodes = {}
    for pin in ports(texts[run.driver_cell], run.driver_cell):
        if pin in PROCESS_PINS:
            driver_nodes[pin] = PROCESS_PINS[pin]
        elif f"d_{pin}" in run.loads or pin in run.switching.values():
            driver_nodes[pin] = f"d_{pin}"
        else:
            driver_nodes[pin] = f"di_{pin}"
    rising = run.driver_edge == "rise"
    if run.flop:
        flop = run.flop
        low, high = (0, 1) if flop["edge"] == "rise" else (1, 0)
        lines.append(ramp_source(f"v{flop['clock'].lower()}", driver_nodes[flop["clock"]],
                                 [(EDGE_AT, low, high),
                                  (EDGE_AT + FLOP_CYCLE / 2, high, low),
                                  (edge_at, low, high)]))
        for pin, value in flop["held"].items():
            lines.append(f"vd_{pin.lower()} {driver_nodes[pin]} 0 {level(value)}")
        for pin in flop["data"]["before"]:
            before, after = flop["data"]["before"][pin], flop["data"]["after"][pin]
            lines.append(ramp_source(f"vd_{pin.lower()}", driver_nodes[pin],
                                     [(EDGE_AT + DATA_SHARE * FLOP_CYCLE, before, after)]))
    else:
        for pin in run.driver_group:
            driver_nodes[pin] = "in"
        lines.append(ramp_source("vdrive", "in",
                                 [(edge_at, 0 if rising else 1, 1 if rising else 0)]))
        for pin, value in run.driver_side.items():
            lines.append(f"vd_{pin.lower()} {driver_nodes[pin]} 0 {level(value)}")
    order = ports(texts[run.driver_cell], run.driver_cell)
    lines.append(f"xdriver {' '.join(driver_nodes[pin] for pin in order)} {run.driver_cell}")

    # Place the instance
    nodes = {}
    for pin in ports(texts[run.cell], run.cell):
        if pin in PROCESS_PINS:
            nodes[pin] = PROCESS_PINS[pin]
        elif pin in run.switching:
            nodes[pin] = f"d_{run.switching[pin]}"
        elif pin in run.side:
            nodes[pin] = f"s_{pin}"
            lines.append(f"vs_{pin.lower()} s_{pin} 0 {level(run.side[pin])}")
        else:
            nodes[pin] = f"o_{pin}"
    lines.append(f"xdut {' '.join(nodes[pin] for pin in ports(texts[run.cell], run.cell))} "
                 f"{run.cell}")
    for node, value in sorted(run.loads.items()):
        lines.append(f"c{node.lower()} {node} 0 {value * 1e-12:.6e}")

    # Add an unloaded copy of a port's driving cell. OpenSTA gives an input port only the part
    # of the driving cell's delay that the load adds, so the copy's delay is taken off.
    output, driven = f"o_{run.output}", f"d_{run.switching[run.input]}"
    fields = ["delay", "before", "after", "pin_before", "pin_after"]
    measures = []
    if run.port:
        def unloaded(node):
            return "idle_" + node[2:] if node.startswith("d_") else node

        lines.append(f"xidle {' '.join(unloaded(driver_nodes[pin]) for pin in order)} "
                     f"{run.driver_cell}")
        measures.append(f"meas tran idle trig v(in) val={mid} {run.driver_edge}=1 "
                        f"td={edge_at:.6e} targ v({unloaded(driven)}) val={mid} "
                        f"{run.driven_edge}=1 td={edge_at:.6e}")
        fields.append("idle")

    # Measure stage and levels
    clock = driver_nodes[run.flop["clock"]] if run.flop else driver_nodes[run.driver_input]
    lines += [".control", "set noaskquit",
              f"tran {STEP:.0e} {stop:.6e} 0 {STEP:.0e}", *measures,
              f"meas tran delay trig v({clock}) val={mid} {run.driver_edge}=1 td={edge_at:.6e} "
              f"targ v({output}) val={mid} {run.output_edge}=1 td={edge_at:.6e}",
              f"meas tran before find v({output}) at={edge_at:.6e}",
              f"meas tran pin_before find v({driven}) at={edge_at:.6e}",
              f"let after = v({output})[length(time) - 1]",
              f"let pin_after = v({driven})[length(time) - 1]",
              "echo \"point stage " + " ".join(f"{name}=$&{name}" for name in fields)
              + "\" >> measured.txt",
              "echo \"done\" >> measured.txt", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Judging

def judge_swing(before, after, edge, vdd):
    """True where the output started within RAIL_SHARE of VDD of one rail and ended as close
    to the other, for an output edge; with the low and high ends as shares of VDD."""
    if before is None or after is None:
        return False, None, None
    low, high = (before, after) if edge == "rise" else (after, before)
    passed = low <= RAIL_SHARE * vdd and high >= (1 - RAIL_SHARE) * vdd
    return passed, low / vdd, high / vdd


def judge_delay(simulated, sta):
    """The simulated stage over OpenSTA's, and whether it is a miss."""
    if simulated is None or sta is None or sta <= 0:
        return None, True
    ratio = simulated / sta
    return ratio, abs(ratio - 1) > DELAY_SHARE


# Running

def limit_cpu():
    resource.setrlimit(resource.RLIMIT_CPU, (CPU_LIMIT, CPU_LIMIT))


def simulate(run, folder, deck):
    """Run one deck in a folder of its own; returns its measurements."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    result = folder / "measured.txt"
    if result.exists():
        result.unlink()
    env = dict(os.environ, OMP_NUM_THREADS="1")
    where = f"{run.instance} at {run.corner}, {run.input} {run.edge}"
    with (folder / "ngspice.log").open("w") as log:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                preexec_fn=limit_cpu).returncode
    if status != 0:
        raise StageError(f"{where}: ngspice exited {status} (see {folder / 'ngspice.log'})")
    if not result.is_file():
        raise StageError(f"{where}: ngspice wrote no measurements ({folder})")
    try:
        points, _ = measured.parse(result.read_text(), where, missing=True)
    except measured.MeasureError as error:
        raise StageError(f"{error} ({folder})") from None
    values = points.get("stage")
    if not values or any(values.get(name) is None for name in ("before", "after")):
        raise StageError(f"{where}: ngspice measured no output levels ({folder})")
    return values


def row(run, values, vdd):
    passed, low, high = judge_swing(values["before"], values["after"], run.output_edge, vdd)
    simulated = values["delay"] * 1e9 if values.get("delay") is not None else None
    idle = None
    if run.port:
        if values.get("idle") is None:
            raise StageError(f"{run.instance} at {run.corner}: the unloaded driving cell of "
                             f"port {run.driver} was not measured")
        idle = values["idle"] * 1e9
        simulated = simulated - idle if simulated is not None else None
    ratio, miss = judge_delay(simulated, run.sta_ns)
    verdict = "no swing" if not passed else ("miss" if miss else "pass")
    return {"instance": run.instance, "cell": run.cell, "driver": run.driver,
            "driver_cell": run.driver_cell, "corner": run.corner, "edge": run.edge,
            "input": run.input, "output": run.output, "output_edge": run.output_edge,
            "driver_input": run.driver_input, "driver_edge": run.driver_edge,
            "slew_ns": run.slew_ns, "worst": run.worst, "side": run.side,
            "driver_side": run.driver_side, "flop": run.flop, "loads_pf": run.loads,
            "load_items_pf": run.items, "simulated_ns": simulated, "sta_ns": run.sta_ns,
            "ratio": ratio, "low": low, "high": high, "port": run.port, "port_idle_ns": idle,
            "pin_levels_v": [values.get("pin_before"), values.get("pin_after")],
            "swing": passed, "miss": passed and miss, "verdict": verdict}


def sequential(liberty, names):
    return any(liberty.flop(name) is not None for name in names)


def netlists_for(names, extracted, extract=None):
    """The extracted netlist of every cell; kit cells that are missing are extracted first
    where extract is given, and a library cell's must have been built."""
    extracted = Path(extracted)
    missing = [name for name in sorted(names) if not (extracted / f"{name}.spice").is_file()]
    kit = [name for name in missing if name not in library_cells.CELLS]
    if kit and extract is not None:
        extract(kit)
        missing = [name for name in missing
                   if not (extracted / f"{name}.spice").is_file()]
    if missing:
        hint = ("run ibsplitvt build" if missing[0] in library_cells.CELLS
                else f"run signoff extract {SIGNOFF} {missing[0]}")
        raise StageError(f"no extracted netlist {extracted / (missing[0] + '.spice')} "
                         f"({hint})")
    return {name: extracted / f"{name}.spice" for name in names}


def signoff_extract(root, folder, extracted):
    """The extraction that the characteriser uses, with its reports kept in folder."""
    def extract(names):
        folder.mkdir(parents=True, exist_ok=True)
        print(f"stagecheck: extracting {', '.join(names)}", flush=True)
        with (folder / "extract.log").open("w") as log:
            status = subprocess.run(["signoff", "extract", SIGNOFF, *names, "--out",
                                     str(folder / "reports"), "--to", str(extracted)],
                                    cwd=root, stdout=log, stderr=subprocess.STDOUT).returncode
        if status != 0:
            raise StageError(f"signoff extract exited {status} (see {folder / 'extract.log'})")
    return extract


def check(record_path, netlist_path, spef_path, sdc_path, liberty_paths, corners, models,
          extracted, folder, jobs=1, extract=None):
    """Plan, run and judge every run. liberty_paths and models are keyed by corner, models
    holding (continuous, whole) model files. Returns the results; raises a StageError with
    one line where an output does not swing or the check can't run."""
    start = time.monotonic()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path, what in ((record_path, "path record"), (netlist_path, "routed netlist"),
                       (spef_path, "SPEF"), (sdc_path, "SDC")):
        if not Path(path).is_file():
            raise StageError(f"no {what} ({path})")
    try:
        records = json.loads(Path(record_path).read_text())
    except json.JSONDecodeError as error:
        raise StageError(f"the path record can't be read ({record_path}): {error}") from None
    if not records:
        raise StageError(f"the path record names no library instance ({record_path})")
    netlist = read_netlist(Path(netlist_path).read_text())
    totals = spef_totals(Path(spef_path).read_text())
    sdc = Path(sdc_path).read_text()
    port_loads, drivers = sdc_loads(sdc), sdc_drivers(sdc)

    runs, decks = [], []
    for corner in corners:
        name = corner["name"]
        wanted = {cell for cell, _ in netlist.instances.values()}
        needed = {cell for cell, _, _ in drivers.values()}
        for record in records:
            if record["corner"] != name:
                continue
            for other in (record["instance"], record["driver"]):
                if other in netlist.instances:
                    for net in netlist.instances[other][1].values():
                        needed |= {netlist.instances[item][0]
                                   for item, _ in netlist.pins_on(net)}
        liberty = Liberty(liberty_paths[name], sorted(needed & wanted))
        for record in records:
            if record["corner"] == name:
                runs += [(run, corner, liberty) for run in plan(
                    record, name, netlist, totals, liberty, port_loads, drivers)]

    cells_used = {cell for run, _, _ in runs for cell in (run.cell, run.driver_cell)}
    netlists = netlists_for(cells_used, extracted, extract)
    for run, corner, liberty in runs:
        whole = sequential(liberty, {run.cell, run.driver_cell})
        deck = deck_text(run, corner, models[corner["name"]][1 if whole else 0], netlists)
        decks.append((run, corner, deck, whole))
    print(f"stagecheck: {len(decks)} runs on {jobs} workers", flush=True)

    def one(item):
        run, corner, deck, _ = item
        values = simulate(run, folder / run.key, deck)
        result = row(run, values, corner["vdd"])
        print(f"stagecheck: {run.instance} ({run.cell}) behind {run.driver} at {run.corner}, "
              f"{run.input} {run.edge}: {result['verdict']}", flush=True)
        return result

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        rows = list(pool.map(one, decks))
    results = {"rows": rows, "runs": len(rows), "jobs": jobs,
               "seconds": time.monotonic() - start,
               "misses": [item for item in rows if item["miss"]],
               "limits": {"rail_share": RAIL_SHARE, "delay_share": DELAY_SHARE},
               "models": {key: [str(path) for path in paths] for key, paths in models.items()},
               "whole_models": sorted({run.key for run, _, _, whole in decks if whole})}
    (folder / "stagecheck.json").write_text(json.dumps(results, indent=1) + "\n")
    stuck = [item for item in rows if not item["swing"]]
    if stuck:
        first = stuck[0]
        raise StageError(
            f"{first['instance']} ({first['cell']}) does not switch at {first['corner']} when "
            f"{first['driver']} ({first['driver_cell']}) drives its {first['input']} "
            f"{first['edge']}: the output spans {first['low']:.0%} to {first['high']:.0%} of "
            f"VDD (see {folder / 'stagecheck.json'})")
    return results
