"""Verilog models from Liberty"""

from . import libread
from .libread import LibertyError

# Specify delays come from the table point nearest this input slew and load
SLEW_NS = 0.05
LOAD_PF = 0.005
POWER_PINS = ("VPWR", "VGND", "VPB", "VNB")


def delays(timing, where):
    """(rise, fall) delay in ns of one timing group at the point nearest 50 ps and 5 fF."""
    found = []
    for kind in ("cell_rise", "cell_fall"):
        index_1, index_2, rows = libread.lookup(timing.one(kind), f"{where} {kind}")
        found.append(rows[libread.nearest(index_1, SLEW_NS)][libread.nearest(index_2, LOAD_PF)])
    return tuple(found)


def model(text, source):
    """Verilog of the one cell in a Liberty text: a functional body and specify delays."""
    library = libread.parse(text)
    cells = library.find("cell")
    if len(cells) != 1:
        raise LibertyError(f"{source} holds {len(cells)} cells, not one")
    cell = cells[0]
    inputs, outputs = [], []
    for pin in cell.find("pin"):
        direction = pin.attribute("direction")
        if direction == "input":
            inputs.append(pin)
        elif direction == "output":
            outputs.append(pin)
        else:
            raise LibertyError(f"{cell.name} pin {pin.name} is {direction}")
    if not outputs:
        raise LibertyError(f"{cell.name} has no output")

    ports = [pin.name for pin in outputs] + [pin.name for pin in inputs]
    lines = [f"// Written by ibsplitvt char (ibsplitvt/char/verilog.py) from {source}",
             "`timescale 1ns / 1ps",
             "",
             "`celldefine",
             f"module {cell.name} (",
             "    " + ", ".join(ports),
             "`ifdef USE_POWER_PINS",
             "    , " + ", ".join(POWER_PINS),
             "`endif",
             ");"]
    lines += [f"    output {pin.name};" for pin in outputs]
    lines += [f"    input {pin.name};" for pin in inputs]
    lines += ["`ifdef USE_POWER_PINS",
              "    inout " + ", ".join(POWER_PINS) + ";",
              "`endif",
              ""]
    for pin in outputs:
        lines.append(f"    assign {pin.name} = {pin.attribute('function')};")

    specify = []
    for pin in outputs:
        seen = set()
        for timing in pin.find("timing"):
            related = timing.attribute("related_pin")
            rise, fall = delays(timing, f"{cell.name} {related} to {pin.name}")
            condition = timing.attributes.get("when")
            key = (related, condition)
            if key in seen:
                raise LibertyError(f"{cell.name}: two arcs from {related} to {pin.name}")
            seen.add(key)
            arrow = f"({related} => {pin.name}) = ({rise:.4f}, {fall:.4f});"
            specify.append(f"        if ({condition}) {arrow}" if condition else f"        {arrow}")
    if specify:
        lines += ["", "    specify"] + specify + ["    endspecify"]
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"
