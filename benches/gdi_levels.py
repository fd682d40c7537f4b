"""GDI degraded low"""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

# Put this tree first on the path, so that a fault copy imports its own sources
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ibsplitvt.char.bench import (BenchError, corner_from_environment, environment,  # noqa: E402
                                  simulate, subcircuit_span)

# Reached by the tests only
import subprocess  # noqa: E402, F401
from ibsplitvt.char.bench import TIMEOUT_S, Corner, readings  # noqa: E402, F401

CELL = "gdi_f1_1"
SCHEMATIC = ROOT / "cells" / f"{CELL}.cdl"

# P falls at 0.5 ns, once the node is high
SLEW_S = 50e-12
EDGE_S = 0.5e-9

# Sample times after P crosses 50%
SAMPLE_S = 1e-9
STATIC_S = 10e-9
LOAD_F = 5e-15

# Largest op to transient difference
SAME_STATE_V = 0.01

# Least node high (of VDD)
RISEN = 0.9

# Top-level net of each pin
PINS = {"g": "g", "p": "p", "vgnd": "vgnd", "vnb": "vgnd", "vpb": "vpwr", "vpwr": "vpwr", "y": "y"}
RAILS = {"vgnd", "vnb", "vpb", "vpwr"}
INPUTS = {"g", "p"}

VALUE = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*$")


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    index: int

    @property
    def kind(self):
        return "nfet" if "nfet" in self.model else "pfet"

    def joins(self, net):
        return net in (self.drain, self.source)

    def other(self, net):
        """The diffusion net across the device from net."""
        return self.source if self.drain == net else self.drain


@dataclass
class Cell:
    lines: list
    start: int
    end: int
    ports: list
    devices: list


def read_cell(text, cell=CELL):
    """The statements of a netlist, with the cell's ports and devices."""
    lines, start, end = subcircuit_span(text, cell, "the netlist")

    # Read the devices
    devices = []
    for index in range(start + 1, end):
        words = lines[index].split()
        letter = words[0][0].upper()
        if letter == "X" and len(words) >= 6 and re.match(r"sky130_fd_pr__[np]fet_", words[5]) \
                and all("=" in word for word in words[6:]):
            drain, gate, source = (word.lower() for word in words[1:4])
            devices.append(Device(words[0], drain, gate, source, words[5], index))
        elif letter in "CR" and len(words) >= 4 and VALUE.match(words[3]):
            continue
        else:
            raise BenchError(f"can't read this line of {cell}: {lines[index]!r}")
    return Cell(lines, start, end, lines[start].split()[2:], devices)


def one(found, what):
    if len(found) != 1:
        listed = ", ".join(sorted(found)) or "none"
        raise BenchError(f"{len(found)} nets are {what}, not one ({listed})")
    return next(iter(found))


@dataclass
class Structure:
    node: str
    nb: str
    source: str
    later: set
    keepers: list


def downstream(cell, node):
    """The nets that the node reaches through gates: NB, Y and the nets between them."""
    reached, frontier = set(), [node]
    while frontier:
        net = frontier.pop()
        for device in cell.devices:
            if device.gate != net:
                continue
            for end in (device.drain, device.source):
                if end != node and end not in RAILS | INPUTS and end not in reached:
                    reached.add(end)
                    frontier.append(end)
    return reached


def structure(cell):
    """The GDI node, the first inverter's output, the GDI pfets' source and every keeper.

    A keeper is a device gated from a net after the node (NB, Y or one between) with the node
    on either diffusion terminal, because Magic may write drain and source either way round.
    A device gated from an input or from the input's own buffer (the restore gated by P's
    complement) is no keeper."""
    nfets = [device for device in cell.devices if device.kind == "nfet"]
    pfets = [device for device in cell.devices if device.kind == "pfet"]

    # Find the GDI node
    below = {device.other("vgnd") for device in nfets if device.gate == "g" and device.joins("vgnd")}
    passes = [device for device in pfets if device.gate == "g" and not device.joins("vpwr")]
    ends = {net for device in passes for net in (device.drain, device.source)}
    node = one(below & ends, "driven by both the GDI nfet (G, VGND) and the GDI pfets (G, "
                             "neither end on VPWR)")
    source = one({device.other(node) for device in passes if device.joins(node)},
                 f"on the far side of the GDI pfets from the node {node}")

    # Find the first inverter's output
    nb = one({device.other("vpwr") for device in pfets if device.gate == node and device.joins("vpwr")},
             f"pulled up to VPWR by pfets gated by the node {node}")

    # Find every keeper
    later = downstream(cell, node)
    keepers = [device for device in cell.devices if device.gate in later and device.joins(node)]
    return Structure(node, nb, source, later, keepers)


