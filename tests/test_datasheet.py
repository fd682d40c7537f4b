"""Cell datasheets"""

import copy
import dataclasses
import json
import math
from pathlib import Path

import pytest

from ibsplitvt.char import datasheet, deck, thresholds
from ibsplitvt.char.datasheet import DatasheetError
from ibsplitvt.char.logic import CELLS, NAND2_KIT

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
KIT_AREA = 3.7536
CHOSEN = [deck.inv2(), deck.Driver("sky130_fd_sc_hd__a2111oi_0", "B1", "Y",
                                   (("A1", 0), ("A2", 0), ("C1", 0), ("D1", 0)),
                                   role="weakest", kohm=45.2)]


def result(name):
    return json.loads((CASES / f"{name}.tt.json").read_text())


def render(name, results=None, references=None, area=12.512, reference_area=KIT_AREA):
    results = {"tt": result(name)} if results is None else results
    references = {"tt": result(NAND2_KIT)} if references is None else references
    return datasheet.write(CELLS[name], results, CELLS[NAND2_KIT], references, area=area,
                           reference_area=reference_area,
                           schematic=Path("cells") / f"{name}.cdl",
                           command=f"ibsplitvt char {name} --corner tt", commit="0000000")


def rows(text, first):
    """Filled cells of the table rows whose first word is first."""
    found = [[cell.strip() for cell in line.split("  ") if cell.strip()]
             for line in text.splitlines() if line.split()[:1] == [first]]
    return [row for row in found if len(row) > 1]


# Generated header

def test_first_line_names_generator():
    text = render("sg2_nand2_1")
    assert text.splitlines()[0] == (
        ".. Written by ibsplitvt char (ibsplitvt/char/datasheet.py); do not edit")
    assert "``ibsplitvt char sg2_nand2_1 --corner tt`` at commit 0000000" in " ".join(
        text.split())


# Missing corners and keys

def test_missing_kit_corner_raises():
    with pytest.raises(DatasheetError, match="sky130_fd_sc_hd__nand2_1 has no results at tt"):
        render("sg2_nand2_1", references={})


def test_missing_cell_corner_raises():
    ss = copy.deepcopy(result(NAND2_KIT))
    ss["corner"] = "ss"
    with pytest.raises(DatasheetError, match="sg2_nand2_1 has no results at ss"):
        render("sg2_nand2_1", references={"tt": result(NAND2_KIT), "ss": ss})


def test_no_corner_raises():
    with pytest.raises(DatasheetError, match="no corner"):
        render("sg2_nand2_1", results={}, references={})


def test_results_of_another_corner_raise():
    wrong = result("sg2_nand2_1")
    wrong["corner"] = "ss"
    with pytest.raises(DatasheetError, match="at ss"):
        render("sg2_nand2_1", results={"tt": wrong})


def drop_leakage_state(data):
    del data["leakage"]["1e-15"]["11"]


def drop_pin(data):
    del data["capacitance"]["A_R"]


def drop_point(data):
    data["datasheet"] = [point for point in data["datasheet"]
                         if (point["group"], point["name"]) != (1, "fo4")]


def drop_output(data):
    del data["datasheet"][0]["outputs"]["Y_R"]


def drop_energy(data):
    del data["datasheet"][0]["outputs"]["Y_F"]["rise"]["energy"]


@pytest.mark.parametrize("damage, message", [
    (lambda data: data.pop("leakage"), "no 'leakage'"),
    (lambda data: data.pop("capacitance"), "no 'capacitance'"),
    (lambda data: data.pop("datasheet"), "no 'datasheet'"),
    (lambda data: data.pop("vdd"), "no 'vdd'"),
    (lambda data: data["leakage"].pop("1e-15"), "no '1e-15'"),
    (drop_leakage_state, "no '11'"),
    (drop_pin, "no 'A_R'"),
    (drop_point, "0 datasheet points for B_F/B_R at fo4"),
    (drop_output, "no 'Y_R'"),
    (drop_energy, "no 'energy'"),
], ids=["leakage", "capacitance", "datasheet", "vdd", "gmin", "state", "pin", "point",
        "output", "energy"])
def test_missing_key_raises(damage, message):
    data = result("sg2_nand2_1")
    damage(data)
    with pytest.raises(DatasheetError, match=message):
        render("sg2_nand2_1", results={"tt": data})


@pytest.mark.parametrize("value", [None, "0.06", float("nan"), True])
def test_garbled_figure_raises(value):
    data = result("sg2_nand2_1")
    data["datasheet"][0]["outputs"]["Y_F"]["fall"]["delay"] = value
    with pytest.raises(DatasheetError, match="not a number"):
        render("sg2_nand2_1", results={"tt": data})


def test_missing_schematic_raises():
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.devices(CELLS["sg2_nand2_1"], CASES / "nothing.cdl")


def test_schematic_without_the_cell_raises():
    with pytest.raises(DatasheetError, match="no devices for sg2_nand2_1"):
        datasheet.devices(CELLS["sg2_nand2_1"], Path("cells") / "sg1_nand2_1.cdl")


# SG2 pair sum

def test_pair_capacitance_is_the_sum_of_its_members():
    data = result("sg2_nand2_1")
    members = [(data["capacitance"][pin]["rise"] + data["capacitance"][pin]["fall"]) / 2
               for pin in ("A_F", "A_R")]
    pair = datasheet.group_capacitance(CELLS["sg2_nand2_1"], data, 0, "case")

    assert pair == pytest.approx(sum(members))
    row = next(row for row in rows(render("sg2_nand2_1"), "tt") if row[1] == "A_F + A_R")
    assert row[:3] == ["tt", "A_F + A_R", datasheet.ff(pair)]


def test_pair_energy_sums_both_outputs():
    data = result("sg2_nand2_1")
    point = next(item for item in data["datasheet"] if (item["group"], item["name"]) == (0, "5fF"))
    expected = sum(point["outputs"][output][edge]["energy"]
                   for output in ("Y_F", "Y_R") for edge in ("rise", "fall"))
    assert datasheet.input_energy(CELLS["sg2_nand2_1"], point) == pytest.approx(expected)


def test_sg2_tables_give_the_slower_output():
    text = render("sg2_nand2_1")
    assert "members of a pair switch together" in " ".join(text.split())
    row = next(row for row in rows(text, "A_F/A_R") if row[1:3] == ["5 fF", "rise"])
    y_f, y_r, slowest = (float(value) for value in row[3:6])
    assert slowest == max(y_f, y_r)


# Ratio direction

def test_ratio_is_cell_over_kit():
    assert datasheet.ratio(3.0, 1.5, "case") == 2.0


def test_area_ratio_is_cell_over_kit():
    text = " ".join(render("sg2_nand2_1", area=2 * KIT_AREA).split())
    assert "a ratio of 2.00" in text


def test_capacitance_ratio_is_cell_over_kit():
    data, kit = result("sg2_nand2_1"), result(NAND2_KIT)
    cell_pair = datasheet.group_capacitance(CELLS["sg2_nand2_1"], data, 0, "case")
    kit_pin = datasheet.group_capacitance(CELLS[NAND2_KIT], kit, 0, "case")
    row = next(row for row in rows(render("sg2_nand2_1"), "tt") if row[1] == "A_F + A_R")
    assert row[-1] == datasheet.times(cell_pair / kit_pin)


def test_kit_figure_of_zero_raises():
    with pytest.raises(DatasheetError, match="no ratio"):
        datasheet.ratio(1.0, 0.0, "case")


# Worst and least pickers

@pytest.mark.parametrize("states", [{"00": 1.0, "11": 5.0, "01": 2.0},
                                    {"01": 2.0, "11": 5.0, "00": 1.0}])
def test_least_and_worst_in_both_orders(states):
    assert datasheet.least_and_worst(states) == (("00", 1.0), ("11", 5.0))


@pytest.mark.parametrize("states", [{}, {"00": "1.0"}, {"00": None}, {"00": True},
                                    {"00": math.nan}])
def test_least_and_worst_refuses_garbled_input(states):
    with pytest.raises(DatasheetError):
        datasheet.least_and_worst(states)


