"""Characterisation runs, without ngspice"""

import dataclasses
from pathlib import Path

import pytest

from ibsplitvt.char import deck, run
from ibsplitvt.char.deck import Point
from ibsplitvt.char.logic import CELLS, Cell
from ibsplitvt.char.run import CharError

SG1, SG2 = CELLS["sg1_nand2_1"], CELLS["sg2_nand2_1"]
MUX = CELLS["tgmux2_1"]
GDI = CELLS["gdi_f1_1"]
XOR2 = Cell("xor2_test", (("A",), ("B",)), {"X": "A^B"})

# A made-up cell with a diffusion input, as gdi_f1_1 had before P was buffered
DIFFUSION = Cell("diffusion_test", (("G",), ("P",)), {"Y": "!G&P"}, diffusion=("P",))
INV2 = deck.inv2("/run/inv_2.spice")
WEAKEST = deck.Driver("sky130_fd_sc_hd__a2111oi_0", "A2", "Y",
                      (("A1", 1), ("B1", 0), ("C1", 0), ("D1", 0)),
                      netlist="/run/a2111oi_0.spice", role="weakest", kohm=45.2)
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "ibsplitvt.limits.toml"

TT = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25}
SS = {"name": "ss", "process": "ss", "vdd": 1.6, "temp": 100}
NO_LEAK = {"00": 0.0, "01": 0.0, "10": 0.0, "11": 0.0}


def capacitance_of(cell, value=0.003):
    return {pin: {"rise": value, "fall": value} for pin in cell.inputs}


def table_values(point, cell):
    """Measurements of a table point whose figures tell group, slew and load apart."""
    group, _, i, j = point.key[1:].split("_") if point.key.startswith("t") else (0, 0, 0, 0)
    code = 100 * int(group) + 10 * int(i) + int(j) + 1
    values = {"q1_vvpwr": -code * 1e-15, "q1_vvpb": 0.0, "q2_vvpwr": -2 * code * 1e-15,
              "q2_vvpb": 0.0}
    for output in cell.outputs:
        key = output.lower()
        values.update({f"d1_{key}": code * 1e-12, f"s1_{key}": 2 * code * 1e-12,
                       f"d2_{key}": 3 * code * 1e-12, f"s2_{key}": 4 * code * 1e-12})
    return rails(cell, point, values)


def rails(cell, point, values, vdd=1.8):
    """The values with every output at its rail before and after each edge, and each run
    ended after 1 ns."""
    high_side = point.side[:point.group] + (1,) + point.side[point.group + 1:]
    values.setdefault("e1", 1e-9)
    values.setdefault("e2", 1e-9)
    for output in cell.outputs:
        key = output.lower()
        values.setdefault(f"b1_{key}", cell.value(output, point.side) * vdd)
        values.setdefault(f"v1_{key}", cell.value(output, high_side) * vdd)
        values.setdefault(f"b2_{key}", cell.value(output, high_side) * vdd)
        values.setdefault(f"v2_{key}", cell.value(output, point.side) * vdd)
    return values


# Sensitising states

def test_first_side():
    assert run.first_side(SG1, 0) == (0, 1)
    assert run.first_side(SG1, 1) == (1, 0)
    assert run.first_side(SG2, 0) == (0, 1)
    assert run.first_side(XOR2, 1) == (0, 0)


def test_first_side_of_a_dead_group():
    cell = Cell("dead_test", (("A",), ("B",)), {"Y": "!A"})
    with pytest.raises(CharError, match="dead_test: group B has no arc"):
        run.first_side(cell, 1)


def test_sides():
    assert run.sides(SG1, 0) == [(0, 1)]
    assert run.sides(SG1, 1) == [(1, 0)]
    assert run.sides(XOR2, 0) == [(0, 0), (0, 1)]
    assert run.sides(XOR2, 1) == [(0, 0), (1, 0)]


def test_mux_sides():
    assert [run.sides(MUX, group) for group in range(3)] == [
        [(0, 0, 0), (0, 1, 0)], [(0, 0, 1), (1, 0, 1)], [(0, 1, 0), (1, 0, 0)]]


def test_sides_once_over_both_outputs():
    assert run.sides(SG2, 0) == [(0, 1)]
    assert run.sides(SG2, 1) == [(1, 0)]


# Table points

@pytest.mark.parametrize("cell, count", [(SG1, 2 * 49 + 10), (SG2, 2 * 49 + 10),
                                         (XOR2, 4 * 49 + 20), (MUX, 6 * 49 + 30)])
def test_table_point_count(cell, count):
    points = run.table_points(cell, capacitance_of(cell))
    assert len(points) == count
    assert len({point.key for point in points}) == count


@pytest.mark.parametrize("cell", [SG1, SG2])
def test_table_index_limits(cell):
    points = [point for point in run.table_points(cell, capacitance_of(cell))
              if point.key.startswith("t")]
    slews = sorted({point.slew for point in points})
    loads = sorted({point.load for point in points})
    assert len(slews) == 7 and slews[0] == 0.01 and slews[-1] == 1.5
    assert len(loads) == 7 and loads[0] == 0.0005 and loads[-1] == cell.max_capacitance


def test_table_point_keys():
    points = {point.key: point for point in run.table_points(SG1, capacitance_of(SG1))}
    loads = deck.loads(0.1666)
    for i in range(7):
        for j in range(7):
            point = points[f"t0_01_{i}_{j}"]
            assert (point.group, point.side, point.slew, point.load) == \
                (0, (0, 1), deck.SLEWS[i], loads[j])
            assert points[f"t1_10_{i}_{j}"].side == (1, 0)
    assert not any(point.open_outputs or point.stretch != 1 for point in points.values())


def test_table_points_per_side():
    keys = {point.key for point in run.table_points(XOR2, capacitance_of(XOR2))}
    assert {"t0_00_6_6", "t0_01_6_6", "t1_00_0_0", "t1_10_0_0"} <= keys
    assert "t1_01_0_0" not in keys


