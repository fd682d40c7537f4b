"""Hand check helpers on made-up figures"""

from pathlib import Path

import pytest

from crosscheck import (ResultError, fall_is_small, load_independent, ranked, ratio_between,
                        read_leakage, read_netlist, read_result, state_tag, wiring, within_factor,
                        within_share)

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