@pytest.mark.parametrize("figures", [{"Y_F": 0.08, "Y_R": 0.05}, {"Y_R": 0.05, "Y_F": 0.08}])
def test_slower_in_both_orders(figures):
    assert datasheet.slower(figures) == ("Y_F", 0.08)


@pytest.mark.parametrize("figures", [{}, {"Y_F": None}, {"Y_F": "0.08"}])
def test_slower_refuses_garbled_input(figures):
    with pytest.raises(DatasheetError):
        datasheet.slower(figures)


def test_leakage_names_worst_and_least_state():
    data = result("sg2_nand2_1")
    states = data["leakage"]["1e-15"]
    worst = max(states, key=states.get)
    least = min(states, key=states.get)
    row = next(row for row in rows(render("sg2_nand2_1"), "tt") if row[1] == "sg2_nand2_1")
    assert row[2] == datasheet.state_name(CELLS["sg2_nand2_1"], tuple(map(int, worst)))
    assert row[4] == datasheet.state_name(CELLS["sg2_nand2_1"], tuple(map(int, least)))


# Number forms

@pytest.mark.parametrize("nanowatts, text", [(0.0665083, "66.5"), (0.402291, "402"),
                                             (2.0994e-5, "0.0210"), (0.0099996, "10.0"),
                                             (1.23456, "1230")])
def test_leakage_has_three_significant_digits(nanowatts, text):
    assert datasheet.pw(nanowatts) == text


# Targets

def test_sg1_targets_at_tt():
    text = render("sg1_nand2_1", area=10.0096)
    kit, own = result(NAND2_KIT), result("sg1_nand2_1")

    def delay(data, edge, name):
        point = next(item for item in data["datasheet"]
                     if (item["group"], item["name"]) == (0, name))
        return point["outputs"]["Y"][edge]["delay"]

    for name, title in (("5fF", "5 fF, 50 ps"), ("block", "15 fF, 150 ps")):
        for edge, limit in (("Fall", 0.85), ("Rise", 1.0)):
            share = delay(own, edge.lower(), name) / delay(kit, edge.lower(), name)
            row = target_row(text, f"{edge} delay from A", title)
            assert row[4] == datasheet.close(share)
            assert row[-1] == ("met" if share <= limit else "missed")


# Rendering

def test_datasheet_renders_without_warnings():
    core = pytest.importorskip("docutils.core")
    for name in ("sg1_nand2_1", "sg2_nand2_1"):
        core.publish_doctree(render(name), settings_overrides={"halt_level": 2,
                                                                "report_level": 2})


# Cells with more than one sensitising state

POINTS = (("1fF", 0.05, 0.001), ("5fF", 0.05, 0.005), ("20fF", 0.05, 0.02), ("fo4", 0.05, 0.02),
          ("block", 0.15, 0.015))


def xor_result(name, delays, leakage=None):
    """A result whose points of input A give the rise delay of each side state, doubled at the
    block point, and whose points of B all take 0.1 ns."""
    items = []
    for group, pin, states in ((0, "A", delays), (1, "B", [((0, 0), 0.1), ((1, 0), 0.1)])):
        for side, delay in states:
            for load_name, slew, load in POINTS:
                scale = 2 if load_name == "block" else 1
                figures = {edge: {"delay": delay * scale, "slew": 0.05, "energy": 0.01}
                           for edge in ("rise", "fall")}
                items.append({"group": group, "pins": [pin], "side": list(side),
                              "name": load_name, "slew": slew, "load": load,
                              "outputs": {"X": figures}})
    states = leakage or {"00": 0.001, "01": 0.002, "10": 0.003, "11": 0.004}
    return {"datasheet": items, "leakage": {"1e-15": states}}


@pytest.mark.parametrize("order", [1, -1])
def test_target_takes_the_slower_state_in_either_order(order):
    own = xor_result("ptl_xor2_1", [((0, 0), 0.100), ((0, 1), 0.150)][::order])
    kit = xor_result("sky130_fd_sc_hd__xor2_1", [((0, 0), 0.200), ((0, 1), 0.180)][::order])
    kits = [datasheet.Kit(CELLS["sky130_fd_sc_hd__xor2_1"], {"tt": kit}, 8.7584)]
    lines = datasheet.target_section(CELLS["ptl_xor2_1"], kits, {"tt": own})
    table = "\n".join(lines)
    assert "150.0" in table and "200.0" in table and "0.750" in table
    assert "300.0" in table and "400.0" in table


def test_state_label_names_the_other_inputs():
    assert datasheet.side_label(CELLS["ptl_xor2_1"], 0, (0, 1)) == "B = 1"
    assert datasheet.side_label(CELLS["ptl_xor2_1"], 1, (1, 0)) == "A = 1"


def test_point_of_a_missing_state_fails():
    own = xor_result("ptl_xor2_1", [((0, 0), 0.100)])
    with pytest.raises(DatasheetError, match="0 datasheet points"):
        datasheet.point(CELLS["ptl_xor2_1"], own, 0, "5fF", "case", side=(0, 1))


# Transmission-gate mux targets

MUX, MUX_KIT = CELLS["tgmux2_1"], CELLS["sky130_fd_sc_hd__mux2_1"]
MUX_SIDES = {0: ((0, 0, 0), (0, 1, 0)), 1: ((0, 0, 1), (1, 0, 1)), 2: ((0, 1, 0), (1, 0, 0))}
MUX_LEAKAGE = {f"{k:03b}": 0.001 * (k + 1) for k in range(8)}


def mux_result(delays, leakage=None, block=None):
    """Datasheet points of a three-input cell, with delays {(group, side): (rise, fall)} and
    0.1 ns wherever delays gives none; the block point takes block, or else delays."""
    items = []
    for group, states in MUX_SIDES.items():
        for side in states:
            for name, slew, load in POINTS:
                table = block if name == "block" and block is not None else delays
                rise, fall = table.get((group, side), (0.1, 0.1))
                outputs = {"X": {"rise": {"delay": rise, "slew": 0.05, "energy": 0.01},
                                 "fall": {"delay": fall, "slew": 0.05, "energy": 0.01}}}
                items.append({"group": group, "pins": list(MUX.groups[group]),
                              "side": list(side), "name": name, "slew": slew, "load": load,
                              "outputs": outputs})
    return {"datasheet": items, "leakage": {"1e-15": dict(leakage or MUX_LEAKAGE)}}


def mux_targets(own, kit):
    lines = datasheet.target_section(MUX, [datasheet.Kit(MUX_KIT, {"tt": kit}, 11.2608)],
                                     {"tt": own})
    print("\n".join(lines))
    return "\n".join(lines)


def target_row(text, title, point="5 fF, 50 ps"):
    return next(row for row in rows(text, title.split()[0])
                if row[0] == title and row[1] in (point, "DC"))


OWN = {(0, (0, 0, 0)): (0.100, 0.120), (0, (0, 1, 0)): (0.110, 0.090),
       (2, (0, 1, 0)): (0.127, 0.165), (2, (1, 0, 0)): (0.139, 0.186)}
KIT = {(0, (0, 0, 0)): (0.250, 0.240), (0, (0, 1, 0)): (0.260, 0.300),
       (2, (0, 1, 0)): (0.337, 0.310), (2, (1, 0, 0)): (0.320, 0.300)}


@pytest.mark.parametrize("order", [1, -1])
def test_mux_targets_take_the_slower_state_and_edge(order):
    own = mux_result(dict(list(OWN.items())[::order]))
    kit = mux_result(dict(list(KIT.items())[::order]))
    text = mux_targets(own, kit)
    assert target_row(text, "Slower delay from A0")[2:5] == ["120.0 ps", "300.0 ps", "0.400"]
    assert target_row(text, "Slower delay from S")[2:5] == ["186.0 ps", "337.0 ps", "0.552"]
    assert "A1 = 0, S = 0" in text and "A0 = 1, A1 = 0" in text
    assert target_row(text, "Slower delay from S")[5] == "at most 0.55"