def test_datasheet_points():
    capacitance = {"A": {"rise": 0.0029, "fall": 0.0031}, "B": {"rise": 0.0028, "fall": 0.0030}}
    points = [point for point in run.table_points(SG1, capacitance) if point.key.startswith("d")]
    assert [(point.key, point.load) for point in points] == [
        ("d0_01_1fF", 0.001), ("d0_01_5fF", 0.005), ("d0_01_20fF", 0.02), ("d0_01_fo4", 0.012),
        ("d0_01_block", 0.015),
        ("d1_10_1fF", 0.001), ("d1_10_5fF", 0.005), ("d1_10_20fF", 0.02), ("d1_10_fo4", 0.0116),
        ("d1_10_block", 0.015)]
    assert [point.slew for point in points] == ([0.05] * 4 + [0.15]) * 2
    assert [point.side for point in points] == [(0, 1)] * 5 + [(1, 0)] * 5
    assert not any(point.driven for point in points)


def test_driven_points():
    points = run.driven_points(XOR2, ohms=1e4)
    assert [(point.key, point.slew, point.load) for point in points] == [
        ("d0_00_driven_5fF", 0.05, 0.005), ("d0_00_driven_block", 0.15, 0.015),
        ("d0_01_driven_5fF", 0.05, 0.005), ("d0_01_driven_block", 0.15, 0.015),
        ("d1_00_driven_5fF", 0.05, 0.005), ("d1_00_driven_block", 0.15, 0.015),
        ("d1_10_driven_5fF", 0.05, 0.005), ("d1_10_driven_block", 0.15, 0.015)]
    assert all(point.driven and point.ohms == 1e4 for point in points)


def test_driven_points_of_the_second_driver():
    points = run.driven_points(SG1, role="weakest")
    assert [(point.key, point.slew, point.load) for point in points] == [
        ("d0_01_weakest_5fF", 0.05, 0.005), ("d0_01_weakest_block", 0.15, 0.015),
        ("d1_10_weakest_5fF", 0.05, 0.005), ("d1_10_weakest_block", 0.15, 0.015)]


def test_datasheet_points_take_every_side():
    points = run.table_points(XOR2, capacitance_of(XOR2))
    sides = [point.side for point in points if point.key.startswith("d0_") and
             point.key.endswith("_5fF")]
    assert sides == [(0, 0), (0, 1)]


def test_mux_datasheet_points_of_s():
    capacitance = capacitance_of(MUX)
    capacitance["S"] = {"rise": 0.0021, "fall": 0.0023}
    points = [point for point in run.table_points(MUX, capacitance)
              if point.key.startswith("d2_")]
    assert [(point.key, point.side) for point in points if point.key.endswith("_5fF")] == [
        ("d2_010_5fF", (0, 1, 0)), ("d2_100_5fF", (1, 0, 0))]
    assert [point.load for point in points if point.key.endswith("_fo4")] == [0.0088, 0.0088]


def test_mux_static_points():
    points = run.static_points(MUX)
    assert [(point.key, point.side) for point in points] == [
        ("c0", (0, 0, 0)), ("c1", (0, 0, 1)), ("c2", (0, 1, 0)),
        ("p0", (0, 0, 0)), ("p1", (0, 0, 1)), ("p2", (0, 1, 0))]
    assert all(point.load == 0.1730 for point in points[3:])


def test_datasheet_loads():
    assert run.datasheet_loads(0.00297) == [
        ("1fF", 0.05, 0.001), ("5fF", 0.05, 0.005), ("20fF", 0.05, 0.02), ("fo4", 0.05, 0.01188),
        ("block", 0.15, 0.015)]
    assert run.datasheet_loads(0.0012345678)[-2] == ("fo4", 0.05, 0.004938)


def test_group_capacitance_of_a_pair():
    capacitance = {"A_F": {"rise": 0.001, "fall": 0.003}, "A_R": {"rise": 0.0005, "fall": 0.0015},
                   "B_F": {"rise": 0.01, "fall": 0.01}, "B_R": {"rise": 0.02, "fall": 0.02}}
    assert run.group_capacitance(SG2, 0, capacitance) == pytest.approx(0.003)
    assert run.group_capacitance(SG2, 1, capacitance) == pytest.approx(0.03)


def test_group_capacitance_of_one_pin():
    capacitance = {"A": {"rise": 0.0029, "fall": 0.0031}, "B": {"rise": 0.0, "fall": 0.0}}
    assert run.group_capacitance(SG1, 0, capacitance) == pytest.approx(0.003)


# Settling

SETTLE_POINT = Point("t0_01_0_0", 0, (0, 1), 0.01, 0.0005)


@pytest.mark.parametrize("vdd", [1.8, 1.6])
@pytest.mark.parametrize("v1, v2, late", [
    (0.0099, 0.9901, []),
    (-0.0099, 1.0099, []),
    (0.0101, 0.9901, ["Y"]),
    (0.0099, 0.9899, ["Y"]),
    (0.9901, 0.0099, ["Y"]),
])
def test_unsettled_limit(vdd, v1, v2, late):
    # Expect Y low after the first half and high after the second
    values = {"v1_y": v1 * vdd, "v2_y": v2 * vdd}
    assert run.unsettled(SG1, SETTLE_POINT, values, vdd) == late


def test_unsettled_names_the_late_output():
    values = {"v1_y_f": 0.0, "v2_y_f": 1.8, "v1_y_r": 0.0, "v2_y_r": 1.7}
    assert run.unsettled(SG2, SETTLE_POINT, values, 1.8) == ["Y_R"]


def test_unsettled_quiet_output():
    cell = Cell("nand_buffer_test", (("A",), ("B",)), {"Y": "!(A&B)", "Z": "B"})

    # Expect Z to hold high while A toggles with B high
    values = {"v1_y": 0.0, "v2_y": 1.8, "v1_z": 1.8, "v2_z": 1.8}
    assert run.unsettled(cell, SETTLE_POINT, values, 1.8) == []
    values["v1_z"] = 1.7
    assert run.unsettled(cell, SETTLE_POINT, values, 1.8) == ["Z"]


