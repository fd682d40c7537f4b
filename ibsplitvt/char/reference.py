"""Kit reference data"""

import json
import math
from pathlib import Path

from . import run
from .deck import Point, Session
from .logic import CELLS, REFERENCE, SAME_FUNCTION, tag

FOLDER = Path("doc") / "cells" / "reference"
COMMAND = "ibsplitvt char --reference"

# Table point and driven point simulated again
INDEX = (3, 3)
DRIVEN = "driven_5fF"
LIMIT = 0.01
KINDS = ("delay", "slew", "energy", "leakage", "capacitance", "driven")


def kit_cells():
    """Every kit cell that a library cell is compared with."""
    return sorted({*REFERENCE.values(), *SAME_FUNCTION.values()})


def path(name, corner, root="."):
    return Path(root) / FOLDER / corner / f"{name}.json"


def read(name, corner, wanted=None, root="."):
    """A kit cell's committed result at a corner, checked against the digest that a run of
    today's characteriser would give it."""
    where = path(name, corner, root)
    if not where.is_file():
        raise run.CharError(f"{where} is missing; run {COMMAND}, then make views")
    try:
        data = json.loads(where.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise run.CharError(f"{where} can't be read ({error}); run {COMMAND}, then "
                            "make views") from None
    if not isinstance(data, dict) or data.get("cell") != name or data.get("corner") != corner:
        raise run.CharError(f"{where} is not the result of {name} at {corner}")
    if wanted is not None:
        code, digest = wanted
        if data.get("code_digest") != code:
            raise run.CharError(f"{where} was made by another version of the characteriser's "
                                f"deck and measurement code; run {COMMAND}, then make views")
        if data.get("digest") != digest:
            raise run.CharError(f"{where} was made from another netlist, models or settings; "
                                f"run {COMMAND}, then make views")
    return data


# Staleness

def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise run.CharError(f"{where}: {value!r} is not a number")
    return float(value)


def table_point(result, where):
    """The first arc's table point at INDEX: (arc, key, slew, load)."""
    try:
        arc = result["arcs"][0]
        i, j = INDEX
        slew, load = result["slews"][i], result["loads"][j]
        key = f"t{arc['group']}_{tag(arc['side'])}_{i}_{j}"
    except (KeyError, IndexError, TypeError):
        raise run.CharError(f"{where} has no first arc or index of its table point "
                            f"{INDEX}") from None
    return arc, key, number(slew, f"{where} slew"), number(load, f"{where} load")


def driven_point(result, arc, where):
    """The driven datasheet point of the first arc's group and side state."""
    try:
        found = [item for item in result["datasheet"]
                 if item.get("name") == DRIVEN and item.get("group") == arc["group"]
                 and list(item.get("side") or ()) == list(arc["side"])]
    except (KeyError, TypeError, AttributeError):
        raise run.CharError(f"{where} has no datasheet points") from None
    if len(found) != 1:
        raise run.CharError(f"{where} has {len(found)} {DRIVEN} points of the first arc, "
                            "not one")
    return found[0]


def figures(result, where):
    """One figure of each kind: the rising delay, output slew and energy of the first arc at
    INDEX, the worst-state leakage, the first input's capacitance (mean of both edges) and
    the rising delay of the first arc's output at its driven point."""
    arc = table_point(result, where)[0]
    i, j = INDEX
    try:
        rise = {kind: arc["tables"]["rise"][kind][i][j] for kind in ("delay", "slew", "energy")}
        pin = CELLS[result["cell"]].inputs[0]
        driven = driven_point(result, arc, where)["outputs"][arc["output"]]["rise"]["delay"]
        return collect(rise, result["leakage"]["1e-15"], result["capacitance"][pin], driven,
                       where)
    except (KeyError, IndexError, TypeError):
        raise run.CharError(f"{where} lacks a table, leakage, capacitance or driven "
                            "figure") from None


def collect(rise, states, capacitance, driven, where):
    """The figures of the check from one rising edge, the leakage states at the finer gmin,
    one pin's capacitance and one driven delay."""
    found = {kind: number(rise.get(kind), f"{where} rise {kind}")
             for kind in ("delay", "slew", "energy")}
    found["driven"] = number(driven, f"{where} driven delay")
    if not isinstance(states, dict) or not states:
        raise run.CharError(f"{where} has no leakage states")
    found["leakage"] = max(number(value, f"{where} leakage {name}")
                           for name, value in states.items())
    if not isinstance(capacitance, dict):
        raise run.CharError(f"{where} has no capacitance figures")
    found["capacitance"] = (number(capacitance.get("rise"), f"{where} capacitance rise")
                            + number(capacitance.get("fall"), f"{where} capacitance fall")) / 2
    return found


def resimulate(name, corner, result, netlist, models, folder, driver):
    """The same figures from fresh ngspice runs of the committed result's points, with the
    driven point behind driver (deck.Driver of inv_2, with its netlist)."""
    cell = CELLS[name]
    where = f"{name} at {corner['name']}"
    arc, key, slew, load = table_point(result, where)
    points = [point for point in run.static_points(cell) if point.open_outputs]
    points.append(Point(key, arc["group"], tuple(arc["side"]), slew, load))
    text = Path(netlist).read_text()
    session = Session(cell, corner, str(netlist), str(models), points, True)
    values, leakage = run.simulate(session, Path(folder) / "static", text)

    # Run the driven point in a session of its own
    item = driven_point(result, arc, where)
    driven_key = f"d{arc['group']}_{tag(arc['side'])}_{DRIVEN}"
    driven = Point(driven_key, arc["group"], tuple(arc["side"]),
                   number(item.get("slew"), f"{where} driven slew"),
                   number(item.get("load"), f"{where} driven load"), driven=True)
    session_driven = Session(cell, corner, str(netlist), str(models), [driven],
                             driver=driver)
    driven_values, _ = run.simulate(session_driven, Path(folder) / "driven", text)

    # Read the figures back
    capacitance = run.capacitances(cell, values, corner["vdd"])
    leak = run.leakages(cell, leakage)
    edges = run.edges(cell, session.points[-1], values[key], corner, leak["1e-15"])
    driven_edges = run.edges(cell, driven, driven_values[driven_key], corner, leak["1e-15"])
    return collect(edges[arc["output"]]["rise"], leak["1e-15"], capacitance[cell.inputs[0]],
                   driven_edges[arc["output"]]["rise"]["delay"], f"{where}, simulated again")


def stale(committed, fresh, limit=LIMIT):
    """The kinds of figure whose fresh value lies more than limit (a share) from the
    committed one, as lines naming both values."""
    misses = []
    for kind in KINDS:
        if kind not in committed or kind not in fresh:
            raise run.CharError(f"no {kind} figure to compare")
        old = number(committed[kind], f"committed {kind}")
        new = number(fresh[kind], f"fresh {kind}")
        if old == 0:
            raise run.CharError(f"committed {kind} is 0, so no share can be taken")
        share = abs(new - old) / abs(old)
        if share > limit:
            misses.append(f"{kind}: committed {old:.6g}, simulated again {new:.6g} "
                          f"({share:.2%} apart)")
    return misses
