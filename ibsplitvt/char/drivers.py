"""Drivers of the driven points"""

from . import weakest
from .deck import Driver, inv2
from .logic import LogicError, evaluate
from .run import CharError

WEAKEST = "weakest"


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


def weakest_driver(pdk_root=None, flow_home=None):
    """The second driver: the weakest kit output, its related input ramped and its other
    inputs held at the first sensitising state, without its netlist."""
    output = kit_output(pdk_root, flow_home)
    where = f"weakest kit output {output.cell} {output.pin}"
    if not output.held:
        raise CharError(f"{where}: no held state of its other inputs")
    held = levels(output.held[0], where)
    sense = inverting(output.function, output.related, dict(held), where)
    return Driver(output.cell, output.related, output.pin, held, sense, role=WEAKEST,
                  kohm=float(output.kohm))


def every(pdk_root=None, flow_home=None):
    """Every driver of the driven points, in the order of their sessions."""
    return [inv2(), weakest_driver(pdk_root, flow_home)]