@pytest.mark.parametrize("before, late", [(2 * 1e-12, False), (0, True), (-1e-13, True)])
def test_run_that_reached_its_window_gave_up(before, late):
    point = Point("t0_01_6_6", 0, (0, 1), 1.5, 0.1666)
    _, stops = point.stops("tt")
    values = {"e1": stops[0] - before, "e2": stops[1] - 1e-9}
    assert run.gave_up(point, values, "tt") == late
    values = {"e1": stops[0] - 1e-9, "e2": stops[1] - before}
    assert run.gave_up(point, values, "tt") == late


def test_run_without_its_end_gave_up():
    point = Point("t0_01_6_6", 0, (0, 1), 1.5, 0.1666)
    assert run.gave_up(point, {"e1": 1e-9, "e2": None}, "tt")


def test_run_for_a_fixed_window_never_gives_up():
    point = Point("t0_01_6_6", 0, (0, 1), 1.5, 0.1666, wides=(1e-9, 1e-9))
    _, stops = point.stops("tt")
    assert not run.gave_up(point, {"e1": stops[0], "e2": stops[1]}, "tt")


# Pin capacitance

def test_capacitances():
    points = {"c0": {"q1_va": -3.6e-15, "q2_va": 4.5e-15},
              "c1": {"q1_vb": -5.4e-15, "q2_vb": 1.8e-15}}
    found = run.capacitances(SG1, points, 1.8)
    assert found["A"] == pytest.approx({"rise": 0.002, "fall": 0.0025})
    assert found["B"] == pytest.approx({"rise": 0.003, "fall": 0.001})


def test_capacitances_of_a_pair():
    points = {"c0": {"q1_va_f": -1.6e-15, "q2_va_f": 1.6e-15, "q1_va_r": -3.2e-15,
                     "q2_va_r": 3.2e-15},
              "c1": {"q1_vb_f": -1.6e-15, "q2_vb_f": 1.6e-15, "q1_vb_r": -1.6e-15,
                     "q2_vb_r": 1.6e-15}}
    found = run.capacitances(SG2, points, 1.6)
    assert found["A_F"]["rise"] == pytest.approx(0.001)
    assert found["A_R"]["fall"] == pytest.approx(0.002)


@pytest.mark.parametrize("name, value, message", [
    ("q1_va", 1e-16, "A rise"), ("q1_va", 0.0, "A rise"), ("q2_vb", -1e-16, "B fall"),
])
def test_capacitances_not_positive(name, value, message):
    points = {"c0": {"q1_va": -3.6e-15, "q2_va": 4.5e-15},
              "c1": {"q1_vb": -5.4e-15, "q2_vb": 1.8e-15}}
    points["c0" if name.endswith("a") else "c1"][name] = value
    with pytest.raises(CharError, match=message):
        run.capacitances(SG1, points, 1.8)


# Diffusion pin capacitance

def test_gdi_capacitance_sides():
    assert GDI.diffusion == ()
    assert run.capacitance_sides(GDI, 0) == [(0, 1)]
    assert run.capacitance_sides(GDI, 1) == [(0, 0)]
    assert run.capacitance_sides(DIFFUSION, 1) == [(0, 0), (1, 0)]


def test_gdi_static_points_take_p_in_its_first_state():
    points = run.static_points(GDI)
    assert [(point.key, point.side, point.open_outputs) for point in points] == [
        ("c0", (0, 1), True), ("c1", (0, 0), True), ("p0", (0, 1), False),
        ("p1", (0, 0), False)]


def test_diffusion_static_points_take_p_in_both_states_of_g():
    points = run.static_points(DIFFUSION)
    assert [(point.key, point.side, point.open_outputs) for point in points] == [
        ("c0", (0, 1), True), ("c1_00", (0, 0), True), ("c1_10", (1, 0), True),
        ("p0", (0, 1), False), ("p1", (0, 0), False)]


def gdi_points(low, high):
    """Charges of P's two states: G low gives low fC, G high gives high fC, on both edges."""
    return {"c0": {"q1_vg": -5.4e-15, "q2_vg": 5.4e-15},
            "c1_00": {"q1_vp": -low * 1e-15, "q2_vp": low * 1e-15},
            "c1_10": {"q1_vp": -high * 1e-15, "q2_vp": high * 1e-15}}


@pytest.mark.parametrize("low, high, side", [(36.0, 1.8, [0, 0]), (1.8, 36.0, [1, 0])])
def test_diffusion_p_takes_the_greater_state(low, high, side):
    found = run.capacitances(DIFFUSION, gdi_points(low, high), 1.8)
    print(f"P with G low {low} fC, G high {high} fC: {found['P']}")
    assert found["P"]["side"] == side
    assert found["P"]["rise"] == pytest.approx(max(low, high) / 1.8 * 1e-3)
    assert found["P"]["states"]["00"]["fall"] == pytest.approx(low / 1.8 * 1e-3)
    assert found["P"]["states"]["10"]["fall"] == pytest.approx(high / 1.8 * 1e-3)
    assert found["G"] == pytest.approx({"rise": 0.003, "fall": 0.003})


def test_diffusion_p_state_missing_fails():
    points = gdi_points(36.0, 1.8)
    del points["c1_10"]
    with pytest.raises(CharError, match="c1_10 is missing"):
        run.capacitances(DIFFUSION, points, 1.8)


