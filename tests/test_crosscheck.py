"""Hand check helpers on made-up figures"""

from pathlib import Path

import pytest

import crosscheck
from crosscheck import (ResultError, fall_is_small, load_independent, ranked, ratio_between,
                        read_leakage, read_netlist, read_result, state_tag, wiring, within_factor,
                        within_share)
from ibsplitvt.char import libread

CASES = Path(__file__).resolve().parent / "cases"
CHAR = CASES / "char"


# Result files

def test_result_reads():
    result = read_result("made_up_nand2", "tt", CHAR)
    assert result.vdd == 1.8
    assert result.capacitance("A", "fall") == 0.0021
    assert result.leakage("1e-15")["11"] == 0.004
    assert result.table("Y", ["A"], "rise", "energy") == [[0.01, 0.011], [0.012, 0.013]]


def test_result_missing():
    with pytest.raises(ResultError, match="missing"):
        read_result("made_up_nand2", "ff", CHAR)


def test_result_truncated():
    with pytest.raises(ResultError, match="can't be read"):
        read_result("made_up_truncated", "tt", CHAR)


def test_result_other_corner():
    with pytest.raises(ResultError, match="not the result of made_up_nand2 at ss"):
        read_result("made_up_nand2", "ss", CHAR)


def test_result_text_leakage():
    result = read_result("made_up_text", "tt", CHAR)
    with pytest.raises(ResultError, match="leakage 01 at gmin 1e-15"):
        result.leakage("1e-15")


def test_result_short_table():
    result = read_result("made_up_text", "tt", CHAR)
    with pytest.raises(ResultError, match="not 2 by 2"):
        result.table("Y", ["A"], "rise", "energy")


@pytest.mark.parametrize("keys", [("capacitance", "B", "rise"), ("leakage", "1e-17")])
def test_result_absent_figure(keys):
    result = read_result("made_up_nand2", "tt", CHAR)
    with pytest.raises(ResultError, match="missing"):
        getattr(result, keys[0])(*keys[1:])


def test_result_absent_arc():
    result = read_result("made_up_nand2", "tt", CHAR)
    with pytest.raises(ResultError, match="0 arcs found"):
        result.table("Y", ["B"], "rise", "energy")


# Liberty leakage and state tags

def test_leakage_reads():
    found = read_leakage(CASES / "liberty" / "made_up_leakage.lib")
    assert found == {"B&!A": 0.0002, "!A&!B": 0.0001, "A&B": 0.004, "A&!B": 0.0003}


def test_leakage_without_when():
    with pytest.raises(ResultError, match="lacks its value or when"):
        read_leakage(CASES / "liberty" / "made_up_no_when.lib")


def test_leakage_missing():
    with pytest.raises(ResultError, match="missing"):
        read_leakage(CASES / "liberty" / "nokit.lib")


@pytest.mark.parametrize("when, tag", [
    ("!A&!B", "00"), ("!A&B", "01"), ("B&!A", "01"), ("A&!B", "10"), ("A & B", "11"),
])
def test_state_tag(when, tag):
    assert state_tag(when, (("A",), ("B",))) == tag


def test_state_tag_pairs():
    groups = (("A_F", "A_R"), ("B_F", "B_R"))
    assert state_tag("!A_F&!A_R&B_F&B_R", groups) == "01"


@pytest.mark.parametrize("when, groups", [
    ("A", (("A",), ("B",))),
    ("A&B&C", (("A",), ("B",))),
    ("A&!A", (("A",), ("B",))),
    ("A_F&!A_R&B_F&B_R", (("A_F", "A_R"), ("B_F", "B_R"))),
])
def test_state_tag_refused(when, groups):
    with pytest.raises(ResultError):
        state_tag(when, groups)


@pytest.mark.parametrize("states", [
    {"00": 1.0, "01": 2.0, "10": 3.0},
    {"10": 3.0, "01": 2.0, "00": 1.0},
])
def test_ranked_either_order(states):
    assert ranked(states) == ["00", "01", "10"]


# Extracted netlists

def test_netlist_reads():
    devices, capacitors = read_netlist(CASES / "extracted" / "made_up_inverter.spice",
                                       "made_up_inverter")
    assert [device.name for device in devices] == ["X0", "X1"]
    assert devices[0].sizes == {"ad": 0.1, "pd": 1.3, "as": 0.1, "ps": 1.3, "w": 0.42, "l": 0.15}
    assert (devices[1].drain, devices[1].gate, devices[1].source) == ("VPWR", "A", "Y")
    assert wiring(capacitors, "Y") == pytest.approx(6e-16)
    assert wiring(capacitors, "A") == pytest.approx(3e-16)


def test_netlist_garbled():
    with pytest.raises(ResultError, match="X1 lacks"):
        read_netlist(CASES / "extracted" / "made_up_garbled.spice", "made_up_garbled")


def test_netlist_other_cell():
    with pytest.raises(ResultError, match="no complete .subckt nokit"):
        read_netlist(CASES / "extracted" / "made_up_inverter.spice", "nokit")


def test_netlist_missing():
    with pytest.raises(ResultError, match="missing"):
        read_netlist(CASES / "extracted" / "nokit.spice", "nokit")


# Leakage factor

@pytest.mark.parametrize("measured", [1.99, 0.51])
def test_factor_inside(measured):
    assert within_factor(measured, 1.0)


