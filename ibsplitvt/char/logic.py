"""Cell logic for characterisation"""

import itertools
import re
from dataclasses import dataclass, field

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([!&|^()]))")


class LogicError(ValueError):
    """A function that can't be read, or a cell description that doesn't hold together."""


def tag(state):
    """A state as one digit per input group, in group order ("01")."""
    return "".join(str(value) for value in state)


def tokens(text):
    position, found = 0, []
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"can't read {text[position:]!r} in function {text!r}")
        found.append(match.group(1) or match.group(2))
        position = match.end()
    return found


def evaluate(function, values):
    """Value (0 or 1) of a Liberty function over pin values; ! binds first, then &, ^, |."""
    items = tokens(function)
    position = 0

    def peek():
        return items[position] if position < len(items) else None

    def take(expected=None):
        nonlocal position
        item = peek()
        if item is None or (expected and item != expected):
            raise LogicError(f"function {function!r} ends early or lacks {expected!r}")
        position += 1
        return item

    def primary():
        item = take()
        if item == "!":
            return 1 - primary()
        if item == "(":
            value = either()
            take(")")
            return value
        if item in "&|^)":
            raise LogicError(f"unexpected {item!r} in function {function!r}")
        if item not in values:
            raise LogicError(f"function {function!r} names {item!r}, which is no input")
        return 1 if values[item] else 0

    def both():
        value = primary()
        while peek() == "&":
            take()
            value &= primary()
        return value

    def differ():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def either():
        value = differ()
        while peek() == "|":
            take()
            value |= differ()
        return value

    value = either()
    if peek() is not None:
        raise LogicError(f"function {function!r} has {peek()!r} left over")
    return value


@dataclass(frozen=True)
class Cell:
    """A combinational cell: input groups that switch together, and output functions.

    A group of more than one pin is an SG2 pair, whose members always carry the same
    value. A diffusion pin feeds device sources rather than gates, so its capacitance is
    measured in every state of the other inputs."""
    name: str
    groups: tuple
    outputs: dict = field(hash=False)
    max_capacitance: float = 0.1666
    reference: bool = False
    diffusion: tuple = ()

    @property
    def inputs(self):
        return [pin for group in self.groups for pin in group]

    def label(self, group):
        return "/".join(group)

    def pins(self, state):
        """Pin values of a state given one value per group."""
        return {pin: value for group, value in zip(self.groups, state) for pin in group}

    def states(self):
        return list(itertools.product((0, 1), repeat=len(self.groups)))

    def value(self, output, state):
        return evaluate(self.outputs[output], self.pins(state))

    def when(self, state, skip=None):
        """Liberty condition of a state, leaving out the group at index skip."""
        terms = []
        for index, (group, value) in enumerate(zip(self.groups, state)):
            if index != skip:
                terms += [pin if value else "!" + pin for pin in group]
        return "&".join(terms)

    def arcs(self, output):
        """Sensitising states of each group for one output.

        Returns (group index, side state with the group at 0, sense) for every state of
        the other groups in which toggling the group toggles the output."""
        found = []
        for index in range(len(self.groups)):
            for state in self.states():
                if state[index]:
                    continue
                high = state[:index] + (1,) + state[index + 1:]
                low_value, high_value = self.value(output, state), self.value(output, high)
                if low_value != high_value:
                    sense = "positive_unate" if high_value else "negative_unate"
                    found.append((index, state, sense))
        return found

    def check(self):
        """Refuse a description whose functions don't read or leave a group with no arc."""
        pins = self.inputs
        if len(set(pins)) != len(pins):
            raise LogicError(f"{self.name}: a pin is in two groups")
        for output in self.outputs:
            for state in self.states():
                self.value(output, state)
        for pin in self.diffusion:
            if pin not in pins:
                raise LogicError(f"{self.name}: diffusion pin {pin} is no input")
        reached = {index for output in self.outputs for index, _, _ in self.arcs(output)}
        for index, group in enumerate(self.groups):
            if index not in reached:
                raise LogicError(f"{self.name}: input {self.label(group)} reaches no output")
        return self


NAND2_KIT = "sky130_fd_sc_hd__nand2_1"
XOR2_KIT = "sky130_fd_sc_hd__xor2_1"
MUX2_KIT = "sky130_fd_sc_hd__mux2_1"
AND2B_KIT = "sky130_fd_sc_hd__and2b_1"
INV2_KIT = "sky130_fd_sc_hd__inv_2"

# Function as the kit's Liberty writes it
MUX2 = "(A0&!S) | (A1&S)"
MUX2_GROUPS = (("A0",), ("A1",), ("S",))

CELLS = {
    "sg1_nand2_1": Cell("sg1_nand2_1", (("A",), ("B",)), {"Y": "!(A&B)"}),
    "sg2_nand2_1": Cell("sg2_nand2_1", (("A_F", "A_R"), ("B_F", "B_R")),
                        {"Y_F": "!(A_F&A_R&B_F&B_R)", "Y_R": "!(A_F&A_R&B_F&B_R)"},
                        max_capacitance=0.0700),
    "ptl_xor2_1": Cell("ptl_xor2_1", (("A",), ("B",)), {"X": "A^B"}, max_capacitance=0.0769),
    NAND2_KIT: Cell(NAND2_KIT, (("A",), ("B",)), {"Y": "!(A&B)"}, reference=True),
    XOR2_KIT: Cell(XOR2_KIT, (("A",), ("B",)), {"X": "A^B"}, max_capacitance=0.0769,
                   reference=True),

    # max_capacitance of X in the kit's tt Liberty of mux2_1 (0.173045 pF)
    "tgmux2_1": Cell("tgmux2_1", MUX2_GROUPS, {"X": MUX2}, max_capacitance=0.1730),
    MUX2_KIT: Cell(MUX2_KIT, MUX2_GROUPS, {"X": MUX2}, max_capacitance=0.1730, reference=True),

    # max_capacitance of X in the kit's tt Liberty of and2b_1 (0.169383 pF), the cell that
    # gdi_f1_1 takes the place of in a block
    "gdi_f1_1": Cell("gdi_f1_1", (("G",), ("P",)), {"Y": "!G&P"}, max_capacitance=0.1694),
    AND2B_KIT: Cell(AND2B_KIT, (("A_N",), ("B",)), {"X": "(!A_N&B)"}, max_capacitance=0.1694,
                    reference=True),

    # The driver of the driven points, never characterised itself
    INV2_KIT: Cell(INV2_KIT, (("A",),), {"Y": "!A"}, reference=True),
}

# Kit cell that each library cell is sized against
REFERENCE = {"sg1_nand2_1": NAND2_KIT, "sg2_nand2_1": NAND2_KIT, "ptl_xor2_1": XOR2_KIT,
             "tgmux2_1": MUX2_KIT, "gdi_f1_1": NAND2_KIT}

# Kit cell of the same function, where the reference has another
SAME_FUNCTION = {"gdi_f1_1": AND2B_KIT}


def kits(name):
    """Every kit cell that a library cell is compared with, its reference first."""
    return [REFERENCE[name], *([SAME_FUNCTION[name]] if name in SAME_FUNCTION else [])]
