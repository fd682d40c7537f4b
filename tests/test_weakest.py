"""Weakest kit output"""

from pathlib import Path

import pytest

from ibsplitvt.char import weakest
from ibsplitvt.char.weakest import WeakestError

CASES = Path(__file__).resolve().parent / "cases" / "weakest"
TWO_CELLS = (CASES / "two_cells.lib").read_text()

HEADER = """library ("nokit__tt") {
    time_unit : "%s";
    capacitive_load_unit (1.0, "%s");
    lu_table_template ("del_2_3") {
        variable_1 : "%s";
        variable_2 : "%s";
        index_1 ("1, 2");
        index_2 ("1, 2, 3");
    }
"""

INVERTER = """    cell ("%s") {
        %s
        pin ("A") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise ("del_2_3") {
                    index_1 ("%s");
                    index_2 ("%s");
                    values (%s);
                }
            }
        }
    }
"""


def inverter(name, kohm, extra="", load_first=False, unit=1.0):
    """An inverter whose table rises by kohm over its loads; unit 1000 writes ps and fF."""
    loads = [0.001, 0.002, 0.004]
    slews = [0.01, 1.5]
    table = [[(0.02 + 0.1 * row + kohm * load) * unit for load in loads] for row in range(2)]
    first, second = slews, loads
    if load_first:
        table = [list(line) for line in zip(*table)]
        first, second = loads, slews
    indexes = [", ".join(f"{value * unit:g}" for value in index) for index in (first, second)]
    values = ", ".join('"' + ", ".join(f"{value:.6g}" for value in line) + '"' for line in table)
    return INVERTER % (name, extra, *indexes, values)


def library(*cells, time="1ns", load="pf", load_first=False):
    variables = ("total_output_net_capacitance", "input_net_transition") if load_first \
        else ("input_net_transition", "total_output_net_capacitance")
    return HEADER % (time, load, *variables) + "".join(cells) + "}\n"


def test_reads_every_output_greatest_first():
    found = weakest.read(TWO_CELLS)
    print(found)
    assert [(output.cell, output.pin, output.related) for output in found] == [
        ("nokit__nor2_0", "Y", "A"), ("nokit__inv_1", "Y", "A")]
    assert found[0].kohm == pytest.approx(30.0)
    assert found[0].held == ({"B": 0},)
    assert found[1].kohm == pytest.approx(11.0)
    assert found[1].held == ({},)
    assert [output.function for output in found] == ["(!A&!B)", "(!A)"]


@pytest.mark.parametrize("order", [("weak", "strong"), ("strong", "weak")])
def test_greatest_of_two_cells_in_either_order(order):
    cells = {"weak": inverter("nokit__inv_weak", 40.0), "strong": inverter("nokit__inv_strong", 39.0)}
    output = weakest.weakest(library(*(cells[name] for name in order)))
    print(order, output)
    assert output.cell == "nokit__inv_weak"
    assert output.kohm == pytest.approx(40.0)


@pytest.mark.parametrize("slower", ["A", "B"])
def test_slowest_arc_of_a_pin_in_either_order(slower):
    text = TWO_CELLS
    if slower == "B":
        text = text.replace('related_pin : "A"', 'related_pin : "swap"')
        text = text.replace('related_pin : "B"', 'related_pin : "A"')
        text = text.replace('related_pin : "swap"', 'related_pin : "B"')
    output = weakest.weakest(text)
    assert (output.related, output.held) == (slower, ({"AB".replace(slower, ""): 0},))


def test_units_and_axis_order_are_read():
    plain = weakest.weakest(library(inverter("nokit__inv_1", 12.5)))
    scaled = weakest.weakest(library(inverter("nokit__inv_1", 12.5, unit=1000.0), time="1ps", load="ff"))
    swapped = weakest.weakest(library(inverter("nokit__inv_1", 12.5, load_first=True), load_first=True))
    print(plain.kohm, scaled.kohm, swapped.kohm)
    assert plain.kohm == pytest.approx(12.5)
    assert scaled.kohm == pytest.approx(12.5)
    assert swapped.kohm == pytest.approx(12.5)


