"""Edge-order margins of the lagging member"""

import math
import os
import re
import sys
from pathlib import Path

# Import the package from this tree, so that a fault copy reads its own sources
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ibsplitvt.char import libread  # noqa: E402

CELL = "sg2_nand2_1"

# Pair members by node
MEMBERS = {"yf": "A_F", "yr": "A_R"}

# Load outputs and driven pins
OUTPUTS = {"load_f": ("Y_F", "A_F"), "load_r": ("Y_R", "A_R")}

# Output edge per input edge
EDGES = {"fall": "rise", "rise": "fall"}

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class PostError(Exception):
    """A reading or a table that gives no margin."""


def read_log(path):
    """The 'name = value' lines of an ngspice log, as {name: [text, ...]}."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PostError(f"can't read {path}: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            found.setdefault(match[1].lower(), []).append(match[2])
    return found


def reading(log, name):
    """One measured time of the log, in s."""
    texts = log.get(name)
    if not texts:
        raise PostError(f"the deck printed no {name}")
    try:
        values = {float(text) for text in texts}
    except ValueError:
        raise PostError(f"{name} is {texts[0]!r}, not a number") from None
    if not all(map(math.isfinite, values)):
        raise PostError(f"{name} is not a finite number")
    if len(values) > 1:
        raise PostError(f"{name} was printed with {len(values)} different values")
    return values.pop()


def bracket(index, value, what):
    """The position p of an increasing index with index[p] <= value <= index[p + 1]."""
    if len(index) < 2 or any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise PostError(f"the {what} index is not increasing")
    if not index[0] <= value <= index[-1]:
        raise PostError(f"{what} {value:.6g} is outside the table's {index[0]:g} to {index[-1]:g}")
    return min(position for position in range(len(index) - 1) if value <= index[position + 1])


def interpolate(table, slew, load):
    """Bilinear value of an (index_1, index_2, rows) table at a slew and a load."""
    index_1, index_2, rows = table
    row = bracket(index_1, slew, "slew")
    column = bracket(index_2, load, "load")
    across = (slew - index_1[row]) / (index_1[row + 1] - index_1[row])
    down = (load - index_2[column]) / (index_2[column + 1] - index_2[column])
    return ((1 - across) * (1 - down) * rows[row][column]
            + across * (1 - down) * rows[row + 1][column]
            + (1 - across) * down * rows[row][column + 1]
            + across * down * rows[row + 1][column + 1])


def read_library(path):
    """The library group of a Liberty file, checked for ns and pF."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PostError(f"can't read {path}: {error.strerror}") from None
    library = libread.parse(text)
    unit = library.attribute("time_unit")
    load = library.attribute("capacitive_load_unit")
    if unit != "1ns" or load != [["1", "pf"]]:
        raise PostError(f"{path} is in {unit} and {load}, and the deck's figures need 1ns and (1, pf)")
    return library


def arc(library, output, related, kind):
    """The (index_1, index_2, rows) table of one arc of the cell."""
    pin = library.one("cell", CELL).one("pin", output)
    groups = [group for group in pin.find("timing") if group.attributes.get("related_pin") == related]
    if len(groups) != 1:
        raise PostError(f"{CELL} {output} has {len(groups)} timing groups from {related}, not one")
    return libread.lookup(groups[0].one(kind), f"{output} {kind} from {related}")


def capacitance(library, pin):
    """An input pin's capacitance, pF."""
    text = library.one("cell", CELL).one("pin", pin).attribute("capacitance")
    try:
        return float(text)
    except ValueError:
        raise PostError(f"{CELL} {pin} capacitance {text!r} is not a number") from None


def lagging(crossings):
    """The node of the later member, from {node: 50% crossing}."""
    return max(crossings, key=lambda node: crossings[node])


def member_slew(log, node, edge):
    """A member's own 20% to 80% time on one edge, in s."""
    low, high = reading(log, f"{node}_{edge}_20_s"), reading(log, f"{node}_{edge}_80_s")
    slew = high - low if edge == "rise" else low - high
    if slew <= 0:
        raise PostError(f"{node} crosses 20% and 80% out of order on its {edge}")
    return slew


def margins(log, library):
    """One row for each pair edge and output of the second cell, times in ps and load in fF."""
    found = []
    for edge, output_edge in EDGES.items():
        crossings = {node: reading(log, f"{node}_{edge}_s") for node in MEMBERS}
        late = lagging(crossings)
        slew = member_slew(log, late, edge)
        for node, (output, driven) in OUTPUTS.items():
            load = capacitance(library, driven)
            real = reading(log, f"{node}_{output_edge}_s") - crossings[late]
            table = arc(library, output, MEMBERS[late], f"cell_{output_edge}")
            liberty = interpolate(table, slew * 1e9, load) * 1e3
            found.append({
                "edge": edge, "member": MEMBERS[late], "output": output, "output_edge": output_edge,
                "slew_ps": slew * 1e12, "load_ff": load * 1e3, "real_ps": real * 1e12,
                "liberty_ps": liberty, "margin_ps": liberty - real * 1e12,
            })
    return found


def least(rows, edge):
    """The least margin of one pair edge, ps."""
    return min(row["margin_ps"] for row in rows if row["edge"] == edge)


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise PostError(f"{name} is not set")
    return value


def main():
    try:
        corner = environment("SIGNOFF_CORNER")
        log = read_log(Path(environment("SIGNOFF_DIR")) / "run.log")
        library = read_library(Path("lib") / corner / f"{CELL}.lib")
        rows = margins(log, library)
    except (PostError, libread.LibertyError) as error:
        print(f"edge_order_post: {error}", file=sys.stderr)
        return 1

    # Report arcs, then figures
    for row in rows:
        print(f"edge_order_post: {corner}, pair {row['edge']}s, {row['member']} lags with a "
              f"{row['slew_ps']:.2f} ps slew; {row['output']} {row['output_edge']}s {row['real_ps']:.2f} ps "
              f"after it, Liberty {row['liberty_ps']:.2f} ps at {row['load_ff']:.4f} fF, "
              f"margin {row['margin_ps']:.2f} ps")
    for edge in EDGES:
        print(f"late_{edge}_margin_ps = {least(rows, edge):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
