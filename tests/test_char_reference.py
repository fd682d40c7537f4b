"""Kit reference data: reading, checking and the staleness comparison, without ngspice"""

import copy
import json

import pytest

from ibsplitvt.char import reference
from ibsplitvt.char.run import CharError

NAND2 = "sky130_fd_sc_hd__nand2_1"


def result(name=NAND2, corner="tt"):
    """A small result with the keys that the reference check reads."""
    table = [[0.01 * (i + j + 1) for j in range(7)] for i in range(7)]
    return {"written_by": "ibsplitvt char --reference", "code_digest": "code", "digest": "all",
            "cell": name, "corner": corner, "slews": [0.01] * 7, "loads": [0.001] * 7,
            "arcs": [{"output": "Y", "group": 0, "pins": ["A"], "side": [0, 1],
                      "tables": {edge: {kind: copy.deepcopy(table)
                                        for kind in ("delay", "slew", "energy")}
                                 for edge in ("rise", "fall")}}],
            "leakage": {"1e-15": {"00": 0.001, "01": 0.004, "10": 0.002, "11": 0.003}},
            "capacitance": {"A": {"rise": 0.0024, "fall": 0.0026},
                            "B": {"rise": 0.0022, "fall": 0.0023}},
            "datasheet": [driven(side) for side in ([0, 0], [0, 1])]}


def driven(side, delay=None):
    """A driven point of input A whose rising delay tells the side states apart."""
    rise = delay if delay is not None else 0.1 + side[1] / 10
    return {"group": 0, "side": side, "name": "driven_5fF", "slew": 0.05, "load": 0.005,
            "outputs": {"Y": {"rise": {"delay": rise}, "fall": {"delay": 0.09}}}}


def write(root, data, name=NAND2, corner="tt"):
    path = reference.path(name, corner, root)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


# Kit cells

def test_kit_cells_are_every_comparison_cell():
    assert reference.kit_cells() == ["sky130_fd_sc_hd__and2b_1", "sky130_fd_sc_hd__mux2_1",
                                     NAND2, "sky130_fd_sc_hd__xor2_1"]


def test_path_under_doc():
    assert reference.path(NAND2, "ss", "/root").as_posix() == \
        f"/root/doc/cells/reference/ss/{NAND2}.json"


# Reading

def test_read_checks_both_digests(tmp_path):
    write(tmp_path, result())
    assert reference.read(NAND2, "tt", ("code", "all"), tmp_path)["cell"] == NAND2


@pytest.mark.parametrize("wanted, message", [
    (("other code", "all"), "another version of the characteriser's deck and measurement code"),
    (("code", "other"), "another netlist, models or settings"),
])
def test_read_refuses_stale_data(tmp_path, wanted, message):
    write(tmp_path, result())
    with pytest.raises(CharError, match=f"{message}; run ibsplitvt char --reference, then "
                                        "make views"):
        reference.read(NAND2, "tt", wanted, tmp_path)


def test_read_missing(tmp_path):
    with pytest.raises(CharError, match="is missing; run ibsplitvt char --reference"):
        reference.read(NAND2, "tt", root=tmp_path)


def test_read_truncated(tmp_path):
    path = write(tmp_path, result())
    path.write_text(path.read_text()[:50])
    with pytest.raises(CharError, match="can't be read"):
        reference.read(NAND2, "tt", root=tmp_path)


@pytest.mark.parametrize("name, corner", [("sky130_fd_sc_hd__xor2_1", "tt"), (NAND2, "ss")])
def test_read_another_cell_or_corner(tmp_path, name, corner):
    write(tmp_path, result(name, corner))
    with pytest.raises(CharError, match=f"not the result of {NAND2} at tt"):
        reference.read(NAND2, "tt", root=tmp_path)


# Figures of the check

def test_figures_of_one_point():
    found = reference.figures(result(), "here")
    assert found == pytest.approx({"delay": 0.07, "slew": 0.07, "energy": 0.07,
                                   "leakage": 0.004, "capacitance": 0.0025, "driven": 0.2})


def test_driven_figure_is_of_the_first_arcs_state():
    data = result()
    data["datasheet"].reverse()
    assert reference.figures(data, "here")["driven"] == pytest.approx(0.2)


@pytest.mark.parametrize("states, worst", [({"00": 0.001, "11": 0.005}, 0.005),
                                           ({"00": 0.005, "11": 0.001}, 0.005)])
def test_figures_take_the_worst_leakage_in_both_orders(states, worst):
    data = result()
    data["leakage"]["1e-15"] = states
    assert reference.figures(data, "here")["leakage"] == worst


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("arcs"), "no first arc or index"),
    (lambda data: data.update({"slews": [0.01] * 3}), "no first arc or index"),
    (lambda data: data["arcs"][0]["tables"]["rise"].pop("energy"), "lacks a table"),
    (lambda data: data["leakage"].update({"1e-15": {}}), "has no leakage states"),
    (lambda data: data["leakage"]["1e-15"].update({"00": "low"}), "'low' is not a number"),
    (lambda data: data["capacitance"]["A"].update({"rise": None}), "None is not a number"),
    (lambda data: data.pop("datasheet"), "has no datasheet points"),
    (lambda data: data["datasheet"].pop(), "0 driven_5fF points of the first arc"),
    (lambda data: data["datasheet"].append(driven([0, 1])), "2 driven_5fF points"),
    (lambda data: data["datasheet"][1]["outputs"]["Y"].pop("rise"), "lacks a table"),
    (lambda data: data["datasheet"][1]["outputs"]["Y"]["rise"].update({"delay": "x"}),
     "'x' is not a number"),
])
def test_figures_refuse_garbled_data(change, message):
    data = result()
    change(data)
    with pytest.raises(CharError, match=message):
        reference.figures(data, "here")


# Staleness

FIGURES = {"delay": 0.05, "slew": 0.03, "energy": 0.01, "leakage": 0.004, "capacitance": 0.0025,
           "driven": 0.08}


def test_equal_figures_are_not_stale():
    assert reference.stale(FIGURES, dict(FIGURES)) == []


@pytest.mark.parametrize("kind", reference.KINDS)
@pytest.mark.parametrize("share", [1.0101, 0.9899])
def test_just_past_the_limit_is_stale(kind, share):
    fresh = {**FIGURES, kind: FIGURES[kind] * share}
    misses = reference.stale(FIGURES, fresh)
    assert len(misses) == 1 and misses[0].startswith(f"{kind}: committed")


@pytest.mark.parametrize("share", [1.0099, 0.9901])
def test_just_inside_the_limit_is_fresh(share):
    fresh = {kind: value * share for kind, value in FIGURES.items()}
    assert reference.stale(FIGURES, fresh) == []


def test_energy_two_percent_off_is_stale():
    committed = {**FIGURES, "energy": FIGURES["energy"] * 1.02}
    assert [line.split(":")[0] for line in reference.stale(committed, FIGURES)] == ["energy"]


@pytest.mark.parametrize("fresh, message", [
    ({key: value for key, value in FIGURES.items() if key != "slew"}, "no slew figure"),
    ({**FIGURES, "delay": float("nan")}, "not a number"),
    ({**FIGURES, "leakage": "4 pW"}, "not a number"),
])
def test_staleness_refuses_garbled_figures(fresh, message):
    with pytest.raises(CharError, match=message):
        reference.stale(FIGURES, fresh)


def test_staleness_refuses_a_zero_figure():
    with pytest.raises(CharError, match="committed energy is 0"):
        reference.stale({**FIGURES, "energy": 0.0}, FIGURES)