def test_held_states_of_an_or_of_ands():
    function = "(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)"
    inputs = {"A1", "A2", "B1", "C1", "D1"}
    assert weakest.sensitising(function, "A2", inputs) == ({"A1": 1, "B1": 0, "C1": 0, "D1": 0},)
    assert len(weakest.sensitising(function, "B1", inputs)) == 3
    assert weakest.sensitising("IQ", "CLK", inputs | {"CLK"}) == ()


def test_table_cut_short_is_refused():
    text = TWO_CELLS.replace('"0.150, 0.180, 0.240"', '"0.150, 0.180"')
    with pytest.raises(WeakestError, match="5 values for an index of 2 by 3"):
        weakest.read(text)


def test_cell_without_output_is_refused():
    cell = """    cell ("nokit__sink_1") {
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
    }
"""
    with pytest.raises(WeakestError, match="nokit__sink_1 has no output pin"):
        weakest.read(library(inverter("nokit__inv_1", 5.0), cell))


def test_garbled_text_is_refused():
    with pytest.raises(WeakestError, match="does not parse"):
        weakest.read(TWO_CELLS[:-40])
    with pytest.raises(WeakestError, match="does not parse"):
        weakest.read("cell (x) { }")


def test_library_without_units_is_refused():
    with pytest.raises(WeakestError, match="time_unit"):
        weakest.read(TWO_CELLS.replace('time_unit : "1ns";', ""))


def test_dont_use_cells_are_skipped():
    by_name = weakest.weakest(TWO_CELLS, dont_use=("nokit__nor2_0",))
    by_glob = weakest.weakest(TWO_CELLS, dont_use=("nokit__nor*",))
    marked = weakest.weakest(library(inverter("nokit__inv_0", 50.0, 'dont_use : true;'),
                                     inverter("nokit__inv_1", 5.0)))
    print(by_name, by_glob, marked)
    assert by_name.cell == by_glob.cell == "nokit__inv_1"
    assert marked.cell == "nokit__inv_1"
    with pytest.raises(WeakestError, match="no usable output"):
        weakest.read(TWO_CELLS, dont_use=("nokit__*",))


def test_dont_use_cells_of_a_platform_config():
    names = weakest.dont_use_cells((CASES / "platform_config.mk").read_text())
    print(names)
    assert names == ("nokit__probe_1", "nokit__probe_2", "nokit__iso_*", "nokit__tap_?")
    assert weakest.dont_use_cells("export DONT_USE_CELLS += a\nDONT_USE_CELLS = b c\n") == ("b", "c")
    assert weakest.dont_use_cells("PROCESS = 130\n") == ()


def test_missing_files_fail(tmp_path):
    with pytest.raises(WeakestError, match="can't read .*__tt_025C_1v80.lib"):
        weakest.kit_weakest(pdk_root=tmp_path / "nokit", flow_home=tmp_path)
    liberty = tmp_path / "nokit" / weakest.LIBERTY
    liberty.parent.mkdir(parents=True)
    liberty.write_text(TWO_CELLS)
    with pytest.raises(WeakestError, match="can't read .*config.mk"):
        weakest.kit_weakest(pdk_root=tmp_path / "nokit", flow_home=tmp_path)
    config = tmp_path / weakest.PLATFORM_CONFIG
    config.parent.mkdir(parents=True)
    config.write_text("export DONT_USE_CELLS += nokit__nor2_0\n")
    assert weakest.kit_weakest(pdk_root=tmp_path / "nokit", flow_home=tmp_path).cell == "nokit__inv_1"


def test_held_states_meet_the_arc_condition():
    states = weakest.sensitising("!(A&B)", "A", {"A", "B", "S"}, when="S&B")
    assert states == ({"B": 1, "S": 1},)
    assert weakest.sensitising("!(A&B)", "A", {"A", "B"}, when="!B") == ()