@pytest.mark.parametrize("order", [1, -1])
def test_mux_targets_at_the_block_point_take_its_own_slower_state(order):
    block = {(0, (0, 0, 0)): (0.300, 0.120), (0, (0, 1, 0)): (0.110, 0.090),
             (0, (0, 0, 1)): (0.1, 0.1)}
    kit_block = {(0, (0, 0, 0)): (0.250, 0.240), (0, (0, 1, 0)): (0.260, 0.500)}
    own = mux_result(dict(list(OWN.items())[::order]), block=dict(list(block.items())[::order]))
    kit = mux_result(dict(list(KIT.items())[::order]),
                     block=dict(list(kit_block.items())[::order]))
    text = mux_targets(own, kit)
    assert target_row(text, "Slower delay from A0")[2:5] == ["120.0 ps", "300.0 ps", "0.400"]
    row = target_row(text, "Slower delay from A0", "15 fF, 150 ps")
    assert row[2:] == ["300.0 ps", "500.0 ps", "0.600", "at most 0.55", "missed"]
    cases = [line for line in text.splitlines() if "15 fF, 150 ps" in line and "X " in line]
    assert any("X rising with A1 = 0, S = 0" in line and "X falling with A1 = 1, S = 0" in line
               for line in cases)


@pytest.mark.parametrize("share, shown, verdict", [(0.5499, "0.550", "met"),
                                                   (0.5501, "0.550", "missed"),
                                                   (0.552, "0.552", "missed")])
def test_mux_delay_limit(share, shown, verdict):
    own = mux_result({(2, (1, 0, 0)): (0.2 * share, 0.01)})
    kit = mux_result({(2, (1, 0, 0)): (0.2, 0.01)})
    row = target_row(mux_targets(own, kit), "Slower delay from S")
    assert row[4:] == [shown, "at most 0.55", verdict]


@pytest.mark.parametrize("share, verdict", [(4.99, "met"), (5.01, "missed")])
def test_mux_leakage_limit(share, verdict):
    own = mux_result({}, {**MUX_LEAKAGE, "011": 0.01 * share})
    kit = mux_result({}, {**MUX_LEAKAGE, "101": 0.01})
    text = mux_targets(own, kit)
    row = target_row(text, "Worst-state leakage")
    assert row[1:4] == ["DC", f"{datasheet.pw(0.01 * share)} pW", "10.0 pW"]
    assert row[-1] == verdict
    assert "A0 = 0, A1 = 1, S = 1" in text and "A0 = 1, A1 = 0, S = 1" in text


def test_mux_leakage_target_of_a_missing_state_fails():
    own = mux_result({})
    del own["leakage"]["1e-15"]["110"]
    with pytest.raises(DatasheetError, match="no '110'"):
        mux_targets(own, mux_result({}))


def test_mux_target_of_a_missing_state_fails():
    own = mux_result({})
    own["datasheet"] = [item for item in own["datasheet"]
                        if (item["group"], tuple(item["side"])) != (2, (1, 0, 0))
                        or item["name"] != "5fF"]
    with pytest.raises(DatasheetError, match="0 datasheet points for S at 5fF"):
        mux_targets(own, mux_result({}))


# Slowest state and edge

def points_of(delays):
    """5fF points of one input, one a state: [(rise, fall)]."""
    return [{"side": [index], "outputs": {"X": {"rise": {"delay": rise},
                                                "fall": {"delay": fall}}}}
            for index, (rise, fall) in enumerate(delays)]


@pytest.mark.parametrize("delays, side, edge", [
    ([(0.10, 0.20), (0.15, 0.12)], [0], "fall"),
    ([(0.15, 0.12), (0.10, 0.20)], [1], "fall"),
    ([(0.20, 0.10), (0.12, 0.15)], [0], "rise"),
    ([(0.12, 0.15), (0.20, 0.10)], [1], "rise"),
])
def test_slowest_in_every_order(delays, side, edge):
    item, picked, value = datasheet.slowest(MUX, points_of(delays))
    assert (item["side"], picked, value) == (side, edge, 0.20)


@pytest.mark.parametrize("edges, side, value", [(("rise",), [1], 0.15), (("fall",), [0], 0.20)])
def test_slowest_on_one_edge(edges, side, value):
    item, edge, found = datasheet.slowest(MUX, points_of([(0.10, 0.20), (0.15, 0.12)]), edges)
    assert (item["side"], edge, found) == (side, edges[0], value)


def test_slowest_of_no_point_fails():
    with pytest.raises(DatasheetError, match="no datasheet points"):
        datasheet.slowest(MUX, [])


@pytest.mark.parametrize("damage, message", [
    (lambda items: items[1]["outputs"]["X"].pop("fall"), "no fall delay"),
    (lambda items: items[1]["outputs"].pop("X"), "no rise delay"),
    (lambda items: items[0]["outputs"]["X"]["rise"].update(delay="0.3"), "not a number"),
    (lambda items: items[0]["outputs"]["X"]["rise"].update(delay=math.nan), "not a number"),
    (lambda items: items[0]["outputs"]["X"]["rise"].update(delay=None), "not a number"),
], ids=["edge", "output", "text", "nan", "none"])
def test_slowest_refuses_garbled_input(damage, message):
    items = points_of([(0.10, 0.20), (0.15, 0.12)])
    damage(items)
    with pytest.raises(DatasheetError, match=message):
        datasheet.slowest(MUX, items)


def test_slowest_refuses_an_unknown_edge():
    with pytest.raises(DatasheetError, match="'slower' is no output edge"):
        datasheet.slowest(MUX, points_of([(0.1, 0.2)]), ("slower",))


def test_target_on_an_unknown_input_fails(monkeypatch):
    monkeypatch.setitem(datasheet.TARGETS, "tgmux2_1", (("B", "slower", 0.55),))
    with pytest.raises(DatasheetError, match="no input B; its inputs are A0, A1, S"):
        mux_targets(mux_result({}), mux_result({}))


def test_target_on_an_unknown_edge_fails(monkeypatch):
    monkeypatch.setitem(datasheet.TARGETS, "tgmux2_1", (("S", "later", 0.55),))
    with pytest.raises(DatasheetError, match="'later'"):
        mux_targets(mux_result({}), mux_result({}))


# Capacitance reasons

def test_capacitance_miss_without_a_reason_fails(monkeypatch):
    monkeypatch.delitem(datasheet.CAPACITANCE_REASONS, "sg1_nand2_1")
    with pytest.raises(DatasheetError, match="A at tt .* miss the capacitance rule"):
        render("sg1_nand2_1", area=10.0096)


def test_capacitance_miss_gives_its_reason():
    text = " ".join(render("sg1_nand2_1", area=10.0096).split())
    assert "These inputs are over the rule" in text
    assert "The 0.42 um device floor and the double-height wiring put them there" in text


# Threshold choices

MUX_SCHEMATIC = Path("cells") / "tgmux2_1.cdl"
STUDY = CASES / "tgmux2_1_thresholds.csv"


def study(changes=None):
    """The rows of a study of tgmux2_1, with some values changed: {(variant, column): value}."""
    rows = thresholds.read_table(STUDY)
    for (variant, column), value in (changes or {}).items():
        rows[variant][column] = value
    return rows


def group_row(text, label):
    """Devices, threshold and the three figures of one group's row."""
    line = next(line for line in text.splitlines() if line.startswith(label + " "))
    return [cell.strip() for cell in line[len(label):].split("  ") if cell.strip()][:5]


def test_choice_table():
    text = "\n".join(datasheet.choice_section(MUX, MUX_SCHEMATIC, study()))
    print(text)
    assert group_row(text, "input inverter pfets") == ["XMPA0 XMPA1", "HVT", "-3.4%",
                                                          "+0.1%", "3.13"]
    assert group_row(text, "transmission-gate nfets") == ["XMT0N XMT1N", "LVT", "+8.8%",
                                                             "+5.2%", "1.00"]
    assert group_row(text, "output pfets") == ["XMPO0 XMPO1", "HVT", "-0.5%", "+10.8%",
                                                  "2.98"]
    assert len([line for line in text.splitlines() if " XM" in line]) == len(thresholds.GROUPS)


