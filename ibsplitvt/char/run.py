"""Characterisation runs"""

import math
import os
import tomllib
from pathlib import Path

from . import deck, measured, spawn
from .deck import Point, Session
from .liberty import capacitance as pin_capacitance
from .logic import tag

LIMITS = "signoff/ibsplitvt.limits.toml"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
RETRIES = 3


class CharError(RuntimeError):
    """A characterisation run that failed; the message names the cell, corner and point."""


def corners(limits=LIMITS):
    """Corners of the specification by name."""
    path = Path(limits)
    if not path.is_file():
        raise CharError(f"{path} is missing")
    try:
        with path.open("rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{path} can't be read: {error}") from None
    found = {}
    for corner in table.get("corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise CharError(f"{path}: a corner has no {missing[0]}")
        found[corner["name"]] = corner
    if not found:
        raise CharError(f"{path} names no corner")
    return found


def workers():
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def first_side(cell, group):
    """The first sensitising state of a group over all outputs."""
    found = sides(cell, group)
    if not found:
        raise CharError(f"{cell.name}: group {cell.label(cell.groups[group])} has no arc")
    return found[0]


def sides(cell, group):
    """Every sensitising state of a group, over all outputs, in a fixed order."""
    found = []
    for output in cell.outputs:
        for index, side, _ in cell.arcs(output):
            if index == group and side not in found:
                found.append(side)
    return found


def diffusion_group(cell, group):
    return any(pin in cell.diffusion for pin in cell.groups[group])


def capacitance_sides(cell, group):
    """States of the other inputs in which a group's capacitance is measured: the first
    sensitising state, or every state for a group with a diffusion pin."""
    if not diffusion_group(cell, group):
        return [first_side(cell, group)]
    return [state for state in cell.states() if not state[group]]


def capacitance_key(cell, group, side):
    return f"c{group}_{tag(side)}" if diffusion_group(cell, group) else f"c{group}"


def static_points(cell):
    """Pin capacitance with the outputs open, and a drive probe at the largest load."""
    points = [Point(capacitance_key(cell, group, side), group, side, deck.DATASHEET_SLEW, 0,
                    open_outputs=True)
              for group in range(len(cell.groups)) for side in capacitance_sides(cell, group)]
    points += [Point(f"p{group}", group, first_side(cell, group), deck.DATASHEET_SLEW,
                     cell.max_capacitance) for group in range(len(cell.groups))]
    return points


def drive(cell, points):
    """Output resistance in ohms from the probes: the slowest 20-80 slew at the largest load
    over ln 4, per farad of load and self load."""
    slowest = 0.0
    for group in range(len(cell.groups)):
        key = f"p{group}"
        values = figure(points, key, cell.name)
        for name, value in values.items():
            if name[0] == "s" and name[1] in "12":
                slowest = max(slowest, value)
    if slowest <= 0:
        raise CharError(f"{cell.name}: the drive probes measured no output slew")
    return slowest / math.log(4) / (cell.max_capacitance * 1e-12 + deck.SELF_LOAD)


def table_points(cell, capacitance, ohms=None):
    """Every table point of every group and side state, then the datasheet points, which also
    cover every side state, so that a cell with more than one gives each."""
    points = []
    loads = deck.loads(cell.max_capacitance)
    for group in range(len(cell.groups)):
        for side in sides(cell, group):
            for i, slew in enumerate(deck.SLEWS):
                for j, load in enumerate(loads):
                    points.append(Point(f"t{group}_{tag(side)}_{i}_{j}", group, side, slew, load,
                                        ohms=ohms))
        own = group_capacitance(cell, group, capacitance)
        for side in sides(cell, group):
            for name, slew, load in datasheet_loads(own):
                points.append(Point(f"d{group}_{tag(side)}_{name}", group, side, slew, load,
                                    ohms=ohms))
    return points


def datasheet_loads(own):
    """Name, input slew and load of each datasheet point of an input with capacitance own."""
    named = [(f"{round(load * 1000)}fF", deck.DATASHEET_SLEW, load)
             for load in deck.DATASHEET_LOADS]
    return named + [("fo4", deck.DATASHEET_SLEW, round(4 * own, 6)),
                    ("block", deck.BLOCK_SLEW, deck.BLOCK_LOAD)]


# Driven points: name after the driver's role, slew of the ramp into the driver, and load
DRIVEN = (("5fF", deck.DATASHEET_SLEW, 0.005), ("block", deck.BLOCK_SLEW, deck.BLOCK_LOAD))


def driven_points(cell, ohms=None, role="driven"):
    """Every group and sensitising state behind a driver, at 5 fF and at the block point,
    named after the driver's role."""
    return [Point(f"d{group}_{tag(side)}_{role}_{name}", group, side, slew, load, ohms=ohms,
                  driven=True)
            for group in range(len(cell.groups)) for side in sides(cell, group)
            for name, slew, load in DRIVEN]


def group_capacitance(cell, group, capacitance):
    """Capacitance of a logical input: the sum over its pins of the mean of rise and fall."""
    return sum(pin_capacitance(capacitance[pin]) for pin in cell.groups[group])


def run_ngspice(session, folder, netlist_text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    driver_text = Path(session.driver.netlist).read_text() if session.driven else None
    (folder / "deck.sp").write_text(deck.write(session, netlist_text, driver_text))
    result_file = folder / "measured.txt"
    if result_file.exists():
        result_file.unlink()
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with (folder / "ngspice.log").open("w") as log:
        status = spawn.call(["ngspice", "-b", "deck.sp"], folder, env, log)
    where = f"{session.cell.name} at {session.corner['name']}"
    if status != 0:
        raise CharError(f"{where}: ngspice exited {status} (see {folder / 'ngspice.log'})")
    if not result_file.is_file():
        raise CharError(f"{where}: ngspice wrote no measurements (see {folder / 'ngspice.log'})")
    try:
        return measured.parse(result_file.read_text(), where, missing=True)
    except measured.MeasureError as error:
        raise CharError(f"{error} (see {folder / 'ngspice.log'})") from None


def unsettled(cell, point, values, vdd):
    """Outputs of a point that had not settled at the end of either of its runs."""
    late = []
    for output in cell.outputs:
        key = output.lower()
        after, before = cell.value(output, point.raised), cell.value(output, point.side)
        first, last = values[f"v1_{key}"], values[f"v2_{key}"]
        if (first is None or last is None or not measured.settled(first, after, vdd)
                or not measured.settled(last, before, vdd)):
            late.append(output)
    return late


def gave_up(point, values, process):
    """True where a run that stops itself reached the end of its window first."""
    if not point.stopping:
        return False
    _, stops = point.stops(process)
    return any(values.get(f"e{half}") is None or values[f"e{half}"] >= stop - deck.STEP
               for half, stop in zip("12", stops))


def motionless(cell, point, values, vdd, share=0.1):
    """Halves ("1" for the rising input, "2" for the falling) of a driven point in which an
    output that should switch ended within share of VDD of where it started, because the
    driver could not switch the cell."""
    if not point.driven:
        return []
    found = []
    for half in "12":
        for output in switching(cell, point):
            key = output.lower()
            before, after = values.get(f"b{half}_{key}"), values.get(f"v{half}_{key}")
            if before is not None and after is not None and abs(after - before) < share * vdd:
                found.append(half)
                break
    return found


def unmeasured(values):
    """Names of a point's measurements that ngspice left empty."""
    return sorted(name for name, value in values.items() if value is None)


def simulate(session, folder, netlist_text):
    """Run a session, and run again with a doubled window every point that didn't settle.

    A point with an empty measurement runs again too, because ngspice can stop a transient
    at a breakpoint with 'timestep too small' and pass with another window."""
    points, leakage = run_ngspice(session, folder, netlist_text)
    vdd = session.corner["vdd"]
    pending = list(session.points)
    for attempt in range(RETRIES + 1):
        late = [point for point in pending
                if unmeasured(points[point.key])
                or unsettled(session.cell, point, points[point.key], vdd)
                or gave_up(point, points[point.key], session.corner["process"])]
        if not late:
            return points, leakage
        # A driven point whose cell never switched is a result, which the datasheet reports
        stuck = [point for point in late
                 if motionless(session.cell, point, points[point.key], vdd)]
        if attempt == RETRIES and len(stuck) == len(late):
            return points, leakage
        if attempt == RETRIES:
            point = next(point for point in late if point not in stuck)
            where = f"{session.cell.name} at {session.corner['name']}, point {point.key}"
            empty = unmeasured(points[point.key])
            if empty:
                raise CharError(f"{where}: {empty[0]} was not measured after {RETRIES} runs "
                                f"with longer windows (see {folder})")
            raise CharError(f"{where}: output had not settled after {RETRIES} longer "
                            f"windows (see {folder})")
        session.retried += len(late)
        for point in late:
            point.stretch *= 2
        again = Session(session.cell, session.corner, session.netlist, session.models, late,
                        driver=session.driver)
        redone, _ = run_ngspice(again, folder / f"retry{attempt + 1}", netlist_text)
        points.update(redone)
        pending = late
    return points, leakage


def switching(cell, point):
    """Outputs that change between the two states of a point."""
    return [output for output in cell.outputs
            if cell.value(output, point.side) != cell.value(output, point.raised)]


def figure(values, name, where):
    """One measurement of a point, or a CharError naming it."""
    if name not in values:
        raise CharError(f"{where}: {name} is missing")
    if values[name] is None:
        raise CharError(f"{where}: {name} was not measured")
    return values[name]


def worst_state(states, where):
    """The state whose capacitance (mean of rise and fall) is the greater, of
    {state tag: {"rise": pF, "fall": pF}}: (tag, entry)."""
    if not states:
        raise CharError(f"{where}: no states to pick the worst capacitance from")
    for name, entry in states.items():
        if not isinstance(entry, dict):
            raise CharError(f"{where}: state {name} has no rise and fall figures")
        for edge in ("rise", "fall"):
            value = entry.get(edge)
            if (isinstance(value, bool) or not isinstance(value, (int, float))
                    or not math.isfinite(value)):
                raise CharError(f"{where}: state {name} has no {edge} figure: {value!r}")
    return max(states.items(), key=lambda item: pin_capacitance(item[1]))


def capacitances(cell, points, vdd):
    """Capacitance of every pin, {pin: {"rise", "fall"}} in pF. A diffusion pin gives the
    figures of its worst state, and also names that state ("side") and keeps every state's
    figures ("states")."""
    found = {}
    for group, pins in enumerate(cell.groups):
        measured = {}
        for side in capacitance_sides(cell, group):
            key = capacitance_key(cell, group, side)
            where = f"{cell.name}, point {key}"
            values = figure(points, key, cell.name)
            for pin in pins:
                name = deck.source(pin)
                entry = {"rise": -figure(values, f"q1_{name}", where) / vdd * 1e12,
                         "fall": figure(values, f"q2_{name}", where) / vdd * 1e12}
                for edge, value in entry.items():
                    if value <= 0:
                        raise CharError(f"{cell.name}: {pin} {edge} capacitance is {value} pF")
                measured.setdefault(pin, {})[tag(side)] = entry
        for pin in pins:
            if pin not in cell.diffusion:
                found[pin] = measured[pin][tag(first_side(cell, group))]
                continue
            state, entry = worst_state(measured[pin], f"{cell.name} {pin}")
            found[pin] = {**entry, "side": [int(digit) for digit in state],
                          "states": measured[pin]}
    return found


def leakages(cell, leakage):
    """Leakage of every state in nW at each gmin: {gmin: {state tag: nW}}."""
    table = {}
    for gmin in deck.GMINS:
        table[f"{gmin:.0e}"] = {}
        for state in cell.states():
            key = (tag(state), gmin)
            if key not in leakage:
                raise CharError(f"{cell.name}: leakage of state {tag(state)} at gmin "
                                f"{gmin:.0e} is missing")
            table[f"{gmin:.0e}"][tag(state)] = leakage[key] * 1e9
    return table


def edges(cell, point, values, corner, leak_nw):
    """Per output: {'rise'|'fall': {delay, slew, energy}} in ns and pJ.

    Energy is the supply charge times VDD, less leakage and less what the supply gave the
    load on a rising edge, shared equally between the outputs that switch together."""
    vdd = corner["vdd"]
    halves = {"1": point.raised, "2": point.side}
    outputs = switching(cell, point)
    rising = {"1": [output for output in outputs if cell.value(output, point.raised)],
              "2": [output for output in outputs if cell.value(output, point.side)]}

    found = {output: {} for output in outputs}
    where = f"{cell.name} at {corner['name']}, point {point.key}"
    stuck = motionless(cell, point, values, vdd)
    for half, final in halves.items():
        if half in stuck:
            for output in outputs:
                edge = "rise" if output in rising[half] else "fall"
                found[output][edge] = {"delay": None, "slew": None, "energy": None}
            continue
        charge = (figure(values, f"q{half}_vvpwr", where)
                  + figure(values, f"q{half}_vvpb", where))
        energy = -vdd * charge - leak_nw[tag(final)] * 1e-9 * figure(values, f"e{half}", where)

        # Take off the charge that the load really took, so that the last percent of a
        # slow edge, still in flight when the window ends, is not counted as internal energy
        for output in rising[half]:
            key = output.lower()
            low = figure(values, f"b{half}_{key}", where)
            high = figure(values, f"v{half}_{key}", where)
            energy -= point.load * 1e-12 * vdd * (high - low)
        share = energy / max(1, len(outputs))
        for output in outputs:
            edge = "rise" if output in rising[half] else "fall"
            key = output.lower()
            found[output][edge] = {"delay": figure(values, f"d{half}_{key}", where) * 1e9,
                                   "slew": figure(values, f"s{half}_{key}", where) * 1e9,
                                   "energy": share * 1e12}
    return found


def measure(cell, corner, netlist, models, folder, drivers, stage=None):
    """Characterise one cell at one corner: (result, transients, points run again).

    ngspice sessions run in turn. The first takes the pin capacitances, the leakage of every
    state and a drive probe of each input, which sets how long a run may go on before it
    gives up. The second runs every table and datasheet point, each of whose runs stops once
    its outputs have settled. Then each of drivers (deck.Driver, with its netlist) runs the
    driven points in a session of its own, named after its role, with every input behind it.
    stage is told (name, folder, point count) before each."""
    folder = Path(folder)
    text = Path(netlist).read_text()

    def session(name, points, leakage=False, driven=None):
        if stage:
            stage(name, folder / name, len(points))
        planned = Session(cell, corner, str(netlist), str(models), points, leakage,
                          driver=driven)
        values, leaked = simulate(planned, folder / name, text)
        return planned, values, leaked

    roles = [driver.role for driver in drivers]
    if len(set(roles)) != len(roles) or {"static", "tables"} & set(roles):
        raise CharError(f"{cell.name}: the drivers' roles {roles} are not each their own")
    static, points, leakage = session("static", static_points(cell), True)
    capacitance = capacitances(cell, points, corner["vdd"])
    leak = leakages(cell, leakage)
    ohms = drive(cell, points)
    tables, values, _ = session("tables", table_points(cell, capacitance, ohms))
    sessions = [static, tables]
    ran = list(tables.points)
    for driver in drivers:
        driven, driven_values, _ = session(driver.role,
                                           driven_points(cell, ohms, driver.role),
                                           driven=driver)
        values.update(driven_values)
        sessions.append(driven)
        ran += driven.points
    result = assemble(cell, corner, capacitance, leak, ran, values, drivers)
    return (result, sum(len(one.points) for one in sessions),
            sum(one.retried for one in sessions))


def assemble(cell, corner, capacitance, leak, points, values, drivers=()):
    vdd = corner["vdd"]
    fine = leak[f"{deck.GMINS[0]:.0e}"]
    result = {"cell": cell.name, "corner": corner["name"], "process": corner["process"],
              "vdd": vdd, "temp": corner["temp"], "slews": list(deck.SLEWS),
              "loads": list(deck.loads(cell.max_capacitance)),
              "max_capacitance": cell.max_capacitance, "capacitance": capacitance,
              "leakage": leak, "arcs": [], "datasheet": [],
              "drivers": {driver.role: driver.description() for driver in drivers},
              "ends": {point.key: [values[point.key][f"e{half}"] for half in "12"]
                       for point in points}}
    by_key = {point.key: point for point in points}
    for output in cell.outputs:
        for group, side, sense in cell.arcs(output):
            tables = {edge: {kind: [[None] * len(result["loads"]) for _ in deck.SLEWS]
                             for kind in ("delay", "slew", "energy")}
                      for edge in ("rise", "fall")}
            for i in range(len(deck.SLEWS)):
                for j in range(len(result["loads"])):
                    point = by_key[f"t{group}_{tag(side)}_{i}_{j}"]
                    found = edges(cell, point, values[point.key], corner, fine)[output]
                    for edge, figures in found.items():
                        for kind, value in figures.items():
                            tables[edge][kind][i][j] = value
            result["arcs"].append({"output": output, "group": group,
                                   "pins": list(cell.groups[group]), "side": list(side),
                                   "when": cell.when(side, skip=group), "sense": sense,
                                   "tables": tables})
    for point in points:
        if point.key.startswith("d"):
            found = edges(cell, point, values[point.key], corner, fine)
            item = {"group": point.group, "pins": list(cell.groups[point.group]),
                    "side": list(point.side), "name": point.key.split("_", 2)[2],
                    "slew": point.slew, "load": point.load, "outputs": found}
            if point.driven:
                where = f"{cell.name} at {corner['name']}, point {point.key}"
                if item["name"].rsplit("_", 1)[0] not in result["drivers"]:
                    raise CharError(f"{where}: no driver has the role of this point")
                stuck = motionless(cell, point, values[point.key], vdd)
                item["driver"] = driver_edges(point, values[point.key], stuck, where)
                if stuck:
                    item["stuck"] = stuck_levels(cell, point, values[point.key], stuck, where)
            result["datasheet"].append(item)
    return result


HALVES = (("1", "rise"), ("2", "fall"))


def driver_edges(point, values, stuck, where):
    """The driver's delay from its input and the slew it gives the pin, for the pin's rising
    and falling edge, ns; a half in which the cell did not switch may lack them."""
    found = {}
    for half, edge in HALVES:
        delay, slew = values.get(f"r{half}"), values.get(f"w{half}")
        if half in stuck and (delay is None or slew is None):
            found[edge] = {"delay": None, "slew": None}
            continue
        found[edge] = {"delay": figure(values, f"r{half}", where) * 1e9,
                       "slew": figure(values, f"w{half}", where) * 1e9}
    return found


def stuck_levels(cell, point, values, stuck, where):
    """The pin's and each switching output's level at the start and the end of every half in
    which the cell did not switch, V, by the pin's edge."""
    found = {}
    for half, edge in HALVES:
        if half not in stuck:
            continue
        levels = {"pin": [figure(values, f"k{half}", where), figure(values, f"l{half}", where)]}
        levels["outputs"] = {output: [figure(values, f"b{half}_{output.lower()}", where),
                                      figure(values, f"v{half}_{output.lower()}", where)]
                             for output in switching(cell, point)}
        found[edge] = levels
    return found
