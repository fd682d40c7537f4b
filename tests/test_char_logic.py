"""Cell logic for characterisation"""

import pytest

from ibsplitvt.char.logic import (AND2B_KIT, CELLS, MUX2_KIT, NAND2_KIT, REFERENCE,
                                  SAME_FUNCTION, Cell, LogicError, evaluate, kits)

SG1, SG2 = CELLS["sg1_nand2_1"], CELLS["sg2_nand2_1"]
MUX, MUX_KIT = CELLS["tgmux2_1"], CELLS[MUX2_KIT]
XOR2 = Cell("xor2_test", (("A",), ("B",)), {"X": "A^B"})


# Function values

@pytest.mark.parametrize("a, b, y", [(0, 0, 1), (0, 1, 1), (1, 0, 1), (1, 1, 0)])
def test_nand_truth_table(a, b, y):
    assert evaluate("!(A&B)", {"A": a, "B": b}) == y


@pytest.mark.parametrize("function, values, expected", [
    ("!A&B", {"A": 0, "B": 0}, 0),
    ("!A&B", {"A": 0, "B": 1}, 1),
    ("!(A&B)", {"A": 0, "B": 0}, 1),
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1),
    ("A|B&C", {"A": 0, "B": 1, "C": 0}, 0),
    ("A^B&C", {"A": 1, "B": 1, "C": 0}, 1),
    ("A|B^C", {"A": 1, "B": 1, "C": 1}, 1),
    ("(A|B)^C", {"A": 1, "B": 1, "C": 1}, 0),
    ("!!A", {"A": 1}, 1),
    ("  A & ( B | C ) ", {"A": 1, "B": 0, "C": 1}, 1),
])
def test_precedence(function, values, expected):
    assert evaluate(function, values) == expected


@pytest.mark.parametrize("function", [
    "", "A&", "&A", "(A&B", "A&B)", "A B", "A+B", "A*B", "A'", "A&&B", "!(", "()", "1&A",
])
def test_garbled_function(function):
    with pytest.raises(LogicError):
        evaluate(function, {"A": 1, "B": 0})


def test_unknown_pin():
    with pytest.raises(LogicError, match="'C'"):
        evaluate("!(A&C)", {"A": 1, "B": 0})


def test_pin_names_are_case_sensitive():
    with pytest.raises(LogicError, match="'a'"):
        evaluate("a&B", {"A": 1, "B": 1})


# States and pins

def test_states_in_order():
    assert SG1.states() == [(0, 0), (0, 1), (1, 0), (1, 1)]


def test_sg2_pair_carries_one_value():
    assert SG2.inputs == ["A_F", "A_R", "B_F", "B_R"]
    assert SG2.pins((1, 0)) == {"A_F": 1, "A_R": 1, "B_F": 0, "B_R": 0}


@pytest.mark.parametrize("cell, output, values", [
    (SG1, "Y", [1, 1, 1, 0]),
    (SG2, "Y_F", [1, 1, 1, 0]),
    (SG2, "Y_R", [1, 1, 1, 0]),
    (XOR2, "X", [0, 1, 1, 0]),
])
def test_output_values(cell, output, values):
    assert [cell.value(output, state) for state in cell.states()] == values


# Sensitising states

def test_sg1_arcs():
    assert SG1.arcs("Y") == [(0, (0, 1), "negative_unate"), (1, (1, 0), "negative_unate")]


@pytest.mark.parametrize("output", ["Y_F", "Y_R"])
def test_sg2_arcs(output):
    assert SG2.arcs(output) == [(0, (0, 1), "negative_unate"), (1, (1, 0), "negative_unate")]


def test_xor_arcs_both_senses():
    assert XOR2.arcs("X") == [(0, (0, 0), "positive_unate"), (0, (0, 1), "negative_unate"),
                              (1, (0, 0), "positive_unate"), (1, (1, 0), "negative_unate")]


def test_and_arcs_positive():
    cell = Cell("and2_test", (("A",), ("B",)), {"X": "A&B"})
    assert cell.arcs("X") == [(0, (0, 1), "positive_unate"), (1, (1, 0), "positive_unate")]


# When conditions

@pytest.mark.parametrize("cell, state, skip, expected", [
    (SG1, (0, 1), 0, "B"),
    (SG1, (1, 0), 1, "A"),
    (SG1, (0, 1), None, "!A&B"),
    (SG1, (0, 0), None, "!A&!B"),
    (SG2, (0, 1), 0, "B_F&B_R"),
    (SG2, (1, 0), 1, "A_F&A_R"),
    (SG2, (1, 0), None, "A_F&A_R&!B_F&!B_R"),
    (SG2, (0, 0), None, "!A_F&!A_R&!B_F&!B_R"),
    (XOR2, (0, 0), 0, "!B"),
])
def test_when(cell, state, skip, expected):
    assert cell.when(state, skip=skip) == expected


