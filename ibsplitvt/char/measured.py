"""Reading ngspice's measurements"""

import math


class MeasureError(RuntimeError):
    """A measurement that is missing, not a number, or out of bounds."""


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not a finite number")
    return value


def parse(text, where, missing=False):
    """Points and leakage states from a measured.txt.

    Returns ({point key: {name: value}}, {(state tag, gmin): watts}). Every line must
    read, and the file must end with 'done'. A point may take several lines, one for each
    of its transients, but no field twice. Every field must hold a number, except that
    with missing=True a point's field that ngspice left empty reads as None, so that the
    caller can run the point again."""
    points, leakage = {}, {}
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != "done":
        raise MeasureError(f"{where}: ngspice stopped before the end of its deck")
    for index, line in enumerate(lines[:-1], 1):
        words = line.split()
        if len(words) < 3 or words[0] not in ("point", "leakage"):
            raise MeasureError(f"{where}: line {index} can't be read: {line!r}")
        if words[0] == "point":
            key, fields = words[1], words[2:]
            values = points.setdefault(key, {})
            for item in fields:
                name, _, text_value = item.partition("=")
                if name in values:
                    raise MeasureError(f"{where}, point {key}: {name} appears twice")
                if not text_value and missing:
                    values[name] = None
                elif not text_value:
                    raise MeasureError(f"{where}, point {key}: {name} was not measured")
                else:
                    values[name] = number(text_value, f"{where}, point {key}, {name}")
        else:
            if len(words) != 4 or not words[3].startswith("leak="):
                raise MeasureError(f"{where}: line {index} can't be read: {line!r}")
            tag, gmin = words[1], number(words[2], f"{where}, leakage {words[1]} gmin")
            value = words[3][len("leak="):]
            if not value:
                raise MeasureError(f"{where}, leakage {tag}: not measured")
            if (tag, gmin) in leakage:
                raise MeasureError(f"{where}: leakage {tag} at gmin {words[2]} appears twice")
            leakage[(tag, gmin)] = number(value, f"{where}, leakage {tag}")
    return points, leakage


def settled(level, target, vdd, tolerance=0.01):
    """True when a node sits within tolerance * vdd of its rail."""
    return abs(level - target * vdd) <= tolerance * vdd


def extremes(states):
    """The least and the worst leakage state of {name: watts}: ((name, W), (name, W))."""
    if not states:
        raise MeasureError("no leakage states to pick from")
    for name, value in states.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"leakage state {name} has no number: {value!r}")
    least = min(states.items(), key=lambda item: item[1])
    worst = max(states.items(), key=lambda item: item[1])
    return least, worst


def converged(fine, finer, limit=0.02):
    """States whose leakage moves by more than limit between two gmins: {name: share}."""
    if set(fine) != set(finer):
        raise MeasureError("the two gmin runs have different states")
    moved = {}
    for name, value in fine.items():
        other = finer[name]
        for reading in (value, other):
            if not isinstance(reading, (int, float)) or not math.isfinite(reading):
                raise MeasureError(f"leakage state {name} has no number: {reading!r}")
        if value <= 0:
            raise MeasureError(f"leakage state {name} is {value!r} W at the larger gmin")
        share = abs(value - other) / value
        if share > limit:
            moved[name] = share
    return moved