@pytest.mark.parametrize("states, state", [
    ({"00": {"rise": 0.020, "fall": 0.007}, "10": {"rise": 0.001, "fall": 0.001}}, "00"),
    ({"10": {"rise": 0.001, "fall": 0.001}, "00": {"rise": 0.020, "fall": 0.007}}, "00"),
    ({"00": {"rise": 0.001, "fall": 0.002}, "10": {"rise": 0.002, "fall": 0.0015}}, "10"),
    ({"10": {"rise": 0.002, "fall": 0.0015}, "00": {"rise": 0.001, "fall": 0.002}}, "10"),
])
def test_worst_state_in_both_orders(states, state):
    assert run.worst_state(states, "case")[0] == state


@pytest.mark.parametrize("states, message", [
    ({}, "no states"),
    ({"00": {"rise": 0.001}}, "no fall figure"),
    ({"00": {"rise": "0.001", "fall": 0.001}}, "no rise figure"),
    ({"00": {"rise": float("nan"), "fall": 0.001}}, "no rise figure"),
    ({"00": {"rise": True, "fall": 0.001}}, "no rise figure"),
    ({"00": None}, "no rise and fall"),
])
def test_worst_state_refuses_garbled_input(states, message):
    with pytest.raises(CharError, match=message):
        run.worst_state(states, "case")


def test_capacitances_missing_point():
    with pytest.raises(CharError, match="c1"):
        run.capacitances(SG1, {"c0": {"q1_va": -3.6e-15, "q2_va": 4.5e-15}}, 1.8)


# Leakage

def measured_leakage(cell):
    return {(run.tag(state), gmin): (index + 1) * 1e-12 * (2 if gmin == 1e-16 else 1)
            for index, state in enumerate(cell.states()) for gmin in deck.GMINS}


def test_leakages_in_nw():
    table = run.leakages(SG1, measured_leakage(SG1))
    assert list(table) == ["1e-15", "1e-16"]
    assert table["1e-15"] == pytest.approx({"00": 0.001, "01": 0.002, "10": 0.003, "11": 0.004})
    assert table["1e-16"]["11"] == pytest.approx(0.008)


def test_leakages_missing_state():
    leakage = measured_leakage(SG2)
    del leakage[("10", 1e-16)]
    with pytest.raises(CharError, match="state 10 at gmin 1e-16 is missing"):
        run.leakages(SG2, leakage)


# Edges and energy

def test_edges_single_output():
    point = Point("t0_01_3_4", 0, (0, 1), 0.05, 0.01)
    values = {"q1_vvpwr": -10e-15, "q1_vvpb": -1e-15, "q2_vvpwr": -20e-15, "q2_vvpb": 0.0,
              "d1_y": 20e-12, "s1_y": 30e-12, "d2_y": 40e-12, "s2_y": 50e-12}
    found = run.edges(SG1, point, rails(SG1, point, values), TT, NO_LEAK)

    # Check the falling edge: supply charge times vdd, nothing taken for the load
    assert found["Y"]["fall"] == pytest.approx({"delay": 0.02, "slew": 0.03, "energy": 0.0198})

    # Check the rising edge: less C*VDD^2 of the 10 fF load
    assert found["Y"]["rise"] == pytest.approx({"delay": 0.04, "slew": 0.05,
                                                "energy": 0.036 - 0.0324})


def test_edges_subtract_leakage_of_the_final_state():
    point = Point("t0_01_0_0", 0, (0, 1), 0.05, 0.0)
    values = {"q1_vvpwr": 0.0, "q1_vvpb": 0.0, "q2_vvpwr": 0.0, "q2_vvpb": 0.0,
              "d1_y": 1e-11, "s1_y": 1e-11, "d2_y": 1e-11, "s2_y": 1e-11}
    leak = {"00": 1.0, "01": 2.0, "10": 3.0, "11": 5.0}
    values.update({"e1": 1e-9, "e2": 3e-9})
    found = run.edges(SG1, point, rails(SG1, point, values, 1.6), SS, leak)

    # Check leakage taken off
    assert found["Y"]["fall"]["energy"] == pytest.approx(-5.0e-9 * 1e-9 * 1e12)
    assert found["Y"]["rise"]["energy"] == pytest.approx(-2.0e-9 * 3e-9 * 1e12)


def test_edges_split_between_pair_outputs():
    point = Point("t1_10_2_2", 1, (1, 0), 0.05, 0.01)
    values = {"q1_vvpwr": -40e-15, "q1_vvpb": 0.0, "q2_vvpwr": -60e-15, "q2_vvpb": 0.0,
              "d1_y_f": 10e-12, "s1_y_f": 11e-12, "d2_y_f": 12e-12, "s2_y_f": 13e-12,
              "d1_y_r": 20e-12, "s1_y_r": 21e-12, "d2_y_r": 22e-12, "s2_y_r": 23e-12}
    found = run.edges(SG2, point, rails(SG2, point, values), TT, NO_LEAK)

    # Check that each output takes half, with both loads' C*VDD^2 taken on the rise
    assert found["Y_F"]["fall"]["energy"] == pytest.approx(0.036)
    assert found["Y_R"]["fall"]["energy"] == pytest.approx(0.036)
    assert found["Y_F"]["rise"]["energy"] == pytest.approx((0.108 - 2 * 0.0324) / 2)
    assert found["Y_R"]["rise"]["energy"] == pytest.approx((0.108 - 2 * 0.0324) / 2)

    # Check that delays stay with their own output
    assert found["Y_F"]["fall"]["delay"] == pytest.approx(0.010)
    assert found["Y_R"]["rise"]["slew"] == pytest.approx(0.023)