def test_when_holds_in_its_state():
    for state in SG2.states():
        assert evaluate(SG2.when(state), SG2.pins(state)) == 1
        others = [other for other in SG2.states() if other != state]
        assert all(evaluate(SG2.when(state), SG2.pins(other)) == 0 for other in others)


# Cell descriptions

def test_library_cells_check():
    for cell in CELLS.values():
        assert cell.check() is cell
    assert CELLS[NAND2_KIT].reference
    assert all(CELLS[kit].reference for kit in REFERENCE.values())
    assert not any(CELLS[name].reference for name in REFERENCE)


def test_sg2_max_capacitance():
    assert SG1.max_capacitance == 0.1666
    assert SG2.max_capacitance == 0.0700


def test_check_pin_in_two_groups():
    with pytest.raises(LogicError, match="two groups"):
        Cell("bad", (("A", "B"), ("B",)), {"Y": "!(A&B)"}).check()


def test_check_group_with_no_arc():
    with pytest.raises(LogicError, match="input B reaches no output"):
        Cell("bad", (("A",), ("B",)), {"Y": "!A"}).check()


def test_check_garbled_output():
    with pytest.raises(LogicError):
        Cell("bad", (("A",), ("B",)), {"Y": "!(A&B"}).check()


def test_check_unknown_pin_in_output():
    with pytest.raises(LogicError, match="'C'"):
        Cell("bad", (("A",), ("B",)), {"Y": "A&C"}).check()


# Transmission-gate mux

@pytest.mark.parametrize("cell", [MUX, MUX_KIT])
def test_mux_reads_the_kit_function(cell):
    assert cell.outputs == {"X": "(A0&!S) | (A1&S)"}
    expected = [a1 if s else a0 for a0, a1, s in cell.states()]
    print(f"{cell.name}: X over states {[cell.value('X', state) for state in cell.states()]}")
    assert [cell.value("X", state) for state in cell.states()] == expected


def test_mux_compares_with_mux2_1():
    assert REFERENCE["tgmux2_1"] == MUX2_KIT
    assert MUX_KIT.reference and not MUX.reference
    assert MUX.groups == MUX_KIT.groups == (("A0",), ("A1",), ("S",))


def test_mux_max_capacitance_is_the_kit_tt_figure():
    assert MUX.max_capacitance == MUX_KIT.max_capacitance == 0.1730


def test_mux_has_two_states_per_input():
    found = [(index, side, sense, MUX.when(side, skip=index)) for index, side, sense in
             MUX.arcs("X")]
    assert found == [(0, (0, 0, 0), "positive_unate", "!A1&!S"),
                     (0, (0, 1, 0), "positive_unate", "A1&!S"),
                     (1, (0, 0, 1), "positive_unate", "!A0&S"),
                     (1, (1, 0, 1), "positive_unate", "A0&S"),
                     (2, (0, 1, 0), "positive_unate", "!A0&A1"),
                     (2, (1, 0, 0), "negative_unate", "A0&!A1")]


def test_mux_when_holds_only_in_its_state():
    for state in MUX.states():
        holds = [other for other in MUX.states()
                 if evaluate(MUX.when(state), MUX.pins(other))]
        assert holds == [state]


# GDI cell and its two kit cells

GDI, AND2B = CELLS["gdi_f1_1"], CELLS[AND2B_KIT]


def test_gdi_reads_its_function():
    print(f"gdi_f1_1: Y over states {[GDI.value('Y', state) for state in GDI.states()]}")
    assert [GDI.value("Y", state) for state in GDI.states()] == [0, 1, 0, 0]
    assert [AND2B.value("X", state) for state in AND2B.states()] == [0, 1, 0, 0]
    assert AND2B.outputs == {"X": "(!A_N&B)"}


def test_gdi_compares_with_nand2_1_and_and2b_1():
    assert REFERENCE["gdi_f1_1"] == NAND2_KIT
    assert SAME_FUNCTION["gdi_f1_1"] == AND2B_KIT
    assert kits("gdi_f1_1") == [NAND2_KIT, AND2B_KIT]
    assert kits("tgmux2_1") == [MUX2_KIT]
    assert AND2B.reference and not GDI.reference
    assert GDI.groups == (("G",), ("P",)) and AND2B.groups == (("A_N",), ("B",))


def test_gdi_max_capacitance_is_and2b_1_tt_figure():
    assert GDI.max_capacitance == AND2B.max_capacitance == 0.1694


def test_gdi_arcs():
    assert GDI.arcs("Y") == [(0, (0, 1), "negative_unate"), (1, (0, 0), "positive_unate")]
    assert GDI.diffusion == () and AND2B.diffusion == ()


def test_diffusion_pin_must_be_an_input():
    with pytest.raises(LogicError, match="diffusion pin C is no input"):
        Cell("bad", (("A",), ("B",)), {"Y": "A&B"}, diffusion=("C",)).check()