def test_mux_without_a_study_fails():
    with pytest.raises(DatasheetError, match="tgmux2_1 has no threshold study"):
        datasheet.choice_section(MUX, MUX_SCHEMATIC, None)


def test_cell_without_a_required_study_has_no_table():
    assert "sg1_nand2_1" not in thresholds.REQUIRED
    assert datasheet.choice_section(CELLS["sg1_nand2_1"], Path("cells/sg1_nand2_1.cdl")) == []


@pytest.mark.parametrize("entry, message", [
    (study({("gate_n", "devices"): "XMT0N"}), "lists 'XMT0N'"),
    (study({("gate_n", "drawn"): "HVT"}), "studied as HVT and is drawn LVT"),
    (study({("output_p", "lvt_leak_cost"): None}), "not a number"),
    (study({("output_p", "lvt_leak_cost"): 0.0}), "leakage ratio is 0.0"),
    (study({("input_n", "lvt_a0_gain"): math.nan}), "not a number"),
], ids=["devices", "flavour", "empty", "zero", "nan"])
def test_garbled_study_fails(entry, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.choice_section(MUX, MUX_SCHEMATIC, entry)


def test_study_without_a_group_fails():
    rows = study()
    del rows["select_p"]
    with pytest.raises(DatasheetError, match="has no 'select_p'"):
        datasheet.choice_section(MUX, MUX_SCHEMATIC, rows)


def test_group_without_a_reason_fails(monkeypatch):
    monkeypatch.delitem(thresholds.REASONS, "gate_p")
    with pytest.raises(DatasheetError, match="group gate_p has no reason"):
        datasheet.choice_section(MUX, MUX_SCHEMATIC, study())


def test_schematic_of_mixed_thresholds_fails(tmp_path):
    text = MUX_SCHEMATIC.read_text().replace(
        "XMNO1 X M VGND VNB sky130_fd_pr__nfet_01v8_lvt", "XMNO1 X M VGND VNB sky130_fd_pr__nfet_01v8")
    schematic = tmp_path / "tgmux2_1.cdl"
    schematic.write_text(text)
    with pytest.raises(DatasheetError, match="group output_n mixes HVT and LVT"):
        datasheet.choice_section(MUX, schematic, study())


# Transmission-gate mux datasheet

MUX_REASON = "The stand-in netlist of these cases has no wiring on its pins."


def render_mux(monkeypatch, reason=MUX_REASON, entry=None):
    if reason:
        monkeypatch.setitem(datasheet.CAPACITANCE_REASONS, "tgmux2_1", reason)
    return datasheet.write(MUX, {"tt": result("tgmux2_1")}, MUX_KIT,
                           {"tt": result(MUX_KIT.name)}, area=12.512, reference_area=11.2608,
                           schematic=MUX_SCHEMATIC, command="ibsplitvt char tgmux2_1 --corner tt",
                           commit="0000000", study=entry or study())


def test_mux_datasheet_gives_every_state(monkeypatch):
    text = render_mux(monkeypatch)
    sides = {"A0": ("A1 = 0, S = 0", "A1 = 1, S = 0"), "A1": ("A0 = 0, S = 1", "A0 = 1, S = 1"),
             "S": ("A0 = 0, A1 = 1", "A0 = 1, A1 = 0")}
    for pin, states in sides.items():
        for state in states:
            found = [row for row in rows(text, pin) if row[0] == f"{pin} ({state})"]
            loads = [row[1].split(" (")[0] for row in found]
            print(f"{pin} ({state}): {len(found)} rows")

            # Check delay and slew rows at the three loads, fo4 and the block point, both
            # edges, the driven rows of both drivers at both points, and energy
            assert loads.count("1 fF") == loads.count("5 fF") == loads.count("20 fF") == 4
            assert loads.count("fo4") == loads.count("15 fF at 150 ps") == 4
            assert loads.count("5 fF, 50 ps") == loads.count("15 fF, 150 ps") == 4
            assert len(found) == 28
            energy = [row for row in rows(text, "tt") if row[1] == f"{pin} ({state})"]
            assert len(energy) == 1 and len(energy[0]) == 5
    leakage = [row for row in rows(text, "tt") if len(row) == 7 and row[1] in "01"]
    assert [tuple(row[1:4]) for row in leakage] == [tuple(f"{k:03b}") for k in range(8)]
    capacitance = [row for row in rows(text, "tt") if len(row) == 6 and row[1] == row[3]]
    assert [row[1] for row in capacitance] == ["A0", "A1", "S"]


def test_mux_datasheet_renders_without_warnings(monkeypatch):
    core = pytest.importorskip("docutils.core")
    core.publish_doctree(render_mux(monkeypatch), settings_overrides={"halt_level": 2,
                                                                       "report_level": 2})


def test_mux_datasheet_without_a_capacitance_reason_fails(monkeypatch):
    monkeypatch.delitem(datasheet.CAPACITANCE_REASONS, "tgmux2_1", raising=False)
    with pytest.raises(DatasheetError, match="A1 at tt .* miss the capacitance rule"):
        render_mux(monkeypatch, reason=None)


def test_mux_datasheet_within_the_rule_needs_no_reason(monkeypatch):
    monkeypatch.delitem(datasheet.CAPACITANCE_REASONS, "tgmux2_1", raising=False)
    kit = result(MUX_KIT.name)
    own = result("tgmux2_1")
    own["capacitance"] = copy.deepcopy(kit["capacitance"])
    text = datasheet.write(MUX, {"tt": own}, MUX_KIT, {"tt": kit}, area=12.512,
                           reference_area=11.2608, schematic=MUX_SCHEMATIC,
                           command="ibsplitvt char tgmux2_1 --corner tt", commit="0000000",
                           study=study())
    assert "Every input is within the rule at every corner." in " ".join(text.split())


def test_mux_datasheet_without_a_study_fails(monkeypatch):
    monkeypatch.setitem(datasheet.CAPACITANCE_REASONS, "tgmux2_1", MUX_REASON)
    with pytest.raises(DatasheetError, match="tgmux2_1 has no threshold study"):
        datasheet.write(MUX, {"tt": result("tgmux2_1")}, MUX_KIT, {"tt": result(MUX_KIT.name)},
                        area=12.512, reference_area=11.2608, schematic=MUX_SCHEMATIC,
                        command="ibsplitvt char tgmux2_1 --corner tt", commit="0000000")


def test_mux_datasheet_targets_from_the_cases(monkeypatch):
    text = render_mux(monkeypatch)
    own, kit = result("tgmux2_1"), result(MUX_KIT.name)

    def slowest_delay(data, group):
        return max(item["outputs"]["X"][edge]["delay"] for item in data["datasheet"]
                   if item["group"] == group and item["name"] == "5fF"
                   for edge in ("rise", "fall"))

    for pin, group in (("A0", 0), ("S", 2)):
        share = slowest_delay(own, group) / slowest_delay(kit, group)
        row = target_row(text, f"Slower delay from {pin}")
        print(f"{pin}: {row}")
        assert row[4] == datasheet.close(share)
        assert row[-1] == ("met" if share <= 0.55 else "missed")


def test_char_stops_when_the_study_fails(monkeypatch, tmp_path):
    from ibsplitvt.char import run, views

    def failed(*args, **kwargs):
        raise thresholds.StudyError("ngspice exited 1")

    def wrote(*args, **kwargs):
        raise AssertionError("the char stage went on to write views")

    monkeypatch.setattr(views.jobs, "sources", lambda *args: None)
    monkeypatch.setattr(views.drivers, "every", lambda *args: CHOSEN)
    monkeypatch.setattr(views.jobs, "expected", lambda names, corners, *args, **kwargs: {
        (name, corner): "" for name in names for corner in corners})
    monkeypatch.setattr(views.reference, "read", lambda *args: None)
    monkeypatch.setattr(views, "extract", lambda *args: None)
    monkeypatch.setattr(views.jobs, "characterise", lambda *args, **kwargs: [])
    monkeypatch.setattr(views.thresholds, "study", failed)
    monkeypatch.setattr(views, "write_views", wrote)
    with pytest.raises(run.CharError, match="threshold study of tgmux2_1: ngspice exited 1"):
        views.build(["tgmux2_1"], ["tt"], tmp_path / "build", tmp_path / "pdk", "sky130A",
                    "signoff/ibsplitvt.toml", report=lambda line: None)


def test_views_without_a_study_table_fail(tmp_path):
    from ibsplitvt.char import run, views

    with pytest.raises(run.CharError, match="tgmux2_1_thresholds.csv is missing"):
        views.study(tmp_path / "build", "tgmux2_1")
    assert views.study(tmp_path / "build", "sg1_nand2_1") is None


# GDI cell beside two kit cells

GDI, AND2B = CELLS["gdi_f1_1"], CELLS["sky130_fd_sc_hd__and2b_1"]
GDI_SCHEMATIC = CASES / "gdi_f1_1.cdl"
GDI_LEVELS = {"tt": {"margin": 0.251, "current": 0.0488, "netlist": "layout"}}


def render_gdi(own=None, and2b=None, levels=GDI_LEVELS):
    return datasheet.write(GDI, {"tt": own or result("gdi_f1_1")}, CELLS[NAND2_KIT],
                           {"tt": result(NAND2_KIT)}, area=22.5216, reference_area=KIT_AREA,
                           schematic=GDI_SCHEMATIC, command="ibsplitvt char gdi_f1_1 --corner tt",
                           commit="0000000",
                           others=[(AND2B, {"tt": and2b or result(AND2B.name)}, 7.5072)],
                           levels=levels)


def test_gdi_datasheet_places_both_kit_cells():
    text = render_gdi()
    flat = " ".join(text.split())
    print(text)
    assert "sky130_fd_sc_hd__nand2_1's A and B stand beside G and P" in flat
    assert "It has another function (``Y = !(A&B)``)" in flat
    assert "sky130_fd_sc_hd__and2b_1's A_N and B stand beside G and P" in flat
    assert "It has the same function (``X = (!A_N&B)``)" in flat
    own, nand2, and2b = result("gdi_f1_1"), result(NAND2_KIT), result(AND2B.name)

    def mean(figures):
        return datasheet.ff((figures["rise"] + figures["fall"]) / 2)

    pins = [row for row in rows(text, "tt") if row[1] in ("G", "P") and len(row) == 9]
    assert pins[0][:5] == ["tt", "G", mean(own["capacitance"]["G"]), "A",
                           mean(nand2["capacitance"]["A"])]
    assert pins[0][6:8] == ["A_N", mean(and2b["capacitance"]["A_N"])]
    assert pins[1][:3] == ["tt", "P", mean(own["capacitance"]["P"])]


def test_gdi_description_follows_the_schematic():
    flat = " ".join(render_gdi().split())
    assert "Two inverters buffer P, first to PB and then to PS." in flat
    assert "two LVT pfet fingers, 0.42 um wide, with their sources on PS" in flat
    assert "an nfet gated by PB, P's complement, pulls N the rest of the way to VGND" in flat
    assert "so it is no keeper and fights no driver" in flat
    assert "Two inverters, NB and then Y, buffer N onto Y." in flat
    assert "G drives 1.26 um of gate and P 1.65 um" in flat
    assert "half-keeper gated by the first inverter's output held the node low" in flat
    assert "held P at 1.41 V at tt, and Y never rose" in flat
    assert "every pin drives gates only" in flat


def test_gdi_description_with_wider_pfets(tmp_path):
    schematic = tmp_path / "gdi_f1_1.cdl"
    schematic.write_text(GDI_SCHEMATIC.read_text().replace(
        "XMP1 N G PS VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
        "XMP1 N G PS VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
        "XMP2 N G PS VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15"))
    text = " ".join(datasheet.gdi_description(GDI, schematic).split())
    assert "three LVT pfet fingers, 0.42 or 0.84 um wide" in text
    assert "G drives 2.10 um of gate" in text


@pytest.mark.parametrize("old, new, message", [
    ("XMR N PB VGND", "XMR N P VGND", "P don't drive one net"),
    ("XMR N PB VGND VNB sky130_fd_pr__nfet_01v8", "XMR N PB VPWR VPB sky130_fd_pr__pfet_01v8",
     "no one nfet gated by PB restores N"),
    ("XMP1 N G PS", "XMP1 N G P", "don't share one node and one supply"),
    ("XMN N G VGND", "XMN N P VGND", "G does not gate one GDI nfet"),
    ("XMO0 Y NB VGND", "XMO0 Z NB VGND", "the devices gated by NB don't drive one net"),
    ("XMB PB P VGND", "XMB PC P VGND", "the devices gated by P don't drive one net"),
    ("XMS0 PS PB", "XMS0 PS P", "the devices gated by P don't drive one net"),
])
def test_gdi_schematic_that_does_not_read_fails(tmp_path, old, new, message):
    schematic = tmp_path / "gdi_f1_1.cdl"
    text = GDI_SCHEMATIC.read_text()
    assert old in text
    schematic.write_text(text.replace(old, new, 1))
    with pytest.raises(DatasheetError, match=message):
        datasheet.gdi_description(GDI, schematic)


@pytest.mark.parametrize("keeper", ["XMK N NB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                                    "XMK VGND NB N VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                                    "XMK N Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"])
def test_gdi_keeper_is_found_in_either_terminal_order(tmp_path, keeper):
    schematic = tmp_path / "gdi_f1_1.cdl"
    schematic.write_text(GDI_SCHEMATIC.read_text().replace(".ENDS", keeper + "\n.ENDS"))
    assert [entry[0] for entry in datasheet.gdi_nodes(GDI, schematic)["keepers"]] == ["XMK"]
    with pytest.raises(DatasheetError, match="XMK gated after N holds N"):
        datasheet.gdi_description(GDI, schematic)
    text = " ".join(datasheet.levels_section(GDI, {"tt": {}}, GDI_LEVELS, schematic))
    assert "In gdi_f1_1 it cuts XMK." in " ".join(text.split())


def test_gdi_restore_is_no_keeper():
    nodes = datasheet.gdi_nodes(GDI, GDI_SCHEMATIC)
    assert nodes["keepers"] == [] and nodes["restore"][0] == "XMR"
    flat = " ".join(render_gdi().split())
    assert "cuts every keeper, which is a device gated from a node after the GDI node" in flat
    assert "gdi_f1_1 has no keeper, so nothing is cut." in flat
    assert "The restore gated by P's complement is no keeper and stays in." in flat


def test_gdi_leakage_target_against_and2b_only():
    text = render_gdi()
    own = max(result("gdi_f1_1")["leakage"]["1e-15"].values())
    base = max(result(AND2B.name)["leakage"]["1e-15"].values())
    row = target_row(text, "Worst-state leakage")
    print(row)
    assert row[4] == datasheet.close(own / base)
    assert row[-1] == ("met" if own / base <= 5 else "missed")
    assert "Worst-state leakage against" not in text


@pytest.mark.parametrize("margin, verdict", [(0.1999, "missed"), (0.2, "met")])
def test_gdi_margin_limit(margin, verdict):
    text = render_gdi(levels={"tt": {"margin": margin, "current": 0.05, "netlist": "layout"}})
    found = [line.split() for line in text.splitlines() if line.startswith("tt  ")
             and line.split()[1] == f"{margin:.3f}"]
    assert found == [["tt", f"{margin:.3f}", verdict, "0.05"]]


@pytest.mark.parametrize("levels, message", [
    (None, "gdi_f1_1 has no node levels"),
    ({}, "node levels has no 'tt'"),
    ({"tt": {"current": 0.05, "netlist": "layout"}}, "has no 'margin'"),
    ({"tt": {"margin": "0.25", "current": 0.05, "netlist": "layout"}}, "not a number"),
])
def test_gdi_without_levels_fails(levels, message):
    with pytest.raises(DatasheetError, match=message):
        render_gdi(levels=levels)


def diffusion_result():
    """gdi_f1_1's case with P's capacitance taken in both states of G, as a diffusion input's
    is, the greater with G = 0."""
    own = result("gdi_f1_1")
    entry = own["capacitance"]["P"]
    low = {"rise": entry["rise"] / 10, "fall": entry["fall"] / 10}
    own["capacitance"]["P"] = {**entry, "side": [0, 0],
                               "states": {"00": {"rise": entry["rise"], "fall": entry["fall"]},
                                          "10": low}}
    return own


def render_diffusion(monkeypatch, own=None):
    """gdi_f1_1's datasheet with P a diffusion input, as it was before P was buffered."""
    monkeypatch.setitem(datasheet.DIFFUSION, "gdi_f1_1", "P is a diffusion input.")
    cell = dataclasses.replace(GDI, diffusion=("P",))
    return datasheet.write(cell, {"tt": own or diffusion_result()}, CELLS[NAND2_KIT],
                           {"tt": result(NAND2_KIT)}, area=22.5216, reference_area=KIT_AREA,
                           schematic=GDI_SCHEMATIC, command="c", commit="0",
                           others=[(AND2B, {"tt": result(AND2B.name)}, 7.5072)],
                           levels=GDI_LEVELS)


def test_diffusion_input_gives_both_states_and_its_driver_energy(monkeypatch):
    text = render_diffusion(monkeypatch)
    flat = " ".join(text.split())
    own = diffusion_result()
    states = own["capacitance"]["P"]["states"]

    def mean(figures):
        return datasheet.ff((figures["rise"] + figures["fall"]) / 2)

    assert "Diffusion input =============== P is a diffusion input." in flat
    assert (f"{mean(states['00'])} fF with G = 0 against {mean(states['10'])} fF with G = 1 "
            "at tt") in flat
    assert "The charge that P takes from its driver is not in this figure" in flat
    kit = result(AND2B.name)
    item = [entry for entry in own["datasheet"] if entry["group"] == 1
            and entry["name"] == "5fF"][0]
    kit_item = [entry for entry in kit["datasheet"] if entry["group"] == 1
                and entry["name"] == "5fF"][0]
    value = datasheet.input_energy(GDI, item) + states["00"]["rise"] * own["vdd"] ** 2
    base = (datasheet.input_energy(AND2B, kit_item)
            + kit["capacitance"]["B"]["rise"] * kit["vdd"] ** 2)
    row = [line.split() for line in text.splitlines()
           if line.split()[:2] == ["tt", "P"] and len(line.split()) == 7][-1]
    assert row[2] == datasheet.fj(value) and row[5] == datasheet.fj(base)
    assert row[6] == datasheet.times(value / base)


def test_gdi_has_no_diffusion_section():
    flat = " ".join(render_gdi().split())
    assert GDI.diffusion == ()
    assert "Diffusion input ===" not in flat and "is a diffusion input, so" not in flat
    assert "Cell with driver" not in flat


def test_diffusion_input_without_a_note_fails(monkeypatch):
    cell = dataclasses.replace(GDI, diffusion=("P",))
    with pytest.raises(DatasheetError, match="has a diffusion input and no note"):
        datasheet.write(cell, {"tt": diffusion_result()}, CELLS[NAND2_KIT],
                        {"tt": result(NAND2_KIT)}, area=22.5, reference_area=KIT_AREA,
                        schematic=GDI_SCHEMATIC, command="c", commit="0",
                        others=[(AND2B, {"tt": result(AND2B.name)}, 7.5072)],
                        levels=GDI_LEVELS)


@pytest.mark.parametrize("damage, message", [
    (lambda entry: entry.pop("states"), "no 'states'"),
    (lambda entry: entry["states"].pop("10"), "not taken in every state"),
    (lambda entry: entry.update(side=[1, 0]), "not the greater"),
    (lambda entry: entry.update(side=[1, 1]), "was not measured"),
    (lambda entry: entry["states"]["10"].update(fall=None), "not a number"),
    (lambda entry: entry["states"]["00"].pop("rise"), "no 'rise'"),
])
def test_garbled_diffusion_states_fail(monkeypatch, damage, message):
    own = diffusion_result()
    damage(own["capacitance"]["P"])
    with pytest.raises(DatasheetError, match=message):
        render_diffusion(monkeypatch, own)


def test_gdi_capacitance_reasons_follow_the_schematic():
    text = " ".join((datasheet.gdi_gate_reason(GDI, GDI_SCHEMATIC) + " "
                     + datasheet.gdi_p_reason(GDI, GDI_SCHEMATIC)).split())
    assert "G drives only the GDI nfet and two LVT pfet fingers, 1.26 um of gate" in text
    assert "P drives only the first inverter of its buffer, 1.65 um of gate" in text


@pytest.mark.parametrize("pin, other", [("G", "P"), ("P", "G")])
def test_gdi_miss_gives_the_reason_of_its_own_input(pin, other):
    own = result("gdi_f1_1")
    nand2 = result(NAND2_KIT)
    own["capacitance"][pin] = {edge: 2 * value for edge, value in
                               nand2["capacitance"]["A" if pin == "G" else "B"].items()}
    own["capacitance"][other] = copy.deepcopy(nand2["capacitance"]["B" if pin == "G" else "A"])
    flat = " ".join(render_gdi(own=own).split())
    assert f"These inputs are over the rule: {pin} at tt" in flat
    assert f"{pin} drives only" in flat and f"{other} drives only" not in flat


def test_gdi_miss_without_its_own_reason_fails(monkeypatch):
    monkeypatch.setitem(datasheet.CAPACITANCE_REASONS, "gdi_f1_1",
                        {"G": datasheet.gdi_gate_reason})
    own = result("gdi_f1_1")
    own["capacitance"]["P"] = {"rise": 0.02, "fall": 0.02}
    with pytest.raises(DatasheetError, match=r"P at tt \(20.00 fF.* miss the capacitance rule"):
        render_gdi(own=own)


def test_gdi_kit_cell_without_the_corner_fails():
    with pytest.raises(DatasheetError, match="sky130_fd_sc_hd__and2b_1 has no results at tt"):
        datasheet.write(GDI, {"tt": result("gdi_f1_1")}, CELLS[NAND2_KIT],
                        {"tt": result(NAND2_KIT)}, area=22.5, reference_area=KIT_AREA,
                        schematic=GDI_SCHEMATIC, command="c", commit="0",
                        others=[(AND2B, {}, 7.5072)], levels=GDI_LEVELS)


def test_gdi_datasheet_renders_without_warnings():
    core = pytest.importorskip("docutils.core")
    core.publish_doctree(render_gdi(), settings_overrides={"halt_level": 2, "report_level": 2})


def test_same_function():
    assert datasheet.same_function(GDI, AND2B)
    assert not datasheet.same_function(GDI, CELLS[NAND2_KIT])
    assert not datasheet.same_function(MUX, CELLS[NAND2_KIT])


def test_char_extracts_both_kit_cells_and_measures_the_levels(monkeypatch, tmp_path):
    from ibsplitvt.char import views

    calls = []
    monkeypatch.setattr(views.jobs, "sources", lambda *args: None)
    monkeypatch.setattr(views.drivers, "every", lambda *args: CHOSEN)
    monkeypatch.setattr(views.jobs, "expected", lambda names, corners, *args, chosen: {
        (name, corner): f"{name} {corner}" for name in names for corner in corners
        if chosen == CHOSEN})
    monkeypatch.setattr(views.jobs, "code_digest", lambda: "code")
    monkeypatch.setattr(views, "extract", lambda names, *args: calls.append(("extract", names)))
    monkeypatch.setattr(views.reference, "read", lambda name, corner, wanted: calls.append(
        ("reference", name, corner, wanted)))
    monkeypatch.setattr(views.jobs, "characterise", lambda names, *args, chosen, **kwargs:
                        calls.append(("char", names, chosen)))
    monkeypatch.setattr(views.levels, "measure",
                        lambda names, corners, *args: calls.append(("levels", names, corners)))
    monkeypatch.setattr(views, "write_views", lambda names, *args: calls.append(("views", names)))
    views.build(["gdi_f1_1"], ["tt", "ss"], tmp_path / "build", tmp_path / "pdk", "sky130A",
                "signoff/ibsplitvt.toml", report=lambda line: None)
    print(calls)

    # Check what runs and what is read
    assert calls == [("extract", [AND2B.name, NAND2_KIT, "sky130_fd_sc_hd__inv_2",
                                  "sky130_fd_sc_hd__a2111oi_0"]),
                     *[("reference", name, corner, ("code", f"{name} {corner}"))
                       for name in (AND2B.name, NAND2_KIT) for corner in ("tt", "ss")],
                     ("char", ["gdi_f1_1"], CHOSEN),
                     ("levels", ["gdi_f1_1"], ["tt", "ss"]), ("views", ["gdi_f1_1"])]


def test_views_without_levels_fail(tmp_path):
    from ibsplitvt.char import levels, run

    with pytest.raises(run.CharError, match="values.csv is missing"):
        levels.read(levels.table(tmp_path / "build"), "gdi_f1_1", ["tt"])


# Driven delay

def driven_delay(data, group, name, edge, side=None):
    item = next(item for item in data["datasheet"]
                if item["group"] == group and item["name"] == name
                and (side is None or item["side"] == list(side)))
    return item["outputs"][next(iter(item["outputs"]))][edge]["delay"]


def table_rows(text, title):
    """Filled cells of the rows of the table with a title."""
    lines = text.splitlines()
    start = lines.index(f".. table:: {title}")
    rules = [index for index in range(start, len(lines)) if lines[index].strip().startswith("=")]
    body = lines[rules[1] + 1:rules[2]]
    return [[cell.strip() for cell in line.split("  ") if cell.strip()] for line in body]


@pytest.mark.parametrize("role, driver", [("driven", "inv_2"), ("weakest", "a2111oi_0")])
def test_driven_rows_are_cell_over_kit(role, driver):
    text = render("sg1_nand2_1", area=10.0096)
    own, kit = result("sg1_nand2_1"), result(NAND2_KIT)
    found = table_rows(text, f"Driven delay behind {driver} at tt (ps)")
    for name, title in ((f"{role}_5fF", "5 fF, 50 ps"), (f"{role}_block", "15 fF, 150 ps")):
        for edge in ("rise", "fall"):
            value, base = driven_delay(own, 0, name, edge), driven_delay(kit, 0, name, edge)
            row = next(row for row in found if row[:3] == ["A", title, edge])
            assert row[3:] == [datasheet.ps(value), datasheet.ps(base),
                               datasheet.times(value / base)]


def test_datasheet_names_the_second_driver_and_why():
    flat = " ".join(render("sg1_nand2_1", area=10.0096).split())
    weakest = result("sg1_nand2_1")["drivers"]["weakest"]
    held = [f"{pin} = {level}" for pin, level in weakest["held"].items()]
    held = ", ".join(held[:-1]) + " and " + held[-1]
    assert (f"The second driver is {weakest['cell']}'s {weakest['pin']}, switched from "
            f"{weakest['related']} with {held}.") in flat
    assert "It is the weakest rising output that the flow may place." in flat
    assert (f"{weakest['kohm']:.1f} kohm, of every kit cell outside the sky130hd platform's "
            "DONT_USE_CELLS") in flat
    assert "The first driver is sky130_fd_sc_hd__inv_2" in flat


@pytest.mark.parametrize("role, driver", [("driven", "inv_2"), ("weakest", "a2111oi_0")])
def test_driven_summary_takes_each_cells_slowest_state_and_edge(monkeypatch, role, driver):
    text = render_mux(monkeypatch)
    own, kit = result("tgmux2_1"), result(MUX_KIT.name)
    for name, title in ((f"{role}_5fF", "5 fF, 50 ps"), (f"{role}_block", "15 fF, 150 ps")):
        value = max(driven_delay(own, 0, name, edge, side) for edge in ("rise", "fall")
                    for side in ((0, 0, 0), (0, 1, 0)))
        base = max(driven_delay(kit, 0, name, edge, side) for edge in ("rise", "fall")
                   for side in ((0, 0, 0), (0, 1, 0)))
        row = next(row for row in rows(text, "tt") if row[1:4] == [driver, "A0", title])
        assert row[4:] == [datasheet.ps(value), datasheet.ps(base), datasheet.close(value / base)]


def stuck_result(stuck=True):
    """sg1_nand2_1's case with Y not rising behind the second driver at 5 fF from B."""
    own = result("sg1_nand2_1")
    item = next(item for item in own["datasheet"]
                if item["name"] == "weakest_5fF" and item["group"] == 1)
    item["outputs"]["Y"]["rise"] = {"delay": None, "slew": None, "energy": None}
    if stuck:
        item["stuck"] = {"fall": {"pin": [1.8, 1.05], "outputs": {"Y": [0.0, 0.02]}}}
    return own


def test_driven_point_where_the_cell_did_not_switch_says_so():
    text = render("sg1_nand2_1", results={"tt": stuck_result()}, area=10.0096)
    flat = " ".join(text.split())
    row = next(row for row in rows(text, "tt") if row[1:4] == ["a2111oi_0", "B falling (A = 1)",
                                                               "5 fF, 50 ps"])
    assert row[4:] == ["1.80 to 1.05", "Y at 0.02"]
    assert "sg1_nand2_1 must not be driven by a cell as weak as a2111oi_0." in flat
    weak = table_rows(text, "Driven delay behind a2111oi_0 at tt (ps)")
    assert next(row for row in weak if row[:3] == ["B", "5 fF, 50 ps", "rise"])[3] == "no edge"
    summary = [row for row in rows(text, "tt") if row[1:4] == ["a2111oi_0", "B", "5 fF, 50 ps"]]
    assert summary[0][4] == "no edge" and summary[0][6] == "-"
    assert [row for row in rows(text, "tt") if row[1:4] == ["inv_2", "B", "5 fF, 50 ps"]][0][4] \
        != "no edge"


def test_driven_point_without_figures_or_a_reason_fails():
    with pytest.raises(DatasheetError, match="does not say that the cell did not switch"):
        render("sg1_nand2_1", results={"tt": stuck_result(stuck=False)}, area=10.0096)


@pytest.mark.parametrize("damage, message", [
    (lambda data: data.pop("drivers"), "no 'drivers'"),
    (lambda data: data["drivers"].pop("weakest"), "no 'weakest'"),
    (lambda data: data["drivers"]["weakest"].pop("kohm"), "kohm is not a number"),
    (lambda data: data["drivers"]["weakest"].update(held=[0, 0]), "held inputs are no table"),
    (lambda data: data["drivers"]["weakest"].pop("related"), "no 'related'"),
], ids=["drivers", "role", "kohm", "held", "related"])
def test_missing_or_garbled_driver_fails(damage, message):
    own, kit = result("sg1_nand2_1"), result(NAND2_KIT)
    damage(own)
    damage(kit)
    with pytest.raises(DatasheetError, match=message):
        render("sg1_nand2_1", results={"tt": own}, references={"tt": kit}, area=10.0096)


@pytest.mark.parametrize("key, value", [("cell", "sky130_fd_sc_hd__o311ai_0"), ("related", "A1"),
                                        ("held", {"A1": 1, "A2": 0, "C1": 0, "D1": 0})])
def test_kit_cell_behind_another_driver_fails(key, value):
    kit = result(NAND2_KIT)
    kit["drivers"]["weakest"][key] = value
    with pytest.raises(DatasheetError, match="as weakest, and the others by"):
        render("sg1_nand2_1", references={"tt": kit}, area=10.0096)


def test_missing_figures_at_an_ideal_point_fail():
    own = result("sg1_nand2_1")
    next(item for item in own["datasheet"] if item["name"] == "block")["outputs"]["Y"]["rise"] = \
        {"delay": None, "slew": None, "energy": None}
    with pytest.raises(DatasheetError, match="A at block Y rise has no figures"):
        render("sg1_nand2_1", results={"tt": own}, area=10.0096)


@pytest.mark.parametrize("name", ["driven_block", "weakest_block"])
@pytest.mark.parametrize("key, value, message", [("slew", 0.05, "not 0.15 ns"),
                                                 ("load", 0.005, "not 0.015 pF")])
def test_block_point_at_another_slew_or_load_fails(name, key, value, message):
    own = result("sg1_nand2_1")
    next(item for item in own["datasheet"] if item["name"] == name)[key] = value
    with pytest.raises(DatasheetError, match=message):
        render("sg1_nand2_1", results={"tt": own}, area=10.0096)


def test_datasheet_gives_the_slew_definition_and_cites_the_guide():
    flat = " ".join(render("sg1_nand2_1", area=10.0096).split())
    assert "Input and output slews in every table are taken from 20% to 80% of the supply" in flat
    assert "ibsplitvt design guide, section \"Reading a datasheet\"" in flat
    assert "architecture" not in flat


@pytest.mark.parametrize("figures, value", [({"Y_F": 0.08, "Y_R": 0.05}, 0.08),
                                            ({"Y_F": 0.05, "Y_R": 0.08}, 0.08),
                                            ({"Y_F": None, "Y_R": 0.08}, None),
                                            ({"Y_F": 0.08, "Y_R": None}, None)])
def test_slower_delay_in_both_orders_and_without_an_edge(figures, value):
    assert datasheet.slower_delay(figures) == value


# GDI targets against and2b_1

GDI_SIDES = {0: (0, 1), 1: (0, 0)}
GDI_POINTS = (("5fF", 0.05, 0.005), ("block", 0.15, 0.015), ("driven_5fF", 0.05, 0.005),
              ("driven_block", 0.15, 0.015))
INV2_DRIVER = {"cell": "sky130_fd_sc_hd__inv_2", "pin": "Y", "related": "A", "held": {},
               "inverting": True, "kohm": None}


def gdi_result(name, delays, energy=0.01, leakage=None):
    """Points of a two-input cell with delays {(group, point name): (rise, fall)}, 0.1 ns
    wherever delays gives none, and None for an edge that did not happen."""
    items = []
    output = "Y" if name == "gdi_f1_1" else "X"
    for group, side in GDI_SIDES.items():
        for point_name, slew, load in GDI_POINTS:
            rise, fall = delays.get((group, point_name), (0.1, 0.1))
            outputs = {output: {edge: ({"delay": None, "slew": None, "energy": None}
                                       if value is None else
                                       {"delay": value, "slew": 0.05, "energy": energy})
                                for edge, value in (("rise", rise), ("fall", fall))}}
            item = {"group": group, "pins": [CELLS[name].groups[group][0]], "side": list(side),
                    "name": point_name, "slew": slew, "load": load, "outputs": outputs}
            if None in (rise, fall):
                item["stuck"] = {"rise": {"pin": [0.0, 1.41], "outputs": {output: [0.0, 0.0]}}}
            items.append(item)
    states = leakage or {"00": 0.001, "01": 0.002, "10": 0.003, "11": 0.004}
    return {"datasheet": items, "leakage": {"1e-15": states},
            "drivers": {"driven": INV2_DRIVER}}


def gdi_targets(own, and2b, nand2=None):
    kits = [datasheet.Kit(CELLS[NAND2_KIT], {"tt": nand2 or gdi_result(NAND2_KIT, {})}, 3.75),
            datasheet.Kit(AND2B, {"tt": and2b}, 7.5)]
    text = "\n".join(datasheet.target_section(GDI, kits, {"tt": own}))
    print(text)
    return text


@pytest.mark.parametrize("group, name, limit", [(0, "G", 0.85), (1, "P", 1.3)])
@pytest.mark.parametrize("point_name, title", [
    ("5fF", "5 fF, 50 ps"), ("block", "15 fF, 150 ps"),
    ("driven_5fF", "5 fF, 50 ps, behind inv_2"), ("driven_block", "15 fF, 150 ps, behind inv_2")])
@pytest.mark.parametrize("share, verdict", [(-0.0001, "met"), (0.0001, "missed")])
def test_gdi_delay_targets_just_inside_and_past_each_limit(group, name, limit, point_name,
                                                           title, share, verdict):
    own = gdi_result("gdi_f1_1", {(group, point_name): (0.2 * (limit + share), 0.01)})
    and2b = gdi_result(AND2B.name, {(group, point_name): (0.01, 0.2)})
    row = target_row(gdi_targets(own, and2b), f"Slower delay from {name}", title)
    assert row[2:4] == [f"{datasheet.ps(0.2 * (limit + share))} ps", "200.0 ps"]
    assert row[5:] == [f"at most {datasheet.times(limit)}", verdict]


@pytest.mark.parametrize("order", [1, -1])
def test_gdi_targets_take_and2b_not_nand2(order):
    delays = [((0, "5fF"), (0.150, 0.100)), ((1, "5fF"), (0.100, 0.200))][::order]
    own = gdi_result("gdi_f1_1", dict(delays))
    and2b = gdi_result(AND2B.name, {(0, "5fF"): (0.100, 0.200), (1, "5fF"): (0.150, 0.160)})
    nand2 = gdi_result(NAND2_KIT, {(0, "5fF"): (0.050, 0.050), (1, "5fF"): (0.050, 0.050)})
    text = gdi_targets(own, and2b, nand2)
    assert target_row(text, "Slower delay from G")[2:5] == ["150.0 ps", "200.0 ps", "0.750"]
    assert target_row(text, "Slower delay from P")[2:5] == ["200.0 ps", "160.0 ps", "1.250"]
    assert "held against sky130_fd_sc_hd__and2b_1, the kit cell of the same function" in " ".join(
        text.split())
    assert "Worst-state leakage against" not in text


def test_gdi_target_behind_the_driver_without_an_edge_is_missed():
    own = gdi_result("gdi_f1_1", {(1, "driven_5fF"): (None, 0.05)})
    text = gdi_targets(own, gdi_result(AND2B.name, {}))
    row = target_row(text, "Slower delay from P", "5 fF, 50 ps, behind inv_2")
    assert row[2:] == ["no edge", "100.0 ps", "-", "at most 1.30", "missed"]
    assert target_row(text, "Slower delay from P")[-1] == "met"


def test_gdi_target_behind_another_driver_than_the_kit_cell_fails():
    and2b = gdi_result(AND2B.name, {})
    and2b["drivers"] = {"driven": {**INV2_DRIVER, "cell": "sky130_fd_sc_hd__inv_1"}}
    with pytest.raises(DatasheetError, match="driven by sky130_fd_sc_hd__inv_1"):
        gdi_targets(gdi_result("gdi_f1_1", {}), and2b)


@pytest.mark.parametrize("share, verdict", [(1.2999, "met"), (1.3001, "missed")])
def test_gdi_energy_target_just_inside_and_past_its_limit(share, verdict):
    own = gdi_result("gdi_f1_1", {}, energy=0.01 * share)
    text = gdi_targets(own, gdi_result(AND2B.name, {}), gdi_result(NAND2_KIT, {}, 0.001))
    for name in ("G", "P"):
        row = target_row(text, f"Energy of {name}")
        assert row[2:] == [f"{datasheet.fj(0.02 * share)} fJ", "20.00 fJ",
                           datasheet.close(share), "at most 1.30", verdict]


@pytest.mark.parametrize("share, verdict", [(4.99, "met"), (5.01, "missed")])
def test_gdi_leakage_target_just_inside_and_past_its_limit(share, verdict):
    own = gdi_result("gdi_f1_1", {}, leakage={"00": 0.001, "01": 0.01 * share, "10": 0.002,
                                              "11": 0.003})
    and2b = gdi_result(AND2B.name, {}, leakage={"00": 0.001, "01": 0.002, "10": 0.01,
                                                "11": 0.003})
    row = target_row(gdi_targets(own, and2b), "Worst-state leakage")
    assert row[2:4] == [f"{datasheet.pw(0.01 * share)} pW", "10.0 pW"]
    assert row[-1] == verdict


def test_target_kit_missing_fails(monkeypatch):
    monkeypatch.setitem(datasheet.TARGET_KIT, "gdi_f1_1", "sky130_fd_sc_hd__and2b_2")
    with pytest.raises(DatasheetError, match="held against sky130_fd_sc_hd__and2b_2"):
        gdi_targets(gdi_result("gdi_f1_1", {}), gdi_result(AND2B.name, {}))