@pytest.mark.parametrize("measured", [2.01, 0.49, 0.0, -1.0])
def test_factor_past(measured):
    assert not within_factor(measured, 1.0)


# Capacitance share

@pytest.mark.parametrize("measured", [1.34, 0.66])
def test_share_inside(measured):
    assert within_share(measured, 1.0)


@pytest.mark.parametrize("measured", [1.36, 0.64, 2.0, 0.5])
def test_share_past(measured):
    assert not within_share(measured, 1.0)


# Energy ratio

@pytest.mark.parametrize("measured", [1.01, 1.99])
def test_ratio_inside(measured):
    assert ratio_between(measured, 1.0)


@pytest.mark.parametrize("measured", [0.99, 2.01])
def test_ratio_past(measured):
    assert not ratio_between(measured, 1.0)


# Falling edge against rising edge

@pytest.mark.parametrize("fall", [0.19, -0.19])
def test_fall_inside(fall):
    assert fall_is_small(1.0, fall)


@pytest.mark.parametrize("rise, fall", [(1.0, 0.21), (1.0, -0.21), (0.01, 1.0), (-1.0, 0.0)])
def test_fall_past(rise, fall):
    assert not fall_is_small(rise, fall)


# Energy over loads

@pytest.mark.parametrize("energies", [[1.0, 1.009], [1.009, 1.0]])
def test_loads_inside(energies):
    assert load_independent(energies, [0.0, 0.1], 1.0)


@pytest.mark.parametrize("energies", [[1.0, 1.011], [1.011, 1.0]])
def test_loads_past(energies):
    assert not load_independent(energies, [0.0, 0.1], 1.0)


# Liberty tables

INDEX_1, INDEX_2 = [0.01, 0.05, 0.15], [0.001, 0.005, 0.02]
ROWS = [[10.0, 20.0, 50.0], [14.0, 24.0, 54.0], [30.0, 40.0, 70.0]]


def test_interpolate_at_grid_points():
    for i, first in enumerate(INDEX_1):
        for j, second in enumerate(INDEX_2):
            assert crosscheck.interpolate(INDEX_1, INDEX_2, ROWS, first, second) == ROWS[i][j]


def test_interpolate_between_points_in_both_directions():
    assert crosscheck.interpolate(INDEX_1, INDEX_2, ROWS, 0.03, 0.001) == pytest.approx(12.0)
    assert crosscheck.interpolate(INDEX_1, INDEX_2, ROWS, 0.01, 0.003) == pytest.approx(15.0)
    assert crosscheck.interpolate(INDEX_1, INDEX_2, ROWS, 0.03, 0.003) == pytest.approx(17.0)


@pytest.mark.parametrize("first, second", [(0.0099, 0.005), (0.1501, 0.005), (0.05, 0.0009),
                                           (0.05, 0.0201)])
def test_interpolate_refuses_a_point_outside(first, second):
    with pytest.raises(crosscheck.ResultError, match="outside the table"):
        crosscheck.interpolate(INDEX_1, INDEX_2, ROWS, first, second)


@pytest.mark.parametrize("index_1, rows, message", [
    ([0.05, 0.01, 0.15], ROWS, "does not rise"),
    ([0.01], ROWS[:1], "does not rise"),
    (INDEX_1, ROWS[:2], "not 3 by 3"),
    (INDEX_1, [ROWS[0], ROWS[1], ROWS[2][:2]], "not 3 by 3"),
])
def test_interpolate_refuses_a_garbled_table(index_1, rows, message):
    with pytest.raises(crosscheck.ResultError, match=message):
        crosscheck.interpolate(index_1, INDEX_2, rows, 0.05, 0.005)


LIBERTY = """library (case) {
  cell ("made_up") {
    pin ("Y") {
      timing () { related_pin : "A"; when : "B";
        cell_rise ("t") { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("1, 2", "3, 4"); } }
      timing () { related_pin : "A"; when : "!B";
        cell_rise ("t") { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("5, 6", "7, 8"); } }
    }
  }
}
"""


@pytest.mark.parametrize("when, value", [("B", 1.0), ("!B", 5.0)])
def test_timing_takes_the_group_of_its_condition(when, value):
    group = crosscheck.timing(libread.parse(LIBERTY), "made_up", "A", "Y", when)
    assert crosscheck.table_value(group, "cell_rise", 0.01, 0.001) == value


@pytest.mark.parametrize("pin, when, message", [("A", None, "2 timing groups"),
                                                ("C", "B", "0 timing groups")])
def test_timing_refuses_an_arc_that_is_not_one_group(pin, when, message):
    with pytest.raises(crosscheck.ResultError, match=message):
        crosscheck.timing(libread.parse(LIBERTY), "made_up", pin, "Y", when)


def test_timing_of_an_arc_with_one_group_needs_no_condition():
    text = LIBERTY.replace('related_pin : "A"; when : "!B";', 'related_pin : "B"; when : "A";')
    group = crosscheck.timing(libread.parse(text), "made_up", "B", "Y", "!A")
    assert crosscheck.table_value(group, "cell_rise", 0.01, 0.001) == 5.0


def test_table_value_of_a_missing_table_fails():
    group = crosscheck.timing(libread.parse(LIBERTY), "made_up", "A", "Y", "B")
    with pytest.raises(crosscheck.ResultError, match="cell_fall"):
        crosscheck.table_value(group, "cell_fall", 0.01, 0.001)
