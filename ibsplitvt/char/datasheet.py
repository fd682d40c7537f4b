"""Cell datasheets"""

import itertools
import math
import textwrap
from pathlib import Path
from typing import NamedTuple

from . import reference as kitdata
from . import thresholds
from .deck import BLOCK_LOAD, BLOCK_SLEW, DATASHEET_SLEW, statements
from .liberty import capacitance
from .logic import evaluate, tag as state_tag
from .measured import MeasureError, extremes
from .run import CharError

ROOT = Path(__file__).resolve().parents[2]
HEADER = ".. Written by ibsplitvt char (ibsplitvt/char/datasheet.py); do not edit"
GUIDE = "ibsplitvt design guide"

LOADS = ("1fF", "5fF", "20fF", "fo4", "block")
EDGES = ("rise", "fall")
KINDS = ("delay", "slew", "energy")
SLEW = DATASHEET_SLEW
GMIN = "1e-15"

# Drivers of the driven table, by the role under which the characteriser runs them
ROLES = ("driven", "weakest")

# Input slew of each datasheet point, ns
SLEWS = {"1fF": SLEW, "5fF": SLEW, "20fF": SLEW, "fo4": SLEW, "block": BLOCK_SLEW,
         **{f"{role}_{name}": slew for role in ROLES
            for name, slew in (("5fF", SLEW), ("block", BLOCK_SLEW))}}


def compared(role):
    """The two points at which delays are compared: (ideal ramp, behind the driver of a role,
    title)."""
    return ((("5fF", f"{role}_5fF", "5 fF, 50 ps"),
             ("block", f"{role}_block", "15 fF, 150 ps")))


COMPARED = compared(ROLES[0])

CAPACITANCE_RULE = 1.10
AREA_TARGET = 2.1
ENERGY_TARGET = 1.3
LEAKAGE_TARGET = 5.0