def role(net, found, ports):
    """A net named by its place in the cell, so that schematic and extraction compare."""
    if net == found.node:
        return "node"
    if net == found.nb:
        return "nb"
    if net in ports:
        return net
    return "inner"


def signature(device, found, ports):
    return device.model, role(device.gate, found, ports), role(device.other(found.node), found, ports)


def unmatched(schematic, cell):
    """The schematic's keepers with no keeper of the same model and connections in the cell."""
    drawn, built = structure(schematic), structure(cell)
    drawn_ports = {port.lower() for port in schematic.ports}
    built_ports = {port.lower() for port in cell.ports}
    found = {signature(device, built, built_ports) for device in built.keepers}
    return [device for device in drawn.keepers
            if signature(device, drawn, drawn_ports) not in found]


def describe(devices):
    return ", ".join(f"{device.name} ({device.drain} {device.gate} {device.source})"
                     for device in devices)


def probed(cell, name, node, nb, cuts=()):
    """The cell as a .subckt of another name, with the node and NB added to its ports."""
    lines = list(cell.lines[cell.start:cell.end + 1])
    ports = " ".join(cell.ports + [node, nb])
    lines[0] = f".subckt {name} {ports}"
    lines[-1] = f".ends {name}"
    for index in sorted((device.index - cell.start for device in cuts), reverse=True):
        del lines[index]
    return "\n".join(lines) + "\n"


def instance(cell, name, node, nb):
    """An instance line with every pin on its top-level net."""
    nets = []
    for port in cell.ports:
        if port.lower() not in PINS:
            raise BenchError(f"{CELL} has a port {port} that the bench does not drive")
        nets.append(PINS[port.lower()])
    return f"Xdut {' '.join(nets)} node nb {name}"


def stimulus(vdd):
    ramp = SLEW_S / 0.6
    return f"PWL(0 {vdd} {EDGE_S:.6g} {vdd} {EDGE_S + ramp:.6g} 0)"


def deck(corner, netlist, line, title, p_source, control, node_source=""):
    """One deck around the probed cell: supplies, G low, P from p_source, 5 fF on Y."""
    vdd = corner.vdd
    return f"""* {CELL} {title} at {corner.name}, written by benches/gdi_levels.py
.include "{corner.header}"
.include "{netlist}"
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0
Vg g 0 0
Vp p 0 {p_source}
{node_source}{line}
Cload y 0 {LOAD_F:g}
.control
{control}
.endc
.end
"""


def switch_deck(corner, netlist, line):
    # Drive the node from an ideal source. It overrides the GDI pair, the restore and any keeper,
    # so nothing is cut and the first inverter keeps its extracted devices and load.
    vdd = corner.vdd
    return deck(corner, netlist, line, "first inverter switching point", "0",
                f"dc Vnode 0 {vdd} 0.5m\n"
                f"meas dc switch_v find v(node) when v(nb)={vdd / 2} fall=1",
                node_source="Vnode node 0 0\n")


def cut_deck(corner, netlist, line):
    vdd = corner.vdd
    return deck(corner, netlist, line, "node with every keeper cut", stimulus(vdd),
                f"tran 1p {EDGE_S + SAMPLE_S + 1e-9:.6g} 0 5p\n"
                f"meas tran p_fall_s when v(p)={vdd / 2} fall=1\n"
                f"let sample_s = p_fall_s + {SAMPLE_S:g}\n"
                f"meas tran node_cut_v find v(node) at=$&sample_s\n"
                f"meas tran node_high_v find v(node) at={EDGE_S:g}")


def complete_deck(corner, netlist, line):
    vdd = corner.vdd
    return deck(corner, netlist, line, "node level of the complete cell", stimulus(vdd),
                f"tran 1p {EDGE_S + STATIC_S + 1e-9:.6g} 0 5p\n"
                f"meas tran p_fall_s when v(p)={vdd / 2} fall=1\n"
                f"let static_s = p_fall_s + {STATIC_S:g}\n"
                f"meas tran node_low_v find v(node) at=$&static_s\n"
                f"meas tran nb_high_v find v(nb) at=$&static_s")


def static_deck(corner, netlist, line):
    # Take the static current from an operating point. The transient's supply current at
    # 10 ns carries nA of integration error against a few pA of leakage.
    return deck(corner, netlist, line, "static current with G and P low", "0",
                "op\nlet op_node_v = v(node)\nlet op_nb_v = v(nb)\n"
                "let op_supply_a = i(vpwr)\nprint op_node_v op_nb_v op_supply_a")


def log(text):
    print(f"gdi_levels: {text}", file=sys.stderr)


