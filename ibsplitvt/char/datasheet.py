"""Cell datasheets"""

import math
import textwrap
from pathlib import Path

from . import thresholds
from .deck import statements
from .liberty import capacitance
from .logic import tag as state_tag
from .measured import MeasureError, extremes
from .run import CharError

ROOT = Path(__file__).resolve().parents[2]
HEADER = ".. Written by ibsplitvt char (ibsplitvt/char/datasheet.py); do not edit"
ARCHITECTURE = "ibsplitvt architecture"

LOADS = ("1fF", "5fF", "20fF", "fo4")
EDGES = ("rise", "fall")
KINDS = ("delay", "slew", "energy")
SLEW = 0.05
GMIN = "1e-15"

CAPACITANCE_RULE = 1.10
AREA_TARGET = 2.1
ENERGY_TARGET = 1.3
LEAKAGE_TARGET = 5.0

THRESHOLDS = (("high-Vt (HVT)", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"),
              ("low-Vt (LVT)", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"))
VT = {model: name.split()[-1].strip("()")
      for name, nfet, pfet in THRESHOLDS for model in (nfet, pfet)}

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
    "tgmux2_1": (
        "tgmux2_1 is a two-input multiplexer (``X = S ? A1 : A0``) built from transmission "
        "gates. Inverters of the kit's HVT pair make A0N, A1N and SN, so that every input pin "
        "drives gates only. Two transmission gates, each an LVT nfet beside an HVT pfet, pass "
        "A0N to the node M while S is low and A1N while S is high. An output inverter of two "
        "LVT nfets and two HVT pfets restores X from M."),
}

FLOOR = ("The 0.42 um device floor and the double-height wiring put them there "
         f"({ARCHITECTURE}, section \"What the floor costs\").")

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
}

# Delay targets at tt, 5 fF and 50 ps: (input, output edge or "slower", largest ratio)
TARGETS = {
    "sg1_nand2_1": (("A", "fall", 0.85), ("A", "rise", 1.0)),
    "sg2_nand2_1": (("A_F/A_R", "fall", 1.0), ("A_F/A_R", "rise", 1.0)),
    "ptl_xor2_1": (("A", "fall", 0.7), ("A", "rise", 0.7)),
    "tgmux2_1": (("A0", "slower", 0.55), ("S", "slower", 0.55)),
}

# Pass-transistor cells, whose worst-state leakage at tt is held against the kit cell's
LEAKAGE_TARGETS = ("ptl_xor2_1", "tgmux2_1")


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
    if abs(number(need(item, "slew", here), f"{here} slew") - SLEW) > 1e-9:
        raise DatasheetError(f"{here} is taken at {item['slew']} ns, not {SLEW} ns")
    number(need(item, "load", here), f"{here} load")
    outputs = need(item, "outputs", here)
    for output in cell.outputs:
        for edge in EDGES:
            figures = need(need(outputs, output, f"{here} outputs"), edge, f"{here} {output}")
            for kind in KINDS:
                number(need(figures, kind, f"{here} {output} {edge}"),
                       f"{here} {output} {edge} {kind}")
    return item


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
    return f"{ARCHITECTURE}, section \"{section}\""


# Sections

def matching(cell, reference):
    """How the kit cell's inputs stand beside the cell's."""
    own = [cell.label(group) for group in cell.groups]
    theirs = [reference.label(group) for group in reference.groups]
    if own == theirs:
        return "Its inputs stand beside the cell's inputs of the same names."
    return (f"Its inputs {' and '.join(theirs)} stand beside {' and '.join(own)}, in that "
            "order.")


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


def area_section(cell, reference, area, reference_area):
    share = ratio(area, reference_area, "area")
    lines = heading("Area")
    return lines + paragraph(
        f"{cell.name} covers {area:.2f} um2 and {reference.name} {reference_area:.2f} um2, "
        f"a ratio of {times(share)}. The architecture's target is at most {AREA_TARGET} times "
        f"({citation('Sizing and comparison')}).")


def capacitance_section(cell, reference, results, reference_results):
    pairs = any(len(group) > 1 for group in cell.groups)
    lines = heading("Pin capacitance")
    text = ("Pin capacitance is charge over swing, the mean of the rising and the falling "
            "figure as in the Liberty's capacitance attribute. ")
    if pairs:
        text += ("Each member of a pair is given alone, and the pair is the sum of its members, "
                 "which is what a net that drives both members sees. The ratio is taken on the "
                 "pair. ")
    text += (f"The architecture's rule is that each logical input is within "
             f"{round((CAPACITANCE_RULE - 1) * 100)}% of the kit cell's pin.")
    lines += paragraph(text)

    rows, over, under = [], [], []
    for corner, result in results.items():
        kit = reference_results[corner]
        where, kit_where = f"{cell.name} at {corner}", f"{reference.name} at {corner}"
        for group, pins in enumerate(cell.groups):
            kit_label = reference.label(reference.groups[group])
            base = group_capacitance(reference, kit, group, kit_where)
            if len(pins) > 1:
                for pin in pins:
                    rows.append([corner, pin, ff(pin_capacitance(result, pin, where)), "", "", ""])
            value = group_capacitance(cell, result, group, where)
            share = ratio(value, base, f"{where} capacitance of {cell.label(pins)}")
            label = " + ".join(pins) if len(pins) > 1 else pins[0]
            rows.append([corner, label, ff(value), kit_label, ff(base), times(share)])
            entry = (f"{cell.label(pins)} at {corner} ({ff(value)} fF, {times(share)} "
                     f"times {kit_label})")
            if share > CAPACITANCE_RULE:
                over.append(entry)
            elif share < 2 - CAPACITANCE_RULE:
                under.append(entry)
    lines += table(["Corner", "Pin", "Cell (fF)", "Kit pin", "Kit (fF)", "Ratio"], rows)

    if not over and not under:
        return lines + paragraph("Every input is within the rule at every corner.")
    text = ""
    if over:
        text += f"These inputs are over the rule: {', '.join(over)}. "
    if under:
        text += f"These inputs are under it: {', '.join(under)}. "
    if cell.name not in CAPACITANCE_REASONS:
        raise DatasheetError(f"{cell.name}: {', '.join(over + under)} miss the capacitance "
                             "rule, and CAPACITANCE_REASONS in ibsplitvt/char/datasheet.py "
                             "gives no reason")
    return lines + paragraph(text + CAPACITANCE_REASONS[cell.name])


def load_label(own, theirs, name, where):
    if name == "fo4":
        return f"fo4 ({ff(own['load'])} fF, kit {ff(theirs['load'])} fF)"
    if abs(own["load"] - theirs["load"]) > 1e-12:
        raise DatasheetError(f"{where}: the {name} point has a different load in the kit cell")
    return f"{own['load'] * 1000:g} fF"


def timing_section(cell, reference, results, reference_results):
    several = len(cell.outputs) > 1
    lines = heading("Delay and output slew")
    text = (f"The tables give delay and output slew at {SLEW * 1000:g} ps input slew and loads "
            "of 1, 5 and 20 fF, and at equal fan-out (fo4), where each cell drives four times "
            "its own input capacitance. The Load column gives both fo4 loads. Edges are those "
            "of the output, and the ratio is this cell's figure over the kit cell's.")
    if several:
        text += (" These tables assume that the members of a pair switch together, as the "
                 "Liberty does. For each edge the Slower column gives the later of the "
                 f"outputs {' and '.join(cell.outputs)}, which is the delay that STA uses, and "
                 "the Larger column gives the larger output slew. The ratio is taken on them.")
    lines += paragraph(text)

    columns = {"delay": ("Delay", "Slower"), "slew": ("Output slew", "Larger")}
    for corner, result in results.items():
        kit = reference_results[corner]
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
                        theirs = point(reference, kit, group, name,
                                       f"{reference.name} at {corner}",
                                       side if len(states) > 1 else None)
                        load = load_label(own, theirs, name, where)
                        for edge in EDGES:
                            figures = figure(cell, own, edge, kind)
                            _, value = slower(figures)
                            _, base = slower(figure(reference, theirs, edge, kind))
                            share = ratio(value, base, f"{where} {kind} at {name}")
                            row = [label, load, edge]
                            row += [ps(figures[output]) for output in cell.outputs]
                            row += [ps(value)] if several else []
                            rows.append(row + [ps(base), times(share)])
            lines += table(header + ["Kit", "Ratio"], rows, f"{title} at {corner} (ps)")
    return lines


def energy_section(cell, reference, results, reference_results):
    lines = heading("Switching energy")
    lines += paragraph(
        "The switching energy of an input is the energy of one rising and one falling edge, "
        f"summed over the outputs, at 5 fF and {SLEW * 1000:g} ps. As in the Liberty tables it "
        "is the supply charge times VDD, less leakage and less the charge that the load "
        "took, times VDD, on the edge that charges it. The architecture's target is at most "
        f"{ENERGY_TARGET} times the kit cell's ({citation('Sizing and comparison')}).")
    rows = []
    for corner, result in results.items():
        kit = reference_results[corner]
        for group, pins in enumerate(cell.groups):
            states = sides(cell, result, group, f"{cell.name} at {corner}")
            for side in states:
                label = cell.label(pins)
                if len(states) > 1:
                    label += f" ({side_label(cell, group, side)})"
                value = input_energy(cell, point(cell, result, group, "5fF",
                                                 f"{cell.name} at {corner}", side))
                base = input_energy(reference, point(reference, kit, group, "5fF",
                                                     f"{reference.name} at {corner}",
                                                     side if len(states) > 1 else None))
                share = ratio(value, base, f"{cell.name} at {corner} energy of {label}")
                rows.append([corner, label, fj(value), fj(base), times(share)])
    return lines + table(["Corner", "Input", "Cell (fJ)", "Kit (fJ)", "Ratio"], rows)


def leakage_section(cell, reference, results, reference_results):
    lines = heading("Leakage")
    lines += paragraph(
        f"Leakage is the DC operating point in every input state at gmin = {GMIN}. Each "
        f"state stands beside the state of {reference.name} with the same logical inputs.")
    rows, ends = [], []
    for corner, result in results.items():
        own = leakage(cell, result, f"{cell.name} at {corner}")
        theirs = leakage(reference, reference_results[corner], f"{reference.name} at {corner}")
        for state in cell.states():
            tag = state_tag(state)
            share = ratio(own[tag], theirs[tag], f"{cell.name} at {corner} leakage {tag}")
            rows.append([corner, *(str(value) for value in state), pw(own[tag]), pw(theirs[tag]),
                         times(share)])
        for subject, states in ((cell, own), (reference, theirs)):
            (least, least_value), (worst, worst_value) = least_and_worst(states)
            ends.append([corner, subject.name,
                         state_name(subject, tuple(int(digit) for digit in worst)), pw(worst_value),
                         state_name(subject, tuple(int(digit) for digit in least)),
                         pw(least_value)])
    header = ["Corner", *(cell.label(group) for group in cell.groups), "Cell (pW)", "Kit (pW)",
              "Ratio"]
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


def delay_target(cell, reference, result, kit, name, edge, limit):
    """One delay target: (table row, case row or None)."""
    if edge not in (*EDGES, "slower"):
        raise DatasheetError(f"{cell.name}: a target names the edge {edge!r}")
    group = input_index(cell, name)
    where, kit_where = f"{cell.name} at tt", f"{reference.name} at tt"
    states = sides(cell, result, group, where)
    kit_states = sides(reference, kit, group, kit_where)
    own = [point(cell, result, group, "5fF", where, side) for side in states]
    theirs = [point(reference, kit, group, "5fF", kit_where, side) for side in kit_states]

    edges = EDGES if edge == "slower" else (edge,)
    own_item, own_edge, value = slowest(cell, own, edges)
    kit_item, kit_edge, base = slowest(reference, theirs, edges)
    share = ratio(value, base, f"{where} delay target from {name}")

    if edge == "slower":
        title = f"Slower delay from {name}"
    elif len(cell.outputs) > 1:
        title = f"Slower-output {edge} delay from {name}"
    else:
        title = f"{edge.capitalize()} delay from {name}"
    row = [title, f"{ps(value)} ps", f"{ps(base)} ps", close(share), f"at most {times(limit)}",
           "met" if share <= limit else "missed"]
    if len(edges) == 1 and len(states) == 1 and len(kit_states) == 1:
        return row, None
    return row, [title, case(cell, group, own_item, own_edge, len(states) > 1),
                 case(reference, group, kit_item, kit_edge, len(kit_states) > 1)]


def leakage_target(cell, reference, result, kit):
    own = leakage(cell, result, f"{cell.name} at tt")
    theirs = leakage(reference, kit, f"{reference.name} at tt")
    _, (own_state, value) = least_and_worst(own)
    _, (kit_state, base) = least_and_worst(theirs)
    share = ratio(value, base, f"{cell.name} at tt worst-state leakage")
    row = ["Worst-state leakage", f"{pw(value)} pW", f"{pw(base)} pW", close(share),
           f"at most {times(LEAKAGE_TARGET)}", "met" if share <= LEAKAGE_TARGET else "missed"]
    states = [state_name(subject, tuple(int(digit) for digit in tag))
              for subject, tag in ((cell, own_state), (reference, kit_state))]
    return row, ["Worst-state leakage", *states]


def target_section(cell, reference, results, reference_results):
    delays = TARGETS.get(cell.name, ())
    held = cell.name in LEAKAGE_TARGETS
    if not delays and not held:
        return []
    lines = heading("Targets")
    if "tt" not in results:
        return lines + paragraph("The targets are set at tt, which these results do not "
                                 "include.")

    # Describe the figures
    result, kit = results["tt"], reference_results["tt"]
    text = f"The architecture sets the targets at tt ({citation('Sizing and comparison')})."
    if delays:
        inputs = list(dict.fromkeys(name for name, _, _ in delays))
        kit_inputs = [reference.label(reference.groups[input_index(cell, name)])
                      for name in inputs]
        text += (f" Delays are taken from {' and from '.join(inputs)} at 5 fF and "
                 f"{SLEW * 1000:g} ps, against {reference.name} from "
                 f"{' and from '.join(kit_inputs)}. Where an input has more than one "
                 "sensitising state, each cell's slower state is taken, as STA takes it for "
                 "setup.")
        if any(edge == "slower" for _, edge, _ in delays):
            text += " A target on the slower delay also takes each cell's slower output edge."
    if held:
        text += (" Leakage is each cell's worst state, because this is a pass-transistor "
                 "cell.")
    lines += paragraph(text)

    # Compare with the limits
    rows, cases = [], []
    for name, edge, limit in delays:
        row, picked = delay_target(cell, reference, result, kit, name, edge, limit)
        rows.append(row)
        if picked:
            cases.append(picked)
    if held:
        row, picked = leakage_target(cell, reference, result, kit)
        rows.append(row)
        cases.append(picked)
    lines += table(["Figure", "Cell", "Kit", "Ratio", "Target", "Result"], rows)
    if not cases:
        return lines
    lines += paragraph("Each figure above was taken in the case below.")
    return lines + table(["Figure", cell.name, reference.name], cases)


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

def check(cell, results, reference, reference_results):
    """Refuse results that lack a corner, or that belong to another cell or corner."""
    if not results:
        raise DatasheetError(f"{cell.name}: no corner was characterised")
    if len(cell.groups) != len(reference.groups):
        raise DatasheetError(f"{cell.name} has {len(cell.groups)} inputs and {reference.name} "
                             f"{len(reference.groups)}")
    if cell.name not in DESCRIPTIONS:
        raise DatasheetError(f"{cell.name} has no description for its datasheet")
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
          command, commit, study=None):
    check(cell, results, reference, reference_results)
    number(area, f"{cell.name} area")
    number(reference_area, f"{reference.name} area")

    # Write the title, design and provenance
    lines = [HEADER, "", "=" * len(cell.name), cell.name, "=" * len(cell.name), ""]
    lines += paragraph(DESCRIPTIONS[cell.name])
    corners = " and ".join(corner_name(corner, result) for corner, result in results.items())
    lines += paragraph(
        f"Every figure below was made by ``{command}`` at commit {commit}, on the netlist "
        "that ``signoff extract`` writes, with the kit's combined models "
        "(libs.tech/combined/sky130.lib.spice). The kit cell "
        f"{reference.name} was characterised by the same command. {matching(cell, reference)} "
        f"The {'corners are' if len(results) > 1 else 'corner is'} {corners}.")

    # Add the sections
    lines += mapping_section()
    lines += schematic_section(cell, schematic)
    lines += choice_section(cell, schematic, study)
    lines += area_section(cell, reference, area, reference_area)
    lines += capacitance_section(cell, reference, results, reference_results)
    lines += timing_section(cell, reference, results, reference_results)
    lines += energy_section(cell, reference, results, reference_results)
    lines += leakage_section(cell, reference, results, reference_results)
    lines += target_section(cell, reference, results, reference_results)
    return "\n".join(lines).rstrip() + "\n"