def test_edges_split_between_rise_and_fall():
    cell = Cell("buffer_inverter_test", (("A",),), {"Y": "!A", "X": "A"})
    point = Point("t0_0_0_0", 0, (0,), 0.05, 0.01)
    values = {"q1_vvpwr": -30e-15, "q1_vvpb": 0.0, "q2_vvpwr": -30e-15, "q2_vvpb": 0.0,
              "d1_y": 1e-11, "s1_y": 1e-11, "d2_y": 1e-11, "s2_y": 1e-11,
              "d1_x": 1e-11, "s1_x": 1e-11, "d2_x": 1e-11, "s2_x": 1e-11}
    found = run.edges(cell, point, rails(cell, point, values), TT, {"0": 0.0, "1": 0.0})

    # Check that only the rising output's load is taken, then the rest is shared
    share = (0.054 - 0.0324) / 2
    assert found["X"]["rise"]["energy"] == pytest.approx(share)
    assert found["Y"]["fall"]["energy"] == pytest.approx(share)
    assert found["Y"]["rise"]["energy"] == pytest.approx(share)
    assert found["X"]["fall"]["energy"] == pytest.approx(share)


def test_edges_take_the_charge_the_load_took():
    point = Point("t0_01_3_4", 0, (0, 1), 0.05, 0.01)
    values = {"q1_vvpwr": 0.0, "q1_vvpb": 0.0, "q2_vvpwr": -20e-15, "q2_vvpb": 0.0,
              "d1_y": 20e-12, "s1_y": 30e-12, "d2_y": 40e-12, "s2_y": 50e-12,
              "b1_y": 1.8, "v1_y": 0.0, "b2_y": 0.018, "v2_y": 1.782, "e1": 1e-9, "e2": 1e-9}

    # Check that a rise from 1% to 99% of the rail takes 10 fF times vdd times 1.764 V
    found = run.edges(SG1, point, values, TT, NO_LEAK)
    assert found["Y"]["rise"]["energy"] == pytest.approx(0.036 - 0.01 * 1.8 * 1.764)


@pytest.mark.parametrize("name", ["v2_y", "b2_y", "e2"])
def test_edges_missing_level_or_run_end(name):
    point = Point("t0_01_3_4", 0, (0, 1), 0.05, 0.01)
    values = rails(SG1, point, {"q1_vvpwr": 0.0, "q1_vvpb": 0.0, "q2_vvpwr": 0.0,
                                "q2_vvpb": 0.0, "d1_y": 1e-11, "s1_y": 1e-11, "d2_y": 1e-11,
                                "s2_y": 1e-11})
    del values[name]
    with pytest.raises(CharError, match=f"point t0_01_3_4: {name} is missing"):
        run.edges(SG1, point, values, TT, NO_LEAK)


def test_edges_missing_measurement():
    point = Point("t0_01_0_0", 0, (0, 1), 0.05, 0.01)
    with pytest.raises(CharError, match="d1_y"):
        run.edges(SG1, point, {"q1_vvpwr": 0.0, "q1_vvpb": 0.0, "e1": 1e-9, "b1_y": 1.8,
                               "v1_y": 0.0}, TT, NO_LEAK)


# Result assembly

def assembled(cell, corner=TT):
    capacitance = capacitance_of(cell)
    points = run.table_points(cell, capacitance)
    values = {point.key: table_values(point, cell) for point in points}
    leak = {"1e-15": {run.tag(state): 0.0 for state in cell.states()},
            "1e-16": {run.tag(state): 1.0 for state in cell.states()}}
    return run.assemble(cell, corner, capacitance, leak, points, values), values


def test_assemble_header():
    result, _ = assembled(SG2, SS)
    assert {key: result[key] for key in ("cell", "corner", "process", "vdd", "temp")} == \
        {"cell": "sg2_nand2_1", "corner": "ss", "process": "ss", "vdd": 1.6, "temp": 100}
    assert result["slews"] == list(deck.SLEWS)
    assert result["loads"] == list(deck.loads(0.07))
    assert result["max_capacitance"] == 0.07
    assert result["capacitance"] == capacitance_of(SG2)
    assert result["leakage"]["1e-16"]["11"] == 1.0


def test_assemble_sg1_arcs():
    result, _ = assembled(SG1)
    arcs = [(arc["output"], arc["group"], arc["pins"], arc["side"], arc["when"], arc["sense"])
            for arc in result["arcs"]]
    assert arcs == [("Y", 0, ["A"], [0, 1], "B", "negative_unate"),
                    ("Y", 1, ["B"], [1, 0], "A", "negative_unate")]


def test_assemble_tables_in_place():
    result, values = assembled(SG1)
    for arc in result["arcs"]:
        side = run.tag(tuple(arc["side"]))
        tables = arc["tables"]
        for i in range(7):
            for j in range(7):
                figures = values[f"t{arc['group']}_{side}_{i}_{j}"]

                # Take Y's fall from the first half, where the input rises
                assert tables["fall"]["delay"][i][j] == pytest.approx(figures["d1_y"] * 1e9)
                assert tables["fall"]["slew"][i][j] == pytest.approx(figures["s1_y"] * 1e9)
                assert tables["rise"]["delay"][i][j] == pytest.approx(figures["d2_y"] * 1e9)
                assert tables["rise"]["slew"][i][j] == pytest.approx(figures["s2_y"] * 1e9)
                assert tables["fall"]["energy"][i][j] == \
                    pytest.approx(-1.8 * figures["q1_vvpwr"] * 1e12)


def test_assemble_tables_per_side():
    result, values = assembled(XOR2)
    assert [(arc["group"], arc["side"], arc["when"], arc["sense"]) for arc in result["arcs"]] == [
        (0, [0, 0], "!B", "positive_unate"), (0, [0, 1], "B", "negative_unate"),
        (1, [0, 0], "!A", "positive_unate"), (1, [1, 0], "A", "negative_unate")]

    # Check that X rises first with B low and falls first with B high
    low, high = result["arcs"][0]["tables"], result["arcs"][1]["tables"]
    assert low["rise"]["delay"][2][5] == pytest.approx(values["t0_00_2_5"]["d1_x"] * 1e9)
    assert high["fall"]["delay"][2][5] == pytest.approx(values["t0_01_2_5"]["d1_x"] * 1e9)


