"""Drivers of the driven points"""

import os
import re
from pathlib import Path

from . import weakest
from .deck import Driver, inv2
from .logic import LogicError, evaluate
from .run import CharError

KIT_LIBERTY = Path("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
WEAKEST = "weakest"


def body(text, start, where):
    """The text of a Liberty group from just after its opening brace to its closing one."""
    depth = 1
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if not depth:
                return text[start:index]
    raise CharError(f"{where} has no closing brace in the kit's Liberty")


def function(text, cell, pin):
    """The function of one output pin of one cell in a Liberty library's text."""
    start = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*{{', text, re.M)
    if not start:
        raise CharError(f"the kit's Liberty has no cell {cell}")
    inside = body(text, start.end(), cell)
    found = re.search(rf'^\s*pin\s*\(\s*"?{re.escape(pin)}"?\s*\)\s*{{', inside, re.M)
    if not found:
        raise CharError(f"{cell} has no pin {pin} in the kit's Liberty")
    value = re.search(r'^\s*function\s*:\s*"([^"]*)"\s*;',
                      body(inside, found.end(), f"{cell} pin {pin}"), re.M)
    if not value:
        raise CharError(f"{cell} pin {pin} has no function in the kit's Liberty")
    return value.group(1)


def inverting(function_text, related, held, where):
    """True where the output falls as related rises with the other inputs at held; refuses a
    held state in which related does not switch the output."""
    try:
        low = evaluate(function_text, {**held, related: 0})
        high = evaluate(function_text, {**held, related: 1})
    except LogicError as error:
        raise CharError(f"{where}: {error}") from None
    if low == high:
        raise CharError(f"{where}: {related} does not switch the output with "
                        f"{', '.join(f'{pin} = {level}' for pin, level in held.items())}")
    return high == 0


def levels(held, where):
    """One held state as ((pin, 0 or 1), ...) in pin order; a driver with one input holds
    nothing."""
    if not isinstance(held, dict):
        raise CharError(f"{where}: no held state of the driver's other inputs")
    for pin, level in held.items():
        if level not in (0, 1) or isinstance(level, bool):
            raise CharError(f"{where}: held input {pin} is at {level!r}, not 0 or 1")
    return tuple(sorted(held.items()))


def kit_output(pdk_root=None, flow_home=None):
    """The weakest rising output that the flow may place, as the Liberty reader finds it."""
    try:
        return weakest.kit_weakest(pdk_root=pdk_root, flow_home=flow_home)
    except (weakest.WeakestError, OSError) as error:
        raise CharError(f"the weakest kit output can't be found: {error}") from None


def weakest_driver(pdk_root=None, kit="sky130A", flow_home=None):
    """The second driver: the weakest kit output, its related input ramped and its other
    inputs held at the first sensitising state, without its netlist."""
    output = kit_output(pdk_root, flow_home)
    where = f"weakest kit output {output.cell} {output.pin}"
    if not output.held:
        raise CharError(f"{where}: no held state of its other inputs")
    held = levels(output.held[0], where)
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "")
    path = Path(pdk_root) / kit / KIT_LIBERTY
    if not path.is_file():
        raise CharError(f"the kit's Liberty {path} is missing")
    text = path.read_text()
    sense = inverting(function(text, output.cell, output.pin), output.related, dict(held),
                      where)
    return Driver(output.cell, output.related, output.pin, held, sense, role=WEAKEST,
                  kohm=float(output.kohm))


def every(pdk_root=None, kit="sky130A", flow_home=None):
    """Every driver of the driven points, in the order of their sessions."""
    return [inv2(), weakest_driver(pdk_root, kit, flow_home)]