def read_schematic(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no schematic {path}, against which the netlist's keepers are found")
    try:
        return read_cell(path.read_text())
    except BenchError as error:
        raise BenchError(f"schematic {path}: {error}") from None


def check_cut(text, original, found, cuts):
    """Find the keepers again in the copy as written, which must hold none.

    The cut deletes the found devices by statement, and removing devices only shrinks the set
    of nets after the node, so a keeper can survive only where the written copy is not the cut
    that was meant: a device line left behind or a statement deleted in its place."""
    copy = read_cell(text, f"{CELL}_keeperless")
    again = structure(copy)
    if (again.node, again.nb) != (found.node, found.nb):
        raise BenchError(f"the keeperless copy has the node {again.node} and first inverter "
                         f"output {again.nb}, not {found.node} and {found.nb}")
    if again.keepers:
        raise BenchError(f"the keeperless copy still holds the keeper {describe(again.keepers)}")
    if len(copy.devices) != len(original.devices) - len(cuts):
        raise BenchError(f"the keeperless copy holds {len(copy.devices)} devices, not "
                         f"{len(original.devices)} less the {len(cuts)} cut")


def run(corner, netlist_path, schematic_path=SCHEMATIC):
    """Every figure of the bench at one corner."""
    path = Path(netlist_path)
    if not path.is_file():
        raise BenchError(f"no netlist {path}")
    cell = read_cell(path.read_text())
    found = structure(cell)
    node, nb = found.node, found.nb

    # Match the schematic's keepers
    missing = unmatched(read_schematic(schematic_path), cell)
    if missing:
        raise BenchError(f"the schematic's keeper {describe(missing)} has no match in {path}")

    log(f"{corner.name}, node {node}, first inverter output {nb}, GDI pfets from {found.source}")
    if found.keepers:
        log(f"keepers cut: {describe(found.keepers)}")
    else:
        log("no keeper found, so none is cut and the keeperless copy is the complete cell")

    # Write both netlist copies
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    complete = folder / f"{CELL}_probed.spice"
    keeperless = folder / f"{CELL}_keeperless.spice"
    cut_names = ", ".join(device.name for device in found.keepers) or "none"
    complete.write_text(f"* Written by benches/gdi_levels.py from {path}\n"
                        + probed(cell, f"{CELL}_probed", node, nb))
    keeperless.write_text(f"* Written by benches/gdi_levels.py from {path}, keepers cut: "
                          f"{cut_names}\n"
                          + probed(cell, f"{CELL}_keeperless", node, nb, found.keepers))
    check_cut(keeperless.read_text(), cell, found, found.keepers)

    # Run the four decks
    switch = simulate(folder, "switch", switch_deck(corner, complete,
                                                    instance(cell, f"{CELL}_probed", node, nb)),
                      ["switch_v"])
    cut = simulate(folder, "cut", cut_deck(corner, keeperless,
                                           instance(cell, f"{CELL}_keeperless", node, nb)),
                   ["p_fall_s", "node_cut_v", "node_high_v"])
    if cut["node_high_v"] < RISEN * corner.vdd:
        raise BenchError(f"the node is at {cut['node_high_v']:.4g} V before P falls, so it never "
                         f"rose and its low says nothing")
    held = simulate(folder, "complete", complete_deck(corner, complete,
                                                      instance(cell, f"{CELL}_probed", node, nb)),
                    ["p_fall_s", "node_low_v", "nb_high_v"])
    static = simulate(folder, "static", static_deck(corner, complete,
                                                    instance(cell, f"{CELL}_probed", node, nb)),
                      ["op_node_v", "op_nb_v", "op_supply_a"])

    # Compare op with transient
    for level, settled in (("node", "node_low_v"), ("nb", "nb_high_v")):
        if abs(static[f"op_{level}_v"] - held[settled]) > SAME_STATE_V:
            raise BenchError(f"the operating point puts {level} at {static[f'op_{level}_v']:.4g} V, "
                             f"and the transient {STATIC_S * 1e9:g} ns after P falls at "
                             f"{held[settled]:.4g} V")

    return {
        "low_margin_v": switch["switch_v"] - cut["node_cut_v"],
        "switch_v": switch["switch_v"],
        "node_cut_v": cut["node_cut_v"],
        "node_high_v": cut["node_high_v"],
        "p_fall_ns": cut["p_fall_s"] * 1e9,
        "sample_ns": (cut["p_fall_s"] + SAMPLE_S) * 1e9,
        "node_low_v": held["node_low_v"],
        "static_current_pa": -static["op_supply_a"] * 1e12,
    }


def main():
    try:
        corner = corner_from_environment()
        figures = run(corner, environment("SIGNOFF_NETLIST"))
    except BenchError as error:
        print(f"gdi_levels: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