def test_assemble_sg2_both_outputs():
    result, values = assembled(SG2)
    assert [(arc["output"], arc["pins"]) for arc in result["arcs"]] == [
        ("Y_F", ["A_F", "A_R"]), ("Y_F", ["B_F", "B_R"]),
        ("Y_R", ["A_F", "A_R"]), ("Y_R", ["B_F", "B_R"])]
    y_r = result["arcs"][3]["tables"]
    assert y_r["rise"]["slew"][4][1] == pytest.approx(values["t1_10_4_1"]["s2_y_r"] * 1e9)


def test_assemble_datasheet():
    result, _ = assembled(SG1)
    rows = [(row["group"], row["pins"], row["name"], row["slew"], row["load"])
            for row in result["datasheet"]]
    assert rows == [(0, ["A"], "1fF", 0.05, 0.001), (0, ["A"], "5fF", 0.05, 0.005),
                    (0, ["A"], "20fF", 0.05, 0.02), (0, ["A"], "fo4", 0.05, 0.012),
                    (0, ["A"], "block", 0.15, 0.015),
                    (1, ["B"], "1fF", 0.05, 0.001), (1, ["B"], "5fF", 0.05, 0.005),
                    (1, ["B"], "20fF", 0.05, 0.02), (1, ["B"], "fo4", 0.05, 0.012),
                    (1, ["B"], "block", 0.15, 0.015)]
    assert set(result["datasheet"][0]["outputs"]["Y"]) == {"rise", "fall"}


# Corners

def test_corners_of_the_specification():
    found = run.corners(LIMITS)
    assert list(found) == ["tt", "ss"]
    assert {key: found["tt"][key] for key in ("process", "vdd", "temp")} == \
        {"process": "tt", "vdd": 1.8, "temp": 25}
    assert {key: found["ss"][key] for key in ("process", "vdd", "temp")} == \
        {"process": "ss", "vdd": 1.6, "temp": 100}


def test_corners_missing_file(tmp_path):
    with pytest.raises(CharError, match="limits.toml is missing"):
        run.corners(tmp_path / "limits.toml")