THRESHOLDS = (("high-Vt (HVT)", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"),
              ("low-Vt (LVT)", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"))
VT = {model: name.split()[-1].strip("()")
      for name, nfet, pfet in THRESHOLDS for model in (nfet, pfet)}


def gdi_nodes(cell, schematic):
    """gdi_f1_1's nodes and devices, read from the schematic by what gates what."""
    found = devices(cell, schematic)
    rails = {"VGND", "VPWR"}

    def gated(net):
        return [entry for entry in found if entry[2] == net]

    def output(net, before=()):
        """The one net that the devices gated by net drive, other than the rails and the nets
        before it."""
        driven = ({terminal for entry in gated(net) for terminal in (entry[1], entry[3])}
                  - rails - set(before))
        if len(driven) != 1:
            raise DatasheetError(f"{schematic}: the devices gated by {net} don't drive one net")
        return driven.pop()

    gdi = gated("G")
    nfets = [entry for entry in gdi if "nfet" in entry[5]]
    pfets = [entry for entry in gdi if "pfet" in entry[5]]
    if len(nfets) != 1 or not pfets:
        raise DatasheetError(f"{schematic}: G does not gate one GDI nfet and its pfets")
    node = {nfets[0][1], nfets[0][3]} - {"VGND"}
    supply = {terminal for entry in pfets for terminal in (entry[1], entry[3])} - node
    if len(node) != 1 or len(supply) != 1:
        raise DatasheetError(f"{schematic}: the GDI devices don't share one node and one supply")
    node, supply = node.pop(), supply.pop()

    # Follow P through its buffer, and the node through the output inverters
    inverted = output("P")
    if supply not in {terminal for entry in gated(inverted) for terminal in (entry[1], entry[3])}:
        raise DatasheetError(f"{schematic}: P's buffer does not drive the GDI pfets' sources")
    restore = [entry for entry in gated(inverted) if node in (entry[1], entry[3])]
    if len(restore) != 1 or "nfet" not in restore[0][5]:
        raise DatasheetError(f"{schematic}: no one nfet gated by {inverted} restores {node}")
    middle = output(node)
    if output(middle, [node]) != "Y":
        raise DatasheetError(f"{schematic}: {node} does not reach Y through two inverters")
    keepers = [entry for entry in found if entry[2] in (middle, "Y")
               and node in (entry[1], entry[3])]
    return {"node": node, "supply": supply, "inverted": inverted, "middle": middle,
            "pfets": pfets, "restore": restore[0], "keepers": keepers,
            "g_gate": sum(entry[6] for entry in gdi),
            "p_gate": sum(entry[6] for entry in gated("P"))}


def gdi_description(cell, schematic):
    """gdi_f1_1's design, with its nodes and device sizes read from the schematic."""
    nodes = gdi_nodes(cell, schematic)
    node, supply, inverted = nodes["node"], nodes["supply"], nodes["inverted"]
    widths = sorted({f"{entry[6]:.2f}" for entry in nodes["pfets"]})
    if nodes["keepers"]:
        raise DatasheetError(f"{schematic}: {', '.join(entry[0] for entry in nodes['keepers'])} "
                             f"gated after {node} holds {node}, and the description has no "
                             "keeper")
    return (
        "gdi_f1_1 is an AND with one inverted input (``Y = !G & P``), built as a modified "
        "gate-diffusion-input (GDI) F1 cell. Two inverters buffer P, first to "
        f"{inverted} and then to {supply}. G gates an nfet with its source on VGND and "
        f"{words(len(nodes['pfets']))} LVT pfet fingers, {' or '.join(widths)} um wide, with "
        f"their sources on {supply}, and every body is tied to its rail. While G is high the "
        f"nfet pulls the node {node} to VGND, and while G is low the pfets pass {supply} to "
        f"{node}. A pfet passes a low only down to a degraded level near its threshold, so an "
        f"nfet gated by {inverted}, P's complement, pulls {node} the rest of the way to VGND "
        f"while P is low. It is gated from the input's buffer, not from a node after {node}, "
        f"so it is no keeper and fights no driver. Two inverters, {nodes['middle']} and then "
        f"Y, buffer {node} onto Y. G drives {nodes['g_gate']:.2f} um of gate and P "
        f"{nodes['p_gate']:.2f} um, the first inverter of its buffer.")


def gdi_buffer_reason():
    return (
        "P is buffered because a P wired straight to the GDI pfets' sources is a diffusion "
        "input. Before it was buffered, P fed those sources directly, and a half-keeper "
        "gated by the first inverter's output held the node low. Behind the kit's inv_2 the "
        "keeper held P at 1.41 V at tt, and Y never rose. Even without a keeper, an "
        "unbuffered P supplies the node's charge through the pfets when G falls, which the "
        "ideal source on P in the Liberty tables does not see, so a real driver on P would be "
        "slower than STA takes it. With P buffered, every pin drives gates only, so the "
        "Liberty tables, made behind an ideal ramp, hold behind a real driver as they do for "
        "any gate input. The Driven delay section gives the cell behind inv_2 and behind the "
        "weakest kit output.")


def gdi_gate_reason(cell, schematic):
    nodes = gdi_nodes(cell, schematic)
    return (f"G drives only the GDI nfet and {words(len(nodes['pfets']))} LVT pfet fingers, "
            f"{nodes['g_gate']:.2f} um of gate against the 1.65 um of nand2_1's A, and its "
            "line runs through both rows of the cell to reach them. The pfets are set by the "
            f"degraded low of {nodes['node']} and by the rising delay from G, so G's load "
            "follows from them.")


def gdi_p_reason(cell, schematic):
    nodes = gdi_nodes(cell, schematic)
    return (f"P drives only the first inverter of its buffer, {nodes['p_gate']:.2f} um of "
            "gate against the 1.65 um of nand2_1's B, and its figure is mostly that gate and "
            "its line.")


def words(count):
    names = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight")
    return names[count] if count < len(names) else str(count)


DESCRIPTIONS = {
    "sg1_nand2_1": (
        "sg1_nand2_1 is a two-input NAND (``Y = !(A & B)``) built as an SG1 split gate. "
        "An all-LVT NAND2 in the bottom row and an all-HVT NAND2 in the top row drive "
        "the one output Y together."),
    "sg2_nand2_1": (
        "sg2_nand2_1 is a two-input NAND built as an SG2 split gate, so its inputs and "
        "outputs are pairs (``Y_F = Y_R = !(A & B)``). A fast-fall NAND2 in the bottom row "
        "drives Y_F and a fast-rise NAND2 in the top row drives Y_R. A_F and B_F gate every "
        "pfet, and A_R and B_R gate every nfet."),
    "ptl_xor2_1": (
        "ptl_xor2_1 is a two-input XOR (``X = A ^ B``) built from complementary pass "
        "transistors. Inverters make A_N, B_N and a buffered B, so that every input pin "
        "drives gates only. Four LVT pass nfets make the XOR node from A, A_N, B_N and the "
        "buffered B, and the XNOR node beside it, and cross-coupled HVT keepers pull "
        "whichever node is high to VPWR. A split-Vt inverter (LVT nfet, HVT pfet) restores X "
        "from the XNOR node."),
    "gdi_f1_1": gdi_description,
    "tgmux2_1": (
        "tgmux2_1 is a two-input multiplexer (``X = S ? A1 : A0``) built from transmission "
        "gates. Inverters of the kit's HVT pair make A0N, A1N and SN, so that every input pin "
        "drives gates only. Two transmission gates, each an LVT nfet beside an HVT pfet, pass "
        "A0N to the node M while S is low and A1N while S is high. An output inverter of two "
        "LVT nfets and two HVT pfets restores X from M."),
}

FLOOR = ("The 0.42 um device floor and the double-height wiring put them there "
         f"({GUIDE}, section \"What the floor costs\").")

# Why an input misses the capacitance rule; a cell that misses it without a reason is refused
CAPACITANCE_REASONS = {
    "sg1_nand2_1": FLOOR,
    "sg2_nand2_1": FLOOR,
    "ptl_xor2_1": (
        "A drives its inverter and two pass-device gates, and its lines run through both rows "
        "and along metal1 to reach them. B drives only its own inverter, whose devices are at "
        "the widths that the row shares with the other inverters. Widening B's inverter would "
        "add area and energy and would not speed the arc from A, which sets the target."),
    "tgmux2_1": (
        "A1 has the same inverter as A0, so that both data inputs load their drivers alike, "
        "while mux2_1's own A1 is about 0.4 fF above its A0. S drives 1.89 um of gate, more than "
        "the 1.68 um of mux2_1's S, but through shorter wiring and without the Miller charge of "
        "mux2_1's stacked devices. Widening the S inverter or the gates to reach the figure "
        "would add energy, and the slower edge from S already meets its target."),
    "gdi_f1_1": {"G": gdi_gate_reason, "P": gdi_p_reason},
}

# Delay targets at tt, at each compared point: (input, output edge or "slower", largest ratio)
TARGETS = {
    "sg1_nand2_1": (("A", "fall", 0.85), ("A", "rise", 1.0)),
    "sg2_nand2_1": (("A_F/A_R", "fall", 1.0), ("A_F/A_R", "rise", 1.0)),
    "ptl_xor2_1": (("A", "fall", 0.7), ("A", "rise", 0.7)),
    "tgmux2_1": (("A0", "slower", 0.55), ("S", "slower", 0.55)),
    "gdi_f1_1": (("G", "slower", 0.85), ("P", "slower", 1.3)),
}

# Kit cell that a cell's targets are held against, where it is not the reference
TARGET_KIT = {"gdi_f1_1": "sky130_fd_sc_hd__and2b_1"}

# Cells whose delay targets also hold behind the first driver of the driven table
DRIVEN_TARGETS = ("gdi_f1_1",)

# Pass-transistor cells, whose worst-state leakage at tt is held against the kit cell's
LEAKAGE_TARGETS = ("ptl_xor2_1", "tgmux2_1", "gdi_f1_1")

# What a user of a diffusion input must know, for each cell that has one
DIFFUSION = {}

# Why a cell's inputs are as they are, after its description
BUFFERS = {"gdi_f1_1": gdi_buffer_reason}

# Cells whose datasheet gives the node levels of a bench, and the least margin
LEVELS = {"gdi_f1_1": "gdi_levels"}
LOW_MARGIN = 0.2
KIT_PREFIX = "sky130_fd_sc_hd__"


class Kit(NamedTuple):
    """A kit cell that the datasheet places the cell beside."""
    cell: object
    results: dict
    area: float


class DatasheetError(CharError):
    """Results that are missing a corner, a key or a number the datasheet needs."""


# Checked access

def need(mapping, key, where):
    if not isinstance(mapping, dict):
        raise DatasheetError(f"{where} is not a table")
    if key not in mapping:
        raise DatasheetError(f"{where} has no {key!r}")
    return mapping[key]


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where} is not a number: {value!r}")
    return value


def ratio(value, base, where):
    """This cell's figure over the kit cell's."""
    if number(base, where) <= 0:
        raise DatasheetError(f"{where}: the kit cell's figure is {base!r}, so no ratio")
    return number(value, where) / base


def slower(figures):
    """The output with the greatest figure of {output: value}: (output, value)."""
    if not figures:
        raise DatasheetError("no outputs to pick the slower from")
    for name, value in figures.items():
        number(value, f"output {name}")
    return max(figures.items(), key=lambda item: item[1])


def slowest(cell, items, edges=EDGES):
    """The greatest delay over datasheet points and output edges, taking the slower output of
    each: (point, edge, value)."""
    if not items:
        raise DatasheetError(f"{cell.name}: no datasheet points to pick the slowest from")
    found = []
    for item in items:
        for edge in edges:
            if edge not in EDGES:
                raise DatasheetError(f"{cell.name}: {edge!r} is no output edge")
            try:
                delays = figure(cell, item, edge, "delay")
            except (KeyError, TypeError):
                raise DatasheetError(f"{cell.name}: a datasheet point has no {edge} "
                                     "delay") from None
            found.append((item, edge, slower(delays)[1]))
    return max(found, key=lambda entry: entry[2])


def least_and_worst(states):
    """The least and the worst leakage state of {tag: value}: ((tag, value), (tag, value))."""
    for name, value in states.items():
        if isinstance(value, bool):
            raise DatasheetError(f"leakage state {name} has no number: {value!r}")
    try:
        return extremes(states)
    except MeasureError as error:
        raise DatasheetError(str(error)) from None


# Figures

def ps(ns):
    return f"{ns * 1000:.1f}"


def ff(pf):
    return f"{pf * 1000:.2f}"


def fj(pj):
    return f"{pj * 1000:.2f}"


def pw(nw):
    """Leakage in pW to three significant digits."""
    value = nw * 1000
    if value == 0:
        return "0"
    digits = 2 - math.floor(math.log10(abs(value)))
    value = round(value, digits)
    digits = 2 - math.floor(math.log10(abs(value)))
    return f"{value:.{digits}f}" if digits > 0 else f"{value:.0f}"


def times(value):
    return f"{value:.2f}"


def close(value):
    """A ratio beside its limit, with the digit that tells a near miss from a pass."""
    return f"{value:.3f}"


def state_name(cell, state):
    return ", ".join(f"{cell.label(group)} = {value}" for group, value in zip(cell.groups, state))


def corner_name(name, result):
    return f"{name} ({result['process']} models, {result['vdd']:.2f} V, {result['temp']:g} C)"


def pin_capacitance(result, pin, where):
    """Mean of rise and fall capacitance of one pin, pF."""
    figures = need(need(result, "capacitance", where), pin, f"{where} capacitance")
    return capacitance({edge: number(need(figures, edge, f"{where} capacitance {pin}"),
                                     f"{where} capacitance {pin} {edge}") for edge in EDGES})


def group_capacitance(cell, result, group, where):
    return sum(pin_capacitance(result, pin, where) for pin in cell.groups[group])


def sides(cell, result, group, where):
    """Side states of a group's datasheet points, in their order; None for a point without one."""
    items = need(result, "datasheet", where)
    if not isinstance(items, list):
        raise DatasheetError(f"{where} datasheet is not a list of points")
    found = []
    for item in items:
        if isinstance(item, dict) and item.get("group") == group:
            side = tuple(item["side"]) if item.get("side") is not None else None
            if side not in found:
                found.append(side)
    if not found:
        raise DatasheetError(f"{where} has no datasheet point for "
                             f"{cell.label(cell.groups[group])}")
    return found


def side_label(cell, group, side):
    """The other inputs of a side state, as in "B = 0"."""
    return ", ".join(f"{cell.label(other)} = {value}"
                     for index, (other, value) in enumerate(zip(cell.groups, side))
                     if index != group)


def point(cell, result, group, name, where, side=None):
    """The datasheet point of one group, side state and load, checked for every output and edge."""
    items = need(result, "datasheet", where)
    if not isinstance(items, list):
        raise DatasheetError(f"{where} datasheet is not a list of points")
    found = [item for item in items
             if isinstance(item, dict) and item.get("group") == group and item.get("name") == name
             and (side is None or tuple(item.get("side") or ()) == tuple(side))]
    if len(found) != 1:
        raise DatasheetError(f"{where} has {len(found)} datasheet points for "
                             f"{cell.label(cell.groups[group])} at {name}, not one")
    item = found[0]
    here = f"{where} {cell.label(cell.groups[group])} at {name}"
    if name not in SLEWS:
        raise DatasheetError(f"{here}: {name} is no datasheet point")
    if abs(number(need(item, "slew", here), f"{here} slew") - SLEWS[name]) > 1e-9:
        raise DatasheetError(f"{here} is taken at {item['slew']} ns, not {SLEWS[name]} ns")
    load = number(need(item, "load", here), f"{here} load")
    if name.endswith("block") and abs(load - BLOCK_LOAD) > 1e-9:
        raise DatasheetError(f"{here} is taken at {load} pF, not {BLOCK_LOAD} pF")
    outputs = need(item, "outputs", here)
    for output in cell.outputs:
        for edge in EDGES:
            figures = need(need(outputs, output, f"{here} outputs"), edge, f"{here} {output}")
            if no_edge(figures):
                if "stuck" not in item or name.rsplit("_", 1)[0] not in ROLES:
                    raise DatasheetError(f"{here} {output} {edge} has no figures, and the "
                                         "point does not say that the cell did not switch")
                continue
            for kind in KINDS:
                number(need(figures, kind, f"{here} {output} {edge}"),
                       f"{here} {output} {edge} {kind}")
    for edge, levels in (item.get("stuck") or {}).items():
        if edge not in EDGES:
            raise DatasheetError(f"{here}: {edge!r} is no edge of the pin")
        for value in need(levels, "pin", f"{here} stuck {edge}"):
            number(value, f"{here} stuck {edge} pin level")
        for output, values in need(levels, "outputs", f"{here} stuck {edge}").items():
            for value in values:
                number(value, f"{here} stuck {edge} {output} level")
    return item


def no_edge(figures):
    """True for an output edge that a driven point did not give, because the cell did not
    switch behind its driver."""
    return isinstance(figures, dict) and all(figures.get(kind) is None for kind in KINDS)


def stuck_anywhere(cell, items):
    """True when any output edge of any of the points has no figures."""
    return any(no_edge(item["outputs"][output][edge])
               for item in items for output in cell.outputs for edge in EDGES)


def figure(cell, item, edge, kind):
    """One figure of a datasheet point for every output: {output: value}."""
    return {output: item["outputs"][output][edge][kind] for output in cell.outputs}


def input_energy(cell, item):
    """Energy of one rising and one falling input edge, summed over the outputs, pJ."""
    return sum(sum(figure(cell, item, edge, "energy").values()) for edge in EDGES)


def leakage(cell, result, where):
    """Leakage at the datasheet's gmin in every state: {state tag: nW}."""
    states = need(need(result, "leakage", where), GMIN, f"{where} leakage")
    return {state_tag(state): number(need(states, state_tag(state), f"{where} leakage at {GMIN}"),
                                     f"{where} leakage {state_tag(state)}")
            for state in cell.states()}


def devices(cell, schematic):
    """Devices of the cell's subcircuit: (name, drain, gate, source, body, model, W, L)."""
    path = Path(schematic)
    if not path.is_absolute():
        path = ROOT / path
    if not path.is_file():
        raise DatasheetError(f"schematic {schematic} is missing")

    try:
        lines = statements(path.read_text())
    except ValueError as error:
        raise DatasheetError(f"{schematic}: {error}") from None

    # Read the one subcircuit
    found, inside = [], False
    for statement in lines:
        words = statement.split()
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            inside = len(words) > 1 and words[1] == cell.name
        elif keyword == ".ENDS":
            inside = False
        elif inside and keyword[0] in "XM":
            if len(words) < 6:
                raise DatasheetError(f"{schematic}: can't read device {statement!r}")
            sizes = {}
            for word in words[6:]:
                key, _, value = word.partition("=")
                try:
                    sizes[key.lower()] = float(value)
                except ValueError:
                    raise DatasheetError(f"{schematic}: {words[0]} has {word!r}") from None
            if "w" not in sizes or "l" not in sizes:
                raise DatasheetError(f"{schematic}: {words[0]} lacks W or L")
            found.append((*words[:6], sizes["w"], sizes["l"]))
    if not found:
        raise DatasheetError(f"{schematic} has no devices for {cell.name}")
    return found


# Text

def paragraph(text):
    text = textwrap.fill(text, 90, break_on_hyphens=False, break_long_words=False)
    return text.splitlines() + [""]


def heading(text, mark="="):
    return [text, mark * len(text), ""]


def table(header, rows, title=""):
    """A simple table, under a table directive when it has a title."""
    widths = [max(len(row[index]) for row in [header, *rows]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()

    body = [rule, line(header), rule, *(line(row) for row in rows), rule]
    if title:
        return [f".. table:: {title}", ""] + ["   " + text for text in body] + [""]
    return body + [""]


def citation(section):
    return f"{GUIDE}, section \"{section}\""


# Sections

def matching(cell, reference):
    """How the kit cell's inputs stand beside the cell's."""
    own = [cell.label(group) for group in cell.groups]
    theirs = [reference.label(group) for group in reference.groups]
    if own == theirs:
        return "Its inputs stand beside the cell's inputs of the same names."
    return (f"Its inputs {' and '.join(theirs)} stand beside {' and '.join(own)}, in that "
            "order.")


def short(name):
    return name.removeprefix(KIT_PREFIX)


def same_function(cell, kit):
    """True when the kit cell's outputs follow the cell's over every input state, with the
    inputs matched in group order."""
    if len(cell.groups) != len(kit.groups) or len(cell.outputs) != len(kit.outputs):
        return False
    for state in itertools.product((0, 1), repeat=len(cell.groups)):
        own = [evaluate(function, cell.pins(state)) for function in cell.outputs.values()]
        theirs = [evaluate(function, kit.pins(state)) for function in kit.outputs.values()]
        if own != theirs:
            return False
    return True


def beside(cell, kit, first):
    """How one of several kit cells stands beside the cell."""
    own = [cell.label(group) for group in cell.groups]
    theirs = [kit.label(group) for group in kit.groups]
    function = " = ".join([*kit.outputs, next(iter(kit.outputs.values()))])
    text = (f"{kit.name}'s {' and '.join(theirs)} stand beside {' and '.join(own)}, in that "
            "order. ")
    if same_function(cell, kit):
        text += f"It has the same function (``{function}``)"
    else:
        text += (f"It has another function (``{function}``), so its figures are a reference "
                 "for size and drive only")
    if first:
        text += f", and it is the kit cell that {cell.name} is sized against."
    else:
        text += "."
    return text


def diffusion_section(cell):
    if not cell.diffusion:
        return []
    return heading("Diffusion input") + paragraph(DIFFUSION[cell.name])


def levels_section(cell, results, levels, schematic):
    if cell.name not in LEVELS:
        return []
    keepers = [entry[0] for entry in gdi_nodes(cell, schematic)["keepers"]]
    lines = heading("Node levels")
    bench = LEVELS[cell.name]
    rows, kinds = [], set()
    for corner in results:
        figures = need(levels, corner, f"{cell.name} node levels")
        where = f"{cell.name} node levels at {corner}"
        margin = number(need(figures, "margin", where), f"{where} margin")
        current = number(need(figures, "current", where), f"{where} current")
        kinds.add(need(figures, "netlist", where))
        rows.append([corner, f"{margin:.3f}", "met" if margin >= LOW_MARGIN else "missed",
                     f"{current:.3g}"])
    lines += paragraph(
        "With G low and P falling, the GDI pfets pull the node down only to a degraded low "
        "near their threshold, raised further by their bodies on VPWR. The bench "
        f"benches/{bench}.py cuts every keeper, which is a device gated from a node after the "
        "GDI node with the GDI node on one of its diffusion terminals. It samples the node "
        "1 ns after P crosses 50%, and gives the margin between the first inverter's "
        "switching point and that level, which must be at least "
        f"{LOW_MARGIN} V at every corner ({citation('Sizing and comparison')}). "
        + (f"{cell.name} has no keeper, so nothing is cut. " if not keepers else
           f"In {cell.name} it cuts {' and '.join(keepers)}. ")
        + "The restore gated by P's complement is no keeper and stays in. The bench also "
        "gives the static supply current of the complete cell in that state after 10 ns. "
        "``ibsplitvt char`` runs the bench again with ``signoff sim`` on the "
        f"{' and '.join(sorted(kinds))} netlist.")
    return lines + table(["Corner", "Margin (V)", "Result", "Static current (nA)"], rows)


def mapping_section():
    lines = heading("Threshold mapping")
    lines += paragraph("SKY130 has no high-Vt nfet, so the two thresholds of the split-gate "
                       "method map onto the kit's devices as below "
                       f"({citation('Threshold mapping')}).")
    return lines + table(["Threshold", "nfet", "pfet"], [list(row) for row in THRESHOLDS])


def schematic_section(cell, schematic):
    lines = heading("Schematic")
    lines += paragraph(f"The cell has the devices of {Path(schematic).as_posix()} listed below. "
                       "Widths and lengths are in um.")
    rows = [[name, drain, gate, source, body, model, VT.get(model, ""), f"{width:.2f}",
             f"{length:.2f}"]
            for name, drain, gate, source, body, model, width, length in devices(cell, schematic)]
    return lines + table(["Device", "Drain", "Gate", "Source", "Body", "Model", "Vt", "W", "L"],
                         rows)


def area_section(cell, kits, area):
    lines = heading("Area")
    if len(kits) == 1:
        share = ratio(area, kits[0].area, "area")
        text = (f"{cell.name} covers {area:.2f} um2 and {kits[0].cell.name} "
                f"{kits[0].area:.2f} um2, a ratio of {times(share)}.")
    else:
        text = f"{cell.name} covers {area:.2f} um2."
        for kit in kits:
            share = ratio(area, kit.area, f"area against {kit.cell.name}")
            text += f" {kit.cell.name} covers {kit.area:.2f} um2, a ratio of {times(share)}."
    text += (f" The target is at most {AREA_TARGET} times "
             f"({citation('Sizing and comparison')}).")
    return lines + paragraph(text)


def kit_columns(kits, unit=""):
    """Column titles of the kit figures and ratios, generic for one kit."""
    if len(kits) == 1:
        return [f"Kit{unit}", "Ratio"]
    return [title for kit in kits for title in (f"{short(kit.cell.name)}{unit}", "Ratio")]


def capacitance_label(cell, result, group, where):
    """A pin's label, with the state it was taken in for a diffusion pin."""
    pins = cell.groups[group]
    label = " + ".join(pins) if len(pins) > 1 else pins[0]
    if len(pins) == 1 and pins[0] in cell.diffusion:
        side = need(need(need(result, "capacitance", where), pins[0], f"{where} capacitance"),
                    "side", f"{where} capacitance {pins[0]}")
        label += f" ({side_label(cell, group, side)})"
    return label


def diffusion_states(cell, result, pin, where):
    """Every measured state of a diffusion pin: {side tuple: pF}, and the reported side."""
    entry = need(need(result, "capacitance", where), pin, f"{where} capacitance")
    states = need(entry, "states", f"{where} capacitance {pin}")
    if not isinstance(states, dict) or len(states) < 2:
        raise DatasheetError(f"{where} capacitance {pin} was not taken in every state")
    found = {}
    for name, figures in states.items():
        here = f"{where} capacitance {pin} in state {name}"
        found[tuple(int(digit) for digit in name)] = capacitance(
            {edge: number(need(figures, edge, here), f"{here} {edge}") for edge in EDGES})
    side = tuple(need(entry, "side", f"{where} capacitance {pin}"))
    if side not in found:
        raise DatasheetError(f"{where} capacitance {pin} names state {side}, which was not "
                             "measured")
    if max(found.values()) > found[side]:
        raise DatasheetError(f"{where} capacitance {pin} reports state {side}, which is not "
                             "the greater")
    return found, side


def capacitance_section(cell, kits, results, schematic):
    reference = kits[0].cell
    pairs = any(len(group) > 1 for group in cell.groups)
    lines = heading("Pin capacitance")
    text = ("Pin capacitance is charge over swing, the mean of the rising and the falling "
            "figure as in the Liberty's capacitance attribute. ")
    if pairs:
        text += ("Each member of a pair is given alone, and the pair is the sum of its members, "
                 "which is what a net that drives both members sees. The ratio is taken on the "
                 "pair. ")
    text += (f"The sizing rule is that each logical input is within "
             f"{round((CAPACITANCE_RULE - 1) * 100)}% of the kit cell's pin")
    text += "." if len(kits) == 1 else f", against {reference.name}."
    lines += paragraph(text)

    rows, over, under = [], [], []
    for corner, result in results.items():
        where = f"{cell.name} at {corner}"
        for group, pins in enumerate(cell.groups):
            if len(pins) > 1:
                for pin in pins:
                    rows.append([corner, pin, ff(pin_capacitance(result, pin, where))]
                                + [""] * (3 * len(kits)))
            value = group_capacitance(cell, result, group, where)
            row = [corner, capacitance_label(cell, result, group, where), ff(value)]
            for index, kit in enumerate(kits):
                kit_label = kit.cell.label(kit.cell.groups[group])
                base = group_capacitance(kit.cell, kit.results[corner], group,
                                         f"{kit.cell.name} at {corner}")
                share = ratio(value, base, f"{where} capacitance of {cell.label(pins)}")
                row += [kit_label, ff(base), times(share)]
                if index:
                    continue
                entry = (f"{cell.label(pins)} at {corner} ({ff(value)} fF, {times(share)} "
                         f"times {kit_label})")
                if share > CAPACITANCE_RULE:
                    over.append((cell.label(pins), entry))
                elif share < 2 - CAPACITANCE_RULE:
                    under.append((cell.label(pins), entry))
            rows.append(row)
    header = ["Corner", "Pin", "Cell (fF)"]
    if len(kits) == 1:
        header += ["Kit pin", "Kit (fF)", "Ratio"]
    else:
        for kit in kits:
            header += [f"{short(kit.cell.name)} pin", "(fF)", "Ratio"]
    lines += table(header, rows)
    lines += diffusion_capacitance(cell, results)

    if not over and not under:
        return lines + paragraph("Every input is within the rule at every corner.")
    text = ""
    if over:
        text += f"These inputs are over the rule: {', '.join(entry for _, entry in over)}. "
    if under:
        text += f"These inputs are under it: {', '.join(entry for _, entry in under)}. "
    return lines + paragraph(text + capacitance_reason(cell, schematic, over + under))


def capacitance_reason(cell, schematic, misses):
    """The written reason for the inputs that miss the rule, of [(input, entry)]: one for the
    cell, or one for each input that misses it."""
    reason = CAPACITANCE_REASONS.get(cell.name)
    labels = list(dict.fromkeys(label for label, _ in misses))
    if isinstance(reason, dict):
        unexplained = [entry for label, entry in misses if label not in reason]
        if not unexplained:
            return " ".join(reason[label](cell, schematic) if callable(reason[label])
                            else reason[label] for label in labels)
    elif reason:
        return reason
    else:
        unexplained = [entry for _, entry in misses]
    raise DatasheetError(f"{cell.name}: {', '.join(unexplained)} miss the capacitance rule, "
                         "and CAPACITANCE_REASONS in ibsplitvt/char/datasheet.py gives no reason")


def diffusion_capacitance(cell, results):
    """The figures of a diffusion pin in each state, and which one is reported."""
    lines = []
    for group, pins in enumerate(cell.groups):
        for pin in pins:
            if pin not in cell.diffusion:
                continue
            parts = []
            for corner, result in results.items():
                found, side = diffusion_states(cell, result, pin, f"{cell.name} at {corner}")
                others = [f"{ff(value)} fF with {side_label(cell, group, state)}"
                          for state, value in found.items() if state != side]
                parts.append(f"{ff(found[side])} fF with {side_label(cell, group, side)} "
                             f"against {' and '.join(others)} at {corner}")
            lines += paragraph(
                f"{pin} is a diffusion input, so its capacitance depends on the other inputs. "
                f"It was measured in each of their states, and the table and the Liberty give "
                f"the greater: {'; '.join(parts)}.")
    return lines


def load_label(own, kits, name, where):
    """The load of a row; the fo4 load differs between the cells."""
    if name == "fo4":
        if len(kits) == 1:
            return f"fo4 ({ff(own['load'])} fF, kit {ff(kits[0][1]['load'])} fF)"
        loads = ", ".join(f"{short(kit.name)} {ff(item['load'])} fF" for kit, item in kits)
        return f"fo4 ({ff(own['load'])} fF, {loads})"
    for kit, item in kits:
        if abs(own["load"] - item["load"]) > 1e-12 or abs(own["slew"] - item["slew"]) > 1e-12:
            raise DatasheetError(f"{where}: the {name} point has a different load or slew in "
                                 f"{kit.name}")
    if abs(own["slew"] - SLEW) > 1e-12:
        return f"{own['load'] * 1000:g} fF at {own['slew'] * 1000:g} ps"
    return f"{own['load'] * 1000:g} fF"


def kit_point(cell, kit, corner, group, name, side, states):
    """The kit cell's datasheet point beside one of the cell's."""
    return point(kit.cell, kit.results[corner], group, name, f"{kit.cell.name} at {corner}",
                 side if len(states) > 1 else None)


def timing_section(cell, kits, results):
    several = len(cell.outputs) > 1
    lines = heading("Delay and output slew")
    loads = "both fo4 loads" if len(kits) == 1 else "every fo4 load"
    text = (f"The tables give delay and output slew at {SLEW * 1000:g} ps input slew and loads "
            "of 1, 5 and 20 fF, and at equal fan-out (fo4), where each cell drives four times "
            f"its own input capacitance. The Load column gives {loads}. The last rows of each "
            f"input are at the block point, {BLOCK_LOAD * 1000:g} fF with a "
            f"{SLEWS['block'] * 1000:g} ps input slew, which is the load and slew that the "
            "routed CRC-16 block gives its XOR and mux outputs. Every input is driven by an "
            "ideal ramp, as in the Liberty tables. Edges are those of the output, and the "
            "ratio is this cell's figure over the kit cell's.")

    # Name a kit cell of another function where the cell has one of its own beside it
    if len(kits) > 1:
        for kit in kits:
            if not same_function(cell, kit.cell):
                text += (f" {kit.cell.name} has another function, so each row sets its "
                         "output edge beside the same output edge of that cell, whichever "
                         "input edge causes it.")
    if several:
        text += (" These tables assume that the members of a pair switch together, as the "
                 "Liberty does. For each edge the Slower column gives the later of the "
                 f"outputs {' and '.join(cell.outputs)}, which is the delay that STA uses, and "
                 "the Larger column gives the larger output slew. The ratio is taken on them.")
    lines += paragraph(text)

    columns = {"delay": ("Delay", "Slower"), "slew": ("Output slew", "Larger")}
    for corner, result in results.items():
        where = f"{cell.name} at {corner}"
        lines += heading(corner_name(corner, result), "-")
        for kind, (title, pick) in columns.items():
            header = ["Input", "Load", "Edge"]
            header += [*cell.outputs, pick] if several else ["Cell"]
            rows = []
            for group, pins in enumerate(cell.groups):
                states = sides(cell, result, group, where)
                for side in states:
                    label = cell.label(pins)
                    if len(states) > 1:
                        label += f" ({side_label(cell, group, side)})"
                    for name in LOADS:
                        own = point(cell, result, group, name, where, side)
                        theirs = [(kit.cell, kit_point(cell, kit, corner, group, name, side,
                                                       states)) for kit in kits]
                        load = load_label(own, theirs, name, where)
                        for edge in EDGES:
                            figures = figure(cell, own, edge, kind)
                            _, value = slower(figures)
                            row = [label, load, edge]
                            row += [ps(figures[output]) for output in cell.outputs]
                            row += [ps(value)] if several else []
                            for kit, item in theirs:
                                _, base = slower(figure(kit, item, edge, kind))
                                share = ratio(value, base, f"{where} {kind} at {name}")
                                row += [ps(base), times(share)]
                            rows.append(row)
            lines += table(header + kit_columns(kits), rows, f"{title} at {corner} (ps)")
    return lines


def driver_of(cell, kits, results, role):
    """The driver of a role, as every result of the cell and of its kit cells records it."""
    found = None
    for subject, by_corner in ((cell, results), *((kit.cell, kit.results) for kit in kits)):
        for corner, result in by_corner.items():
            where = f"{subject.name} at {corner}"
            entry = need(need(result, "drivers", where), role, f"{where} drivers")
            for key in ("cell", "pin", "related", "held"):
                need(entry, key, f"{where} driver {role}")
            if not isinstance(entry["held"], dict):
                raise DatasheetError(f"{where} driver {role}: its held inputs are no table")
            named = {key: entry[key] for key in ("cell", "pin", "related", "held", "kohm")
                     if key in entry}
            if found is None:
                found = named
            elif named != found:
                raise DatasheetError(f"{where} was driven by {named['cell']} {named['related']} "
                                     f"to {named['pin']} as {role}, and the others by "
                                     f"{found['cell']} {found['related']} to {found['pin']}")
    if role == "weakest":
        number(found.get("kohm"), f"{cell.name} driver {role} kohm")
    return found


def driver_text(role, driver):
    """Which driver a role is and why."""
    held = [f"{pin} = {level}" for pin, level in driver["held"].items()]
    held = " and ".join([", ".join(held[:-1]), held[-1]] if len(held) > 1 else held)
    if role == "weakest":
        return (f"The second driver is {driver['cell']}'s {driver['pin']}, switched from "
                f"{driver['related']} with {held}. It is the weakest rising output that the "
                "flow may place. Its tt Liberty gives it the greatest slope of a cell_rise "
                f"table against load, {driver['kohm']:.1f} kohm, of every kit cell outside the "
                "sky130hd platform's DONT_USE_CELLS, so a cell must switch behind it wherever "
                "it is placed. Its other inputs are held on its own supply.")
    return f"The first driver is {driver['cell']}, a small inverter of the kit."


def driven_section(cell, kits, results):
    several = len(cell.outputs) > 1
    lines = heading("Driven delay")
    names = " and of ".join(kit.cell.name for kit in kits)
    chosen = {role: driver_of(cell, kits, results, role) for role in ROLES}
    text = ("In the tables above an ideal ramp drives each input, so a heavier input costs its "
            f"driver nothing. Here each input of {cell.name} and of {names} is driven by the "
            "same kit cell, one driver at a time, which is fed by an ideal ramp, and the delay "
            "is taken from the "
            "driver's input to the cell's output. A heavier input slows the driver's edge, "
            "and that time is part of the figure, so the cells are compared as a block sees "
            "them at equal drive. The points are 5 fF with a 50 ps ramp into the driver, and "
            "the block point, 15 fF with a 150 ps ramp. The other inputs sit behind drivers "
            "of their own, held at the levels of each sensitising state. Each driver has a "
            "supply of its own, so that the cell's figures stay its own. ")
    text += " ".join(driver_text(role, chosen[role]) for role in ROLES)
    if several:
        text += (" Both members of a pair are on the one driver's output, and the Slower "
                 "column gives the later output.")
    text += (" The last table gives, for each input and driver, each cell's slowest state and "
             "output edge at each point, which is the figure that setup timing depends on.")
    lines += paragraph(text)

    summary, stuck, stalled = [], [], []
    for corner, result in results.items():
        where = f"{cell.name} at {corner}"
        lines += heading(corner_name(corner, result), "-")
        for role in ROLES:
            driver = short(chosen[role]["cell"])
            header = ["Input", "Point", "Edge"]
            header += [*cell.outputs, "Slower"] if several else ["Cell"]
            rows = []
            for group, pins in enumerate(cell.groups):
                states = sides(cell, result, group, where)
                for _, driven, title in compared(role):
                    own_items, kit_items = [], [[] for _ in kits]
                    for side in states:
                        label = cell.label(pins)
                        if len(states) > 1:
                            label += f" ({side_label(cell, group, side)})"
                        own = point(cell, result, group, driven, where, side)
                        own_items.append(own)
                        theirs = []
                        for index, kit in enumerate(kits):
                            item = kit_point(cell, kit, corner, group, driven, side, states)
                            kit_items[index].append(item)
                            theirs.append((kit.cell, item))
                        load_label(own, theirs, driven, where)
                        for edge in EDGES:
                            figures = figure(cell, own, edge, "delay")
                            value = slower_delay(figures)
                            row = [label, title, edge]
                            row += [shown(figures[output]) for output in cell.outputs]
                            row += [shown(value)] if several else []
                            for kit, item in theirs:
                                base = slower_delay(figure(kit, item, edge, "delay"))
                                share = (None if value is None or base is None else
                                         ratio(value, base, f"{where} driven delay at {title}"))
                                row += [shown(base), "-" if share is None else times(share)]
                            rows.append(row)
                        found = stuck_rows(cell, corner, group, own, title, driver)
                        stuck += found
                        if found and driver not in stalled:
                            stalled.append(driver)
                    value = (None if stuck_anywhere(cell, own_items)
                             else slowest(cell, own_items)[2])
                    row = [corner, driver, cell.label(pins), title, shown(value)]
                    for kit, items in zip(kits, kit_items):
                        base = (None if stuck_anywhere(kit.cell, items)
                                else slowest(kit.cell, items)[2])
                        share = (None if value is None or base is None else
                                 ratio(value, base, f"{where} slowest driven delay"))
                        row += [shown(base), "-" if share is None else close(share)]
                    summary.append(row)
            lines += table(header + kit_columns(kits), rows,
                           f"Driven delay behind {driver} at {corner} (ps)")
    if stuck:
        lines += paragraph(
            "No edge means that the output did not switch behind that driver, because the "
            "driver could not pull its pin far enough against the cell. The table below gives, "
            "for each such run, the switching pin's level before and after its edge and where "
            "the outputs stayed. A side input sits behind a driver too, so a side input that "
            f"its driver cannot hold at its level stops the cell as well. {cell.name} must not "
            f"be driven by a cell as weak as {' or '.join(stalled)}.")
        lines += table(["Corner", "Driver", "Input", "Point", "Pin (V)", "Outputs (V)"], stuck)
    lines += paragraph("Each cell's slowest state and output edge at each point are these.")
    return lines + table(["Corner", "Driver", "Input", "Point", "Cell (ps)",
                          *kit_columns(kits, " (ps)")], summary)


def slower_delay(figures):
    """The slower output's delay of {output: delay}, or None where an output gave no edge."""
    return None if None in figures.values() else slower(figures)[1]


def shown(value):
    """A delay in ps, or the words for an edge that did not happen."""
    return "no edge" if value is None else ps(value)


def stuck_rows(cell, corner, group, item, title, driver):
    """A row for each pin edge of a driven point after which the cell did not switch."""
    found = []
    for edge, levels in (item.get("stuck") or {}).items():
        start, end = levels["pin"]
        outputs = ", ".join(f"{output} at {values[1]:.2f}"
                            for output, values in levels["outputs"].items())
        state = side_label(cell, group, item["side"])
        label = f"{cell.label(cell.groups[group])} {'rising' if edge == 'rise' else 'falling'}"
        found.append([corner, driver, f"{label} ({state})" if state else label, title,
                      f"{start:.2f} to {end:.2f}", outputs])
    return found


def energy_section(cell, kits, results):
    lines = heading("Switching energy")
    whose = "the kit cell's" if len(kits) == 1 else f"{target_kit(cell, kits).cell.name}'s"
    text = ("The switching energy of an input is the energy of one rising and one falling edge, "
            f"summed over the outputs, at 5 fF and {SLEW * 1000:g} ps. As in the Liberty tables it "
            "is the supply charge times VDD, less leakage and less the charge that the load "
            "took, times VDD, on the edge that charges it. The target is at most "
            f"{ENERGY_TARGET} times {whose} ({citation('Sizing and comparison')}).")
    if cell.diffusion:
        text += (f" The charge that {' and '.join(cell.diffusion)} takes from its driver is "
                 "not in this figure, because it comes from the driver's supply. It is in the "
                 "pin capacitance, which the driver's own tables charge. The second table adds "
                 "it to each cell's figure as the rise capacitance times VDD squared, with the "
                 "kit cells' pins counted the same way.")
    lines += paragraph(text)
    rows = []
    for corner, result in results.items():
        for group, pins in enumerate(cell.groups):
            states = sides(cell, result, group, f"{cell.name} at {corner}")
            for side in states:
                label = cell.label(pins)
                if len(states) > 1:
                    label += f" ({side_label(cell, group, side)})"
                value = input_energy(cell, point(cell, result, group, "5fF",
                                                 f"{cell.name} at {corner}", side))
                row = [corner, label, fj(value)]
                for kit in kits:
                    base = input_energy(kit.cell, kit_point(cell, kit, corner, group, "5fF",
                                                            side, states))
                    share = ratio(value, base, f"{cell.name} at {corner} energy of {label}")
                    row += [fj(base), times(share)]
                rows.append(row)
    lines += table(["Corner", "Input", "Cell (fJ)", *kit_columns(kits, " (fJ)")], rows)
    return lines + driver_energy(cell, kits, results)


def rising_charge_energy(cell, result, group, side, where):
    """Energy that a driver's supply gives a pin on its rising edge (rise capacitance times
    VDD squared) in the state of a datasheet point, pJ; a diffusion pin's state is its own."""
    vdd = number(need(result, "vdd", where), f"{where} vdd")
    total = 0.0
    for pin in cell.groups[group]:
        entry = need(need(result, "capacitance", where), pin, f"{where} capacitance")
        if pin in cell.diffusion:
            states = need(entry, "states", f"{where} capacitance {pin}")
            entry = need(states, state_tag(side), f"{where} capacitance {pin} states")
        rise = number(need(entry, "rise", f"{where} capacitance {pin}"),
                      f"{where} capacitance {pin} rise")
        total += rise * vdd ** 2
    return total


def driver_energy(cell, kits, results):
    """The switching energy of each diffusion input with the energy its driver gives it."""
    groups = [group for group, pins in enumerate(cell.groups)
              if any(pin in cell.diffusion for pin in pins)]
    if not groups:
        return []
    rows = []
    for corner, result in results.items():
        where = f"{cell.name} at {corner}"
        for group in groups:
            states = sides(cell, result, group, where)
            for side in states:
                item = point(cell, result, group, "5fF", where, side)
                value = (input_energy(cell, item)
                         + rising_charge_energy(cell, result, group, side, where))
                row = [corner, cell.label(cell.groups[group]), fj(value)]
                for kit in kits:
                    here = f"{kit.cell.name} at {corner}"
                    theirs = kit_point(cell, kit, corner, group, "5fF", side, states)
                    base = (input_energy(kit.cell, theirs)
                            + rising_charge_energy(kit.cell, kit.results[corner], group,
                                                   theirs.get("side"), here))
                    row += [fj(base), times(ratio(value, base, f"{where} driver energy"))]
                rows.append(row)
    return table(["Corner", "Input", "Cell with driver (fJ)", *kit_columns(kits, " (fJ)")], rows)


def leakage_section(cell, kits, results):
    lines = heading("Leakage")
    names = " and of ".join(kit.cell.name for kit in kits)
    lines += paragraph(
        f"Leakage is the DC operating point in every input state at gmin = {GMIN}. Each "
        f"state stands beside the state of {names} with the same logical inputs.")
    rows, ends = [], []
    for corner, result in results.items():
        own = leakage(cell, result, f"{cell.name} at {corner}")
        theirs = [leakage(kit.cell, kit.results[corner], f"{kit.cell.name} at {corner}")
                  for kit in kits]
        for state in cell.states():
            tag = state_tag(state)
            row = [corner, *(str(value) for value in state), pw(own[tag])]
            for kit, states in zip(kits, theirs):
                share = ratio(own[tag], states[tag],
                              f"{cell.name} at {corner} leakage {tag} against {kit.cell.name}")
                row += [pw(states[tag]), times(share)]
            rows.append(row)
        for subject, states in ((cell, own), *zip((kit.cell for kit in kits), theirs)):
            (least, least_value), (worst, worst_value) = least_and_worst(states)
            ends.append([corner, subject.name,
                         state_name(subject, tuple(int(digit) for digit in worst)), pw(worst_value),
                         state_name(subject, tuple(int(digit) for digit in least)),
                         pw(least_value)])
    header = ["Corner", *(cell.label(group) for group in cell.groups), "Cell (pW)",
              *kit_columns(kits, " (pW)")]
    lines += table(header, rows)
    lines += paragraph("The worst and the least state of each cell are these.")
    return lines + table(["Corner", "Cell", "Worst state", "Worst (pW)", "Least state",
                          "Least (pW)"], ends)


def input_index(cell, name):
    """Index of the input group whose label is name."""
    labels = [cell.label(group) for group in cell.groups]
    if name not in labels:
        raise DatasheetError(f"{cell.name} has no input {name}; its inputs are "
                             f"{', '.join(labels)}")
    return labels.index(name)


def case(cell, group, item, edge, several):
    """The output edge of a picked point, with its side state where the input has more than one."""
    output = "the slower output" if len(cell.outputs) > 1 else next(iter(cell.outputs))
    text = f"{output} {'rising' if edge == 'rise' else 'falling'}"
    if several:
        text += f" with {side_label(cell, group, item['side'])}"
    return text


def delay_target(cell, reference, result, kit, name, edge, limit, compared=COMPARED[0],
                 driven=False, driver=None):
    """One delay target at one compared point, behind the ideal ramp or, with driven, behind
    the driver named driver: (table row, case row or None)."""
    if edge not in (*EDGES, "slower"):
        raise DatasheetError(f"{cell.name}: a target names the edge {edge!r}")
    group = input_index(cell, name)
    where, kit_where = f"{cell.name} at tt", f"{reference.name} at tt"
    states = sides(cell, result, group, where)
    kit_states = sides(reference, kit, group, kit_where)
    ideal, behind, title = compared
    label = behind if driven else ideal
    own = [point(cell, result, group, label, where, side) for side in states]
    theirs = [point(reference, kit, group, label, kit_where, side) for side in kit_states]

    point_title = f"{title}, behind {driver}" if driven else title
    edges = EDGES if edge == "slower" else (edge,)
    if edge == "slower":
        title = f"Slower delay from {name}"
    elif len(cell.outputs) > 1:
        title = f"Slower-output {edge} delay from {name}"
    else:
        title = f"{edge.capitalize()} delay from {name}"

    # A cell or kit cell that gave no edge behind the driver misses the target
    if stuck_anywhere(cell, own) or stuck_anywhere(reference, theirs):
        figures = ["no edge" if stuck_anywhere(subject, items)
                   else f"{ps(slowest(subject, items, edges)[2])} ps"
                   for subject, items in ((cell, own), (reference, theirs))]
        return [title, point_title, *figures, "-", f"at most {times(limit)}", "missed"], None

    own_item, own_edge, value = slowest(cell, own, edges)
    kit_item, kit_edge, base = slowest(reference, theirs, edges)
    share = ratio(value, base, f"{where} delay target from {name}")
    row = [title, point_title, f"{ps(value)} ps", f"{ps(base)} ps", close(share),
           f"at most {times(limit)}", "met" if share <= limit else "missed"]
    if len(edges) == 1 and len(states) == 1 and len(kit_states) == 1:
        return row, None
    return row, [title, point_title, case(cell, group, own_item, own_edge, len(states) > 1),
                 case(reference, group, kit_item, kit_edge, len(kit_states) > 1)]


def energy_targets(cell, reference, result, kit):
    """The energy target of each input in each of its states at 5 fF: [table row]."""
    rows = []
    for group, pins in enumerate(cell.groups):
        where = f"{cell.name} at tt"
        states = sides(cell, result, group, where)
        for side in states:
            label = cell.label(pins)
            if len(states) > 1:
                label += f" ({side_label(cell, group, side)})"
            value = input_energy(cell, point(cell, result, group, "5fF", where, side))
            theirs = point(reference, kit, group, "5fF", f"{reference.name} at tt",
                           side if len(states) > 1 else None)
            base = input_energy(reference, theirs)
            share = ratio(value, base, f"{where} energy of {label}")
            rows.append([f"Energy of {label}", COMPARED[0][2], f"{fj(value)} fJ",
                         f"{fj(base)} fJ", close(share), f"at most {times(ENERGY_TARGET)}",
                         "met" if share <= ENERGY_TARGET else "missed"])
    return rows


def leakage_target(cell, reference, result, kit):
    own = leakage(cell, result, f"{cell.name} at tt")
    theirs = leakage(reference, kit, f"{reference.name} at tt")
    _, (own_state, value) = least_and_worst(own)
    _, (kit_state, base) = least_and_worst(theirs)
    share = ratio(value, base, f"{cell.name} at tt worst-state leakage")
    row = ["Worst-state leakage", "DC", f"{pw(value)} pW", f"{pw(base)} pW", close(share),
           f"at most {times(LEAKAGE_TARGET)}", "met" if share <= LEAKAGE_TARGET else "missed"]
    states = [state_name(subject, tuple(int(digit) for digit in tag))
              for subject, tag in ((cell, own_state), (reference, kit_state))]
    return row, ["Worst-state leakage", "DC", *states]


def target_kit(cell, kits):
    """The kit cell that a cell's targets are held against."""
    name = TARGET_KIT.get(cell.name, kits[0].cell.name)
    found = [kit for kit in kits if kit.cell.name == name]
    if not found:
        raise DatasheetError(f"{cell.name}'s targets are held against {name}, whose results "
                             "the datasheet was not given")
    return found[0]


def target_section(cell, kits, results):
    chosen = target_kit(cell, kits)
    reference = chosen.cell
    delays = TARGETS.get(cell.name, ())
    held = cell.name in LEAKAGE_TARGETS
    driven = cell.name in DRIVEN_TARGETS
    lines = heading("Targets")
    if "tt" not in results:
        return lines + paragraph("The targets are set at tt, which these results do not "
                                 "include.")

    # Describe the figures
    result, kit = results["tt"], chosen.results["tt"]
    text = f"The targets are set at tt ({citation('Sizing and comparison')})."
    if len(kits) > 1:
        text += f" They are held against {reference.name}"
        text += (", the kit cell of the same function." if same_function(cell, reference)
                 else ".")
    driver = None
    if delays:
        inputs = list(dict.fromkeys(name for name, _, _ in delays))
        kit_inputs = [reference.label(reference.groups[input_index(cell, name)])
                      for name in inputs]
        text += (f" Delays are taken from {' and from '.join(inputs)} against "
                 f"{reference.name} from {' and from '.join(kit_inputs)}, with an ideal ramp "
                 "as in the Liberty tables, which is the figure that STA uses. Each delay "
                 f"target holds at both points, 5 fF with a {SLEW * 1000:g} ps input slew and "
                 f"the block point, {BLOCK_LOAD * 1000:g} fF with {SLEWS['block'] * 1000:g} ps. "
                 "Where an input has more than one sensitising state, each cell's slower state "
                 "is taken, as STA takes it for setup.")
        if any(edge == "slower" for _, edge, _ in delays):
            text += " A target on the slower delay also takes each cell's slower output edge."
        if driven:
            driver = short(driver_of(cell, [chosen], results, ROLES[0])["cell"])
            text += (f" Each delay target of {cell.name} also holds behind {driver} at the "
                     "same two points, from the Driven delay section, and a point at which "
                     "either cell gives no edge misses it.")
    else:
        text += f" They set no delay target for {cell.name}."
    text += (" The energy of each input is that of the Switching energy section, one rising "
             f"and one falling edge at 5 fF, and must be at most {ENERGY_TARGET} times the "
             "kit cell's.")
    if held:
        text += (" Leakage is each cell's worst state, because this is a pass-transistor "
                 "cell.")
    lines += paragraph(text)

    # Compare with the limits
    rows, cases = [], []
    for name, edge, limit in delays:
        for place in COMPARED:
            for behind in ((False, True) if driven else (False,)):
                row, picked = delay_target(cell, reference, result, kit, name, edge, limit,
                                           place, behind, driver)
                rows.append(row)
                if picked:
                    cases.append(picked)
    rows += energy_targets(cell, reference, result, kit)
    if held:
        row, picked = leakage_target(cell, reference, result, kit)
        rows.append(row)
        cases.append(picked)
    lines += table(["Figure", "Point", "Cell", "Kit", "Ratio", "Target", "Result"], rows)
    if not cases:
        return lines
    lines += paragraph("Each figure above was taken in the case below.")
    return lines + table(["Figure", "Point", cell.name, reference.name], cases)


def choice_section(cell, schematic, study=None):
    """The threshold of each device group, from the rows of a threshold study."""
    if cell.name not in thresholds.REQUIRED:
        return []
    where = f"{cell.name} threshold study"
    if study is None:
        raise DatasheetError(f"{cell.name} has no threshold study for its datasheet; run "
                             f"{thresholds.COMMAND}")

    # Check each group's devices and threshold against the schematic
    found = {entry[0]: entry for entry in devices(cell, schematic)}
    named = []
    rows = []
    for group, (label, names) in thresholds.GROUPS.items():
        here = f"{where}, group {group}"
        row = need(study, group, where)
        if (need(row, "devices", here) or "").split() != list(names):
            raise DatasheetError(f"{here} lists {row['devices']!r}, not {' '.join(names)}; "
                                 f"run {thresholds.COMMAND} again")
        drawn = set()
        for name in names:
            if name not in found:
                raise DatasheetError(f"{here}: {name} is not a device of {schematic}")
            if name in named:
                raise DatasheetError(f"{here}: {name} is in two groups")
            named.append(name)
            model = found[name][5]
            if model not in VT:
                raise DatasheetError(f"{here}: {name} is a {model}, which has no threshold")
            drawn.add(VT[model])
        if len(drawn) != 1:
            raise DatasheetError(f"{here} mixes HVT and LVT devices")
        drawn = drawn.pop()
        if need(row, "drawn", here) != drawn:
            raise DatasheetError(f"{here} was studied as {row['drawn']} and is drawn {drawn}; "
                                 f"run {thresholds.COMMAND} again")
        figures = [number(need(row, key, here), f"{here} {key}")
                   for key in ("lvt_a0_gain", "lvt_s_gain", "lvt_leak_cost")]
        if figures[2] <= 0:
            raise DatasheetError(f"{here}: the leakage ratio is {figures[2]!r}")
        reason = thresholds.REASONS.get(group)
        if not reason:
            raise DatasheetError(f"{here} has no reason")
        rows.append([label, " ".join(names), drawn, f"{figures[0]:+.1%}", f"{figures[1]:+.1%}",
                     times(figures[2]), reason])
    for name in found:
        if name not in named:
            raise DatasheetError(f"{where}: {name} of {schematic} is in no group")

    lines = heading("Threshold choices")
    lines += paragraph(
        "Each device group below has the threshold that a schematic study gave it. The study "
        "turns one group at a time to the other threshold and measures the slower edge from "
        "A0 and from S at 5 fF and 50 ps, and the worst leakage state, at tt. A pfet_01v8 is "
        "drawn only as 0.42 um fingers, so a wider HVT pfet is set against one LVT finger. "
        "The table gives how much the group's LVT version shortens each slower edge, and how "
        "many times its worst state leaks against the HVT version. The figures come from "
        f"``{thresholds.COMMAND}`` on the schematic with 0.5 fF on each internal net, not from "
        "the extracted netlist, and ``ibsplitvt char`` runs it again each time.")
    return lines + table(["Group", "Devices", "Drawn", "LVT speeds A0", "LVT speeds S",
                          "LVT leakage", "Reason"], rows)


# Datasheet

def check(cell, results, kits):
    """Refuse results that lack a corner, or that belong to another cell or corner."""
    if not results:
        raise DatasheetError(f"{cell.name}: no corner was characterised")
    if cell.name not in DESCRIPTIONS:
        raise DatasheetError(f"{cell.name} has no description for its datasheet")
    if cell.diffusion and cell.name not in DIFFUSION:
        raise DatasheetError(f"{cell.name} has a diffusion input and no note on it for its "
                             "datasheet")
    for kit in kits:
        reference, reference_results = kit.cell, kit.results
        if len(cell.groups) != len(reference.groups):
            raise DatasheetError(f"{cell.name} has {len(cell.groups)} inputs and "
                                 f"{reference.name} {len(reference.groups)}")
        for corner in results:
            if corner not in reference_results:
                raise DatasheetError(f"{reference.name} has no results at {corner}")
        for corner in reference_results:
            if corner not in results:
                raise DatasheetError(f"{cell.name} has no results at {corner}")

        for corner in results:
            pair = ((cell, results[corner]), (reference, reference_results[corner]))
            for subject, result in pair:
                where = f"{subject.name} at {corner}"
                if need(result, "cell", where) != subject.name:
                    raise DatasheetError(f"{where}: the results are of {result['cell']}")
                if need(result, "corner", where) != corner:
                    raise DatasheetError(f"{where}: the results are at {result['corner']}")
                for key in ("process", "vdd", "temp"):
                    need(result, key, where)
            own, theirs = results[corner], reference_results[corner]
            if any(own[key] != theirs[key] for key in ("process", "vdd", "temp")):
                raise DatasheetError(f"{cell.name} and {reference.name} differ in conditions "
                                     f"at {corner}")


def write(cell, results, reference, reference_results, area, reference_area, schematic,
          command, commit, study=None, others=(), levels=None):
    """A cell's datasheet beside its reference kit cell and any others, given as
    (cell, results by corner, area); levels are the node levels of a cell in LEVELS."""
    kits = [Kit(reference, reference_results, reference_area),
            *(Kit(*other) for other in others)]
    check(cell, results, kits)
    number(area, f"{cell.name} area")
    for kit in kits:
        number(kit.area, f"{kit.cell.name} area")
    if cell.name in LEVELS and levels is None:
        raise DatasheetError(f"{cell.name} has no node levels for its datasheet; they come "
                             "from the gdi_levels bench")

    # Write the title, design and provenance
    lines = [HEADER, "", "=" * len(cell.name), cell.name, "=" * len(cell.name), ""]
    description = DESCRIPTIONS[cell.name]
    lines += paragraph(description(cell, schematic) if callable(description) else description)
    if cell.name in BUFFERS:
        lines += paragraph(BUFFERS[cell.name]())
    corners = " and ".join(corner_name(corner, result) for corner, result in results.items())
    text = (f"Every figure of {cell.name} below was made by ``{command}`` at commit {commit}, "
            "on the netlist that ``signoff extract`` writes, with the continuous models of the "
            "kit's combined library (libs.tech/combined/continuous/sky130.lib.spice, the "
            "combined library without its discrete devices). ")
    made = " and ".join(sorted({str(result.get("commit", "no recorded commit"))
                               for kit in kits for result in kit.results.values()}))
    if len(kits) == 1:
        text += (f"The kit cell {reference.name} was characterised the same way by "
                 f"``{kitdata.COMMAND}`` at commit {made}, whose results are committed in "
                 f"{kitdata.FOLDER.as_posix()}/. {matching(cell, reference)} ")
    else:
        text += (f"The kit cells {' and '.join(kit.cell.name for kit in kits)} were "
                 f"characterised the same way by ``{kitdata.COMMAND}`` at commit {made}, "
                 f"whose results are committed in {kitdata.FOLDER.as_posix()}/. ")
        text += " ".join(beside(cell, kit.cell, index == 0) for index, kit in enumerate(kits))
        text += " "
    text += f"The {'corners are' if len(results) > 1 else 'corner is'} {corners}. "
    text += ("Input and output slews in every table are taken from 20% to 80% of the supply, "
             "as in the kit's Liberty, so a 50 ps slew is a ramp of 66.7 ps from 10% to 90%. "
             f"How to read each table is in {citation('Reading a datasheet')}.")
    lines += paragraph(text)

    # Add the sections
    lines += mapping_section()
    lines += schematic_section(cell, schematic)
    lines += choice_section(cell, schematic, study)
    lines += diffusion_section(cell)
    lines += levels_section(cell, results, levels, schematic)
    lines += area_section(cell, kits, area)
    lines += capacitance_section(cell, kits, results, schematic)
    lines += timing_section(cell, kits, results)
    lines += driven_section(cell, kits, results)
    lines += energy_section(cell, kits, results)
    lines += leakage_section(cell, kits, results)
    lines += target_section(cell, kits, results)
    return "\n".join(lines).rstrip() + "\n"