def test_corners_default_path_from_elsewhere(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(CharError, match="signoff/ibsplitvt.limits.toml is missing"):
        run.corners()


@pytest.mark.parametrize("text", ['kind = "cells"\n', 'corner = []\n',
                                  '[[spec]]\nname = "tt"\n'])
def test_corners_none_named(tmp_path, text):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(CharError, match="names no corner"):
        run.corners(limits)


# Drive probes

def probes(first, second):
    """Probe measurements of sg1_nand2_1 with the given slowest output slews, s."""
    return {"p0": {"s1_y": 1e-12, "s2_y": first, "d2_y": 9e-9},
            "p1": {"s1_y": second, "s2_y": 2e-12, "d1_y": 9e-9}}


def test_static_points_probe_the_largest_load():
    points = {point.key: point for point in run.static_points(SG1)}
    assert sorted(points) == ["c0", "c1", "p0", "p1"]
    assert points["p0"].load == SG1.max_capacitance
    assert points["p1"].side == (1, 0)
    assert not points["p0"].open_outputs and points["c0"].open_outputs


@pytest.mark.parametrize("first, second", [(1.0e-9, 0.5e-9), (0.5e-9, 1.0e-9)])
def test_drive_takes_the_slowest_slew(first, second):
    ohms = run.drive(SG1, probes(first, second))
    tau = 1.0e-9 / 1.3862944
    assert ohms == pytest.approx(tau / (SG1.max_capacitance * 1e-12 + deck.SELF_LOAD), rel=1e-6)


def test_drive_ignores_delays():
    # A delay longer than any slew must not set the window
    assert run.drive(SG1, probes(1e-9, 1e-9)) < 9e-9 / 1.38 / (SG1.max_capacitance * 1e-12)


def test_drive_missing_probe():
    with pytest.raises(CharError, match="p1"):
        run.drive(SG1, {"p0": {"s2_y": 1e-9}})


def test_drive_without_a_slew():
    with pytest.raises(CharError, match="no output slew"):
        run.drive(SG1, {"p0": {"d1_y": 1e-9}, "p1": {"d2_y": 1e-9}})


def test_table_points_take_the_drive():
    points = run.table_points(SG1, capacitance_of(SG1), ohms=5e3)
    assert {point.ohms for point in points} == {5e3}
    ramp, stops = points[-1].stops("ss")
    wide = deck.window(points[-1].slew, points[-1].load, "ss", 1, 5e3)
    assert stops[1] == pytest.approx(deck.START + ramp + deck.STOP_LIMIT * wide)


# Second runs

def settled_values(cell, point, vdd=1.8):
    """Measurements of a point whose outputs settled at their rails, each run well inside its
    window."""
    high_side = point.side[:point.group] + (1,) + point.side[point.group + 1:]
    values = {"e1": 1e-10, "e2": 1e-10}
    for output in cell.outputs:
        key = output.lower()
        values[f"v1_{key}"] = cell.value(output, high_side) * vdd
        values[f"v2_{key}"] = cell.value(output, point.side) * vdd
        values[f"d1_{key}"] = 1e-11
    return values


def session_of(points):
    return run.Session(SG1, TT, "netlist", "models", points)


def test_empty_measurement_runs_again(monkeypatch, tmp_path):
    points = [Point("t0_01_0_0", 0, (0, 1), 0.01, 0.0005),
              Point("t0_01_0_1", 0, (0, 1), 0.01, 0.001)]
    runs = []

    def fake(session, folder, text):
        runs.append([(point.key, point.stretch) for point in session.points])
        found = {point.key: settled_values(SG1, point) for point in session.points}
        if len(runs) == 1:
            found["t0_01_0_1"]["d1_y"] = None
        return found, {}

    monkeypatch.setattr(run, "run_ngspice", fake)
    session = session_of(points)
    found, _ = run.simulate(session, tmp_path, "")
    assert runs == [[("t0_01_0_0", 1), ("t0_01_0_1", 1)], [("t0_01_0_1", 2)]]
    assert found["t0_01_0_1"]["d1_y"] == 1e-11
    assert session.retried == 1


def test_empty_measurement_fails_after_the_last_run(monkeypatch, tmp_path):
    points = [Point("t0_01_0_1", 0, (0, 1), 0.01, 0.001)]

    def fake(session, folder, text):
        found = {point.key: settled_values(SG1, point) for point in session.points}
        found["t0_01_0_1"]["d1_y"] = None
        return found, {}

    monkeypatch.setattr(run, "run_ngspice", fake)
    with pytest.raises(CharError, match=r"sg1_nand2_1 at tt, point t0_01_0_1: d1_y was not "
                                        r"measured after 3 runs"):
        run.simulate(session_of(points), tmp_path, "")


def faked(monkeypatch, spoil):
    """Stand in for ngspice with settled values, which spoil(runs so far, session, found)
    may change; returns the stretch of every point of every run."""
    stretches = []

    def fake(session, folder, text):
        stretches.extend(point.stretch for point in session.points)
        found = {point.key: settled_values(SG1, point) for point in session.points}
        spoil(len(stretches), session, found)
        return found, {}

    monkeypatch.setattr(run, "run_ngspice", fake)
    return stretches


def test_run_that_gave_up_runs_again(monkeypatch, tmp_path):
    def spoil(runs, session, found):
        if runs == 1:
            found["t0_01_0_1"]["e2"] = session.points[0].stops("tt")[1][1]

    stretches = faked(monkeypatch, spoil)
    session = session_of([Point("t0_01_0_1", 0, (0, 1), 0.01, 0.001)])
    run.simulate(session, tmp_path, "")
    assert stretches == [1, 2] and session.retried == 1


def test_unsettled_output_fails_after_the_last_run(monkeypatch, tmp_path):
    def spoil(runs, session, found):
        found["t0_01_0_1"]["v2_y"] = 0.98 * 1.8

    stretches = faked(monkeypatch, spoil)
    with pytest.raises(CharError, match="had not settled after 3 longer windows"):
        run.simulate(session_of([Point("t0_01_0_1", 0, (0, 1), 0.01, 0.001)]), tmp_path, "")
    assert stretches == [1, 2, 4, 8]


def test_assemble_driven_points_carry_the_driver():
    capacitance = capacitance_of(SG1)
    points = run.table_points(SG1, capacitance) + run.driven_points(SG1)
    values = {point.key: table_values(point, SG1) for point in points}
    values["d0_01_driven_5fF"].update({"r1": 21e-12, "w1": 30e-12, "r2": 17e-12, "w2": 25e-12})
    for point in points:
        if point.driven and point.key != "d0_01_driven_5fF":
            values[point.key].update({"r1": 1e-12, "w1": 1e-12, "r2": 1e-12, "w2": 1e-12})
    leak = {"1e-15": {run.tag(state): 0.0 for state in SG1.states()}}
    result = run.assemble(SG1, TT, capacitance, leak, points, values, [INV2])
    assert result["drivers"] == {"driven": INV2.description()}
    item = next(item for item in result["datasheet"] if item["name"] == "driven_5fF"
                and item["group"] == 0)
    assert item["driver"] == {"rise": {"delay": pytest.approx(0.021), "slew": pytest.approx(0.03)},
                              "fall": {"delay": pytest.approx(0.017), "slew": pytest.approx(0.025)}}
    assert "driver" not in next(item for item in result["datasheet"] if item["name"] == "5fF")


def test_driven_point_without_the_driver_delay_fails():
    capacitance = capacitance_of(SG1)
    points = run.table_points(SG1, capacitance) + run.driven_points(SG1)
    values = {point.key: table_values(point, SG1) for point in points}
    leak = {"1e-15": {run.tag(state): 0.0 for state in SG1.states()}}
    with pytest.raises(CharError, match="r1 is missing"):
        run.assemble(SG1, TT, capacitance, leak, points, values, [INV2])


def driven_values(points):
    """Measurements of driven points that switched, each with the driver's own figures."""
    values = {point.key: table_values(point, SG1) for point in points}
    for point in points:
        if point.driven:
            values[point.key].update({"r1": 3e-10, "w1": 3.3e-10, "r2": 5e-11, "w2": 4e-11})
    return values


def test_assemble_keeps_both_drivers():
    capacitance = capacitance_of(SG1)
    points = (run.table_points(SG1, capacitance) + run.driven_points(SG1)
              + run.driven_points(SG1, role="weakest"))
    leak = {"1e-15": {run.tag(state): 0.0 for state in SG1.states()}}
    result = run.assemble(SG1, TT, capacitance, leak, points, driven_values(points),
                          [INV2, WEAKEST])
    assert result["drivers"]["weakest"] == {
        "cell": "sky130_fd_sc_hd__a2111oi_0", "pin": "Y", "related": "A2",
        "held": {"A1": 1, "B1": 0, "C1": 0, "D1": 0}, "inverting": True, "kohm": 45.2}
    names = [item["name"] for item in result["datasheet"] if item["group"] == 1]
    assert names[-4:] == ["driven_5fF", "driven_block", "weakest_5fF", "weakest_block"]
    item = next(item for item in result["datasheet"] if item["name"] == "weakest_block")
    assert item["driver"]["rise"] == {"delay": pytest.approx(0.3), "slew": pytest.approx(0.33)}


def test_driven_point_without_its_driver_fails():
    capacitance = capacitance_of(SG1)
    points = run.table_points(SG1, capacitance) + run.driven_points(SG1, role="weakest")
    leak = {"1e-15": {run.tag(state): 0.0 for state in SG1.states()}}
    with pytest.raises(CharError, match="d0_01_weakest_5fF: no driver has the role"):
        run.assemble(SG1, TT, capacitance, leak, points, driven_values(points), [INV2])


def test_measure_runs_a_session_for_each_driver(monkeypatch, tmp_path):
    sessions = []

    def fake(session, folder, text):
        sessions.append((folder.name, session.driver.name if session.driver else None,
                         len(session.points)))
        if folder.name == "static":
            found = {"c0": {"q1_va": -5e-15, "q2_va": 5e-15},
                     "c1": {"q1_vb": -5e-15, "q2_vb": 5e-15}}
            for point in session.points:
                if point.key.startswith("p"):
                    found[point.key] = {"s1_y": 1e-10, "s2_y": 1e-10}
            leaked = {(run.tag(state), gmin): 1e-12 for state in SG1.states()
                      for gmin in deck.GMINS}
            return found, leaked
        return driven_values(session.points), {}

    monkeypatch.setattr(run, "simulate", fake)
    netlist = tmp_path / "sg1_nand2_1.spice"
    netlist.write_text("* made up\n")
    result, _, _ = run.measure(SG1, TT, netlist, "models", tmp_path, [INV2, WEAKEST])
    assert sessions == [("static", None, 4), ("tables", None, 108),
                        ("driven", deck.DRIVER, 4), ("weakest", WEAKEST.name, 4)]
    assert set(result["drivers"]) == {"driven", "weakest"}


@pytest.mark.parametrize("roles", [("driven", "driven"), ("driven", "tables")])
def test_measure_refuses_drivers_without_roles_of_their_own(monkeypatch, tmp_path, roles):
    monkeypatch.setattr(run, "simulate", lambda session, folder, text: ({}, {}))
    netlist = tmp_path / "sg1_nand2_1.spice"
    netlist.write_text("* made up\n")
    chosen = [dataclasses.replace(INV2, role=role) for role in roles]
    monkeypatch.setattr(run, "static_points", lambda cell: [])
    monkeypatch.setattr(run, "capacitances", lambda *args: {})
    monkeypatch.setattr(run, "leakages", lambda *args: {})
    monkeypatch.setattr(run, "drive", lambda *args: 1e4)
    monkeypatch.setattr(run, "table_points", lambda *args: [])
    with pytest.raises(CharError, match="are not each their own"):
        run.measure(SG1, TT, netlist, "models", tmp_path, chosen)


# Driven points whose cell does not switch

def stuck_values(cell, point, vdd=1.8, moved=0.0):
    """Measurements of a driven point whose outputs stay where they started in the first run,
    moving by moved volts, and switch in the second."""
    values = settled_values(cell, point, vdd)
    for output in cell.outputs:
        key = output.lower()
        start = cell.value(output, point.side) * vdd
        values.update({f"b1_{key}": start, f"v1_{key}": start + moved, f"d1_{key}": None,
                       f"s1_{key}": None, f"b2_{key}": cell.value(output, point.raised) * vdd,
                       f"d2_{key}": 2e-11,
                       f"s2_{key}": 3e-11})
    values.update({"q1_vvpwr": -1e-15, "q1_vvpb": 0.0, "q2_vvpwr": -1e-15, "q2_vvpb": 0.0,
                   "r1": 4e-11, "w1": None, "r2": 2e-11, "w2": 1.5e-11,
                   "k1": 0.0, "l1": 1.41, "k2": 1.41, "l2": 0.0})
    return values


DRIVEN = Point("d0_01_driven_5fF", 0, (0, 1), 0.05, 0.005, driven=True)


@pytest.mark.parametrize("moved, halves", [(0.0, ["1"]), (0.179, ["1"]), (0.181, [])])
def test_motionless_just_inside_and_past_a_tenth_of_vdd(moved, halves):
    values = stuck_values(SG1, DRIVEN, moved=moved)
    assert run.motionless(SG1, DRIVEN, values, 1.8) == halves


def test_motionless_is_only_for_driven_points():
    point = Point("d0_01_5fF", 0, (0, 1), 0.05, 0.005)
    assert run.motionless(SG1, point, stuck_values(SG1, point), 1.8) == []


def test_driven_point_that_never_switches_is_kept(monkeypatch, tmp_path):
    runs = []

    def fake(session, folder, text):
        runs.append(len(session.points))
        return {point.key: stuck_values(SG1, point) for point in session.points}, {}

    monkeypatch.setattr(run, "run_ngspice", fake)
    session = run.Session(SG1, TT, "netlist", "models", [DRIVEN], driver=INV2)
    found, _ = run.simulate(session, tmp_path, "")
    assert runs == [1, 1, 1, 1] and found[DRIVEN.key]["l1"] == 1.41


def test_driven_point_that_moved_without_a_delay_fails(monkeypatch, tmp_path):
    def fake(session, folder, text):
        return {point.key: stuck_values(SG1, point, moved=0.9) for point in session.points}, {}

    monkeypatch.setattr(run, "run_ngspice", fake)
    session = run.Session(SG1, TT, "netlist", "models", [DRIVEN], driver=INV2)
    with pytest.raises(CharError, match="d1_y was not measured after 3 runs"):
        run.simulate(session, tmp_path, "")


def test_stuck_half_is_reported_with_its_levels():
    points = run.table_points(SG1, capacitance_of(SG1))
    values = {point.key: table_values(point, SG1) for point in points}
    values[DRIVEN.key] = stuck_values(SG1, DRIVEN)
    result = run.assemble(SG1, TT, capacitance_of(SG1),
                          {"1e-15": {run.tag(state): 0.0 for state in SG1.states()}},
                          points + [DRIVEN], values, [INV2])
    item = result["datasheet"][-1]
    assert item["outputs"]["Y"]["fall"] == {"delay": None, "slew": None, "energy": None}
    assert item["outputs"]["Y"]["rise"]["delay"] == pytest.approx(0.02)
    assert item["stuck"] == {"rise": {"pin": [0.0, 1.41], "outputs": {"Y": [1.8, 1.8]}}}
    assert item["driver"]["rise"] == {"delay": None, "slew": None}
    assert item["driver"]["fall"]["slew"] == pytest.approx(0.015)
