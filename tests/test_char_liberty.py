"""Liberty writer, Liberty reader and Verilog models"""

from pathlib import Path

import pytest

from ibsplitvt.char import deck, libread, liberty, logic, verilog
from ibsplitvt.char.libread import LibertyError
from ibsplitvt.char.logic import CELLS, Cell

SG1, SG2 = CELLS["sg1_nand2_1"], CELLS["sg2_nand2_1"]
MUX = CELLS["tgmux2_1"]
GDI = CELLS["gdi_f1_1"]
XOR2 = Cell("xor2_test", (("A",), ("B",)), {"X": "A^B"})
SMALL = (Path(__file__).parent / "cases" / "nand2_small.lib").read_text()

TT = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25}
LEAKAGE = {"00": 0.25, "01": 1.5, "10": 2.0, "11": 55.0}
AREA = 12.512


def grid(arc, edge, kind, slews, loads):
    """A table whose every value tells its arc, edge, kind, slew and load apart."""
    return [[round(arc + 0.1 * edge + 0.03 * kind + 0.001 * i + 0.0001 * j, 6)
             for j in range(len(loads))] for i in range(len(slews))]


def hand_result(cell, corner=TT, slews=deck.SLEWS, loads=None):
    """A characterisation result made by hand, in the form run.assemble returns."""
    loads = loads or deck.loads(cell.max_capacitance)
    capacitance = {pin: {"rise": round(0.0021 + 0.0002 * k, 6),
                         "fall": round(0.0022 + 0.0002 * k, 6)}
                   for k, pin in enumerate(cell.inputs)}
    arcs = []
    for output in cell.outputs:
        for group, side, sense in cell.arcs(output):
            number = len(arcs)
            tables = {edge: {kind: grid(number, e, k, slews, loads)
                             for k, kind in enumerate(("delay", "slew", "energy"))}
                      for e, edge in enumerate(("rise", "fall"))}
            arcs.append({"output": output, "group": group, "pins": list(cell.groups[group]),
                         "side": list(side), "when": cell.when(side, skip=group),
                         "sense": sense, "tables": tables})
    return {"cell": cell.name, "corner": corner["name"], "process": corner["process"],
            "vdd": corner["vdd"], "temp": corner["temp"], "slews": list(slews),
            "loads": list(loads), "max_capacitance": cell.max_capacitance,
            "capacitance": capacitance,
            "leakage": {"1e-15": dict(LEAKAGE),
                        "1e-16": {tag: value * 1.01 for tag, value in LEAKAGE.items()}},
            "arcs": arcs, "datasheet": []}


def written(result):
    return libread.parse(liberty.write(result, AREA, "a hand-made result"))


def lookups(group):
    """Every table of a timing or power group by kind."""
    return {table.kind: libread.lookup(table, table.kind) for table in group.groups}


@pytest.fixture
def xor2(monkeypatch):
    """A cell whose inputs each have two sensitising states."""
    monkeypatch.setitem(logic.CELLS, XOR2.name, XOR2)
    return XOR2


# Liberty read back

def test_library_header():
    library = written(hand_result(SG1))
    assert library.name == "sg1_nand2_1__tt"
    units = {key: library.attribute(key) for key in
             ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
              "pulling_resistance_unit")}
    assert units == {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA",
                     "leakage_power_unit": "1nW", "pulling_resistance_unit": "1kohm"}
    assert library.attribute("capacitive_load_unit") == [["1", "pf"]]
    assert library.attribute("delay_model") == "table_lookup"
    assert float(library.attribute("nom_voltage")) == 1.8
    assert float(library.attribute("nom_temperature")) == 25
    assert library.attribute("default_operating_conditions") == "tt_025C_1v80"
    assert library.one("operating_conditions", "tt_025C_1v80").attribute("voltage") == "1.8"
    for key in ("input_threshold_pct_rise", "output_threshold_pct_fall"):
        assert library.attribute(key) == "50"
    assert library.attribute("slew_lower_threshold_pct_rise") == "20"
    assert library.attribute("slew_upper_threshold_pct_fall") == "80"


def test_operating_conditions_at_ss():
    ss = {"name": "ss", "process": "ss", "vdd": 1.6, "temp": 100}
    library = written(hand_result(SG1, ss))
    assert library.name == "sg1_nand2_1__ss"
    assert library.attribute("default_operating_conditions") == "ss_100C_1v60"
    assert library.attribute("voltage_map") == [["VGND", "0"], ["VNB", "0"], ["VPB", "1.6"],
                                                ["VPWR", "1.6"]]


def test_templates_hold_the_index():
    result = hand_result(SG1)
    library = written(result)
    for kind, name in (("lu_table_template", "delay_7x7"), ("power_lut_template", "energy_7x7")):
        template = library.one(kind, name)
        assert libread.floats(template.attribute("index_1")[0], name) == result["slews"]

        # Compare the loads to 7 digits, which is what the writer prints
        loads = libread.floats(template.attribute("index_2")[0], name)
        assert loads == pytest.approx(result["loads"], rel=1e-6)
        assert loads[0] == 0.0005 and loads[-1] == 0.1666


def test_area_and_pin_capacitance():
    cell = written(hand_result(SG1)).one("cell", "sg1_nand2_1")
    assert float(cell.attribute("area")) == AREA
    a, b = cell.one("pin", "A"), cell.one("pin", "B")
    assert a.attribute("direction") == "input"
    assert float(a.attribute("rise_capacitance")) == 0.0021
    assert float(a.attribute("fall_capacitance")) == 0.0022
    assert float(a.attribute("capacitance")) == pytest.approx(0.00215)
    assert float(b.attribute("rise_capacitance")) == 0.0023
    assert float(b.attribute("capacitance")) == pytest.approx(0.00235)


def test_leakage_states():
    cell = written(hand_result(SG1)).one("cell", "sg1_nand2_1")
    states = {group.attribute("when"): float(group.attribute("value"))
              for group in cell.find("leakage_power")}
    assert states == {"!A&!B": 0.25, "!A&B": 1.5, "A&!B": 2.0, "A&B": 55.0}
    assert float(cell.attribute("cell_leakage_power")) == pytest.approx(58.75 / 4)


def test_sg2_leakage_states():
    cell = written(hand_result(SG2)).one("cell", "sg2_nand2_1")
    whens = [group.attribute("when") for group in cell.find("leakage_power")]
    assert whens == ["!A_F&!A_R&!B_F&!B_R", "!A_F&!A_R&B_F&B_R", "A_F&A_R&!B_F&!B_R",
                     "A_F&A_R&B_F&B_R"]


def test_power_pins():
    cell = written(hand_result(SG1)).one("cell", "sg1_nand2_1")
    kinds = {pin.name: pin.attribute("pg_type") for pin in cell.find("pg_pin")}
    assert kinds == {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell",
                     "VPWR": "primary_power"}


def test_output_pin():
    cell = written(hand_result(SG1)).one("cell", "sg1_nand2_1")
    y = cell.one("pin", "Y")
    assert y.attribute("direction") == "output"
    assert y.attribute("function") == "!(A&B)"
    assert float(y.attribute("max_capacitance")) == 0.1666


def test_timing_tables_read_back():
    result = hand_result(SG1)
    y = written(result).one("cell", "sg1_nand2_1").one("pin", "Y")
    timings = y.find("timing")
    assert [timing.attribute("related_pin") for timing in timings] == ["A", "B"]

    # Check every table against the arc it came from
    for timing, arc in zip(timings, result["arcs"]):
        assert timing.attribute("timing_sense") == "negative_unate"
        assert timing.attribute("timing_type") == "combinational"
        assert "when" not in timing.attributes
        tables = lookups(timing)
        for kind, edge, key in (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "slew"),
                                ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "slew")):
            slews, loads, rows = tables[kind]
            assert slews == result["slews"]
            assert loads == pytest.approx(result["loads"], rel=1e-6)
            assert rows == arc["tables"][edge][key]


def test_energy_tables_read_back():
    result = hand_result(SG1)
    y = written(result).one("cell", "sg1_nand2_1").one("pin", "Y")
    powers = y.find("internal_power")
    assert [power.attribute("related_pin") for power in powers] == ["A", "B"]
    for power, arc in zip(powers, result["arcs"]):
        tables = lookups(power)
        assert tables["rise_power"][2] == arc["tables"]["rise"]["energy"]
        assert tables["fall_power"][2] == arc["tables"]["fall"]["energy"]


@pytest.mark.parametrize("output", ["Y_F", "Y_R"])
def test_sg2_output_has_arcs_from_all_four_pins(output):
    result = hand_result(SG2)
    pin = written(result).one("cell", "sg2_nand2_1").one("pin", output)
    timings = pin.find("timing")
    assert [timing.attribute("related_pin") for timing in timings] == ["A_F", "A_R", "B_F", "B_R"]
    assert all("when" not in timing.attributes for timing in timings)
    assert [power.attribute("related_pin") for power in pin.find("internal_power")] == \
        ["A_F", "A_R", "B_F", "B_R"]

    # Check that both members of a pair carry the pair's own tables
    arcs = [arc for arc in result["arcs"] if arc["output"] == output]
    for timing in timings:
        group = 0 if timing.attribute("related_pin").startswith("A") else 1
        arc = next(arc for arc in arcs if arc["group"] == group)
        assert lookups(timing)["cell_fall"][2] == arc["tables"]["fall"]["delay"]


def test_when_on_each_sensitising_state(xor2):
    pin = written(hand_result(xor2)).one("cell", "xor2_test").one("pin", "X")
    found = [(timing.attribute("related_pin"), timing.attribute("when"),
              timing.attribute("sdf_cond"), timing.attribute("timing_sense"))
             for timing in pin.find("timing")]
    assert found == [("A", "!B", "!B", "positive_unate"), ("A", "B", "B", "negative_unate"),
                     ("B", "!A", "!A", "positive_unate"), ("B", "A", "A", "negative_unate")]
    assert [power.attribute("when") for power in pin.find("internal_power")] == \
        ["!B", "B", "!A", "A"]


def mux_result():
    """tgmux2_1 made by hand, with leakage in each of its eight states."""
    result = hand_result(MUX)
    for gmin in ("1e-15", "1e-16"):
        result["leakage"][gmin] = {f"{k:03b}": 0.001 * (k + 1) for k in range(8)}
    return result


def test_mux_has_one_timing_group_per_state():
    result = mux_result()
    pin = written(result).one("cell", "tgmux2_1").one("pin", "X")
    found = [(timing.attribute("related_pin"), timing.attribute("when"),
              timing.attribute("timing_sense")) for timing in pin.find("timing")]
    assert found == [("A0", "!A1&!S", "positive_unate"), ("A0", "A1&!S", "positive_unate"),
                     ("A1", "!A0&S", "positive_unate"), ("A1", "A0&S", "positive_unate"),
                     ("S", "!A0&A1", "positive_unate"), ("S", "A0&!A1", "negative_unate")]
    assert pin.attribute("function") == "(A0&!S) | (A1&S)"
    assert float(pin.attribute("max_capacitance")) == 0.173

    # Check that each group carries its own state's tables
    for timing, arc in zip(pin.find("timing"), result["arcs"]):
        assert lookups(timing)["cell_rise"][2] == arc["tables"]["rise"]["delay"]
        assert lookups(timing)["cell_fall"][2] == arc["tables"]["fall"]["delay"]


def test_mux_leakage_in_all_eight_states():
    cell = written(mux_result()).one("cell", "tgmux2_1")
    found = {group.attribute("when"): float(group.attribute("value"))
             for group in cell.find("leakage_power")}
    assert len(found) == 8
    assert found["!A0&!A1&!S"] == 0.001 and found["A0&!A1&S"] == 0.006
    assert found["A0&A1&S"] == 0.008


# Output max_transition

def slew_result(first, last):
    """sg1_nand2_1 with slews under 1.5 ns, save first and last in the tables."""
    result = hand_result(SG1)
    for arc in result["arcs"]:
        for edge in ("rise", "fall"):
            arc["tables"][edge]["slew"] = [[0.5] * 7 for _ in range(7)]
    result["arcs"][0]["tables"]["rise"]["slew"][0][0] = first
    result["arcs"][-1]["tables"]["fall"]["slew"][6][6] = last
    return result


@pytest.mark.parametrize("first, last", [(1.9, 2.25), (2.25, 1.9)])
def test_max_transition_is_largest_slew(first, last):
    y = written(slew_result(first, last)).one("cell", "sg1_nand2_1").one("pin", "Y")
    assert float(y.attribute("max_transition")) == 2.25


def test_max_transition_per_output():
    result = hand_result(SG2)
    for arc in result["arcs"]:
        for edge in ("rise", "fall"):
            arc["tables"][edge]["slew"] = [[0.5] * 7 for _ in range(7)]

    # Put Y_F's largest slew on its B arc and Y_R's on its A arc
    result["arcs"][1]["tables"]["rise"]["slew"][3][3] = 1.7
    result["arcs"][2]["tables"]["fall"]["slew"][0][6] = 2.6
    cell = written(result).one("cell", "sg2_nand2_1")
    assert float(cell.one("pin", "Y_F").attribute("max_transition")) == 1.7
    assert float(cell.one("pin", "Y_R").attribute("max_transition")) == 2.6


# Liberty reader

def test_reader_groups_and_attributes():
    text = ('/* comment */ library (lib1) {\n  a : 1 ;\n  b : "two words";\n'
            '  c (x, "y z") ;\n  c (w) ;\n  g ("n") { v : 3; }\n  g () { }\n}\n')
    library = libread.parse(text)
    assert library.name == "lib1"
    assert library.attributes == {"a": "1", "b": "two words", "c": [["x", "y z"], ["w"]]}
    assert [group.name for group in library.find("g")] == ["n", ""]
    assert library.one("g", "n").attribute("v") == "3"


def test_reader_line_continuation():
    library = libread.parse('library (l) {\n  values("1, 2", \\\n         "3, 4");\n}\n')
    assert library.attribute("values") == [["1, 2", "3, 4"]]


def test_reader_one_and_attribute():
    library = libread.parse("library (l) { g (a) { } g (a) { } }")
    with pytest.raises(LibertyError, match="2 g groups"):
        library.one("g", "a")
    with pytest.raises(LibertyError, match="0 h groups"):
        library.one("h")
    with pytest.raises(LibertyError, match="no area"):
        library.attribute("area")


@pytest.mark.parametrize("text", [
    "",
    "   \n",
    "cell (c) { }",
    "library (l) { a : 1; } }",
    "library (l) { a : 1; } library (m) { }",
    'library (l) { a : "open; }',
    "library (l) { a : ; }",
    "library (l) { a : }",
    "library (l) { a ; }",
    "library (l) { g (x { } }",
    "library (l) { ; }",
    "library l { }",
])
def test_reader_garbled(text):
    with pytest.raises(LibertyError):
        libread.parse(text)


@pytest.mark.parametrize("source", ["writer", "small"])
def test_reader_truncated(source):
    text = liberty.write(hand_result(SG2), AREA, "here") if source == "writer" else SMALL

    # Cut the text at many places, every one before the library's closing brace
    end = text.rindex("}")
    cuts = sorted(set(range(0, end, max(1, end // 211))) | {end, end - 1, len(SMALL) // 2})
    for cut in cuts:
        with pytest.raises(LibertyError):
            libread.parse(text[:cut])
    assert libread.parse(text[:end + 1]).name


def test_floats():
    assert libread.floats(["0.01, 0.02", " 1e-3 ,"], "here") == [0.01, 0.02, 0.001]
    with pytest.raises(LibertyError, match="'0.0x' is not a number"):
        libread.floats(["0.01, 0.0x"], "here")


@pytest.mark.parametrize("values", ['values("1, 2", "3")', 'values("1, 2")',
                                    'values("1, 2", "3, 4", "5, 6")'])
def test_lookup_shape(values):
    group = libread.parse(f'library (l) {{ t (x) {{ index_1("0.1, 0.2"); index_2("1, 2"); '
                          f'{values}; }} }}').one("t")
    with pytest.raises(LibertyError, match="not 2 by 2"):
        libread.lookup(group, "t")


def test_lookup_missing_index():
    group = libread.parse('library (l) { t (x) { index_1("0.1"); values("1"); } }').one("t")
    with pytest.raises(LibertyError, match="no index_2"):
        libread.lookup(group, "t")


@pytest.mark.parametrize("index, value, expected", [
    ([0.01, 0.04, 0.3], 0.05, 1),
    ([0.3, 0.04, 0.01], 0.05, 1),
    ([0.01, 0.06, 0.3], 0.05, 1),
    ([0.3, 0.06, 0.01], 0.05, 1),
    ([0.0045, 0.006], 0.005, 0),
    ([0.006, 0.0045], 0.005, 1),
    ([0.5], 100.0, 0),
])
def test_nearest_both_orders(index, value, expected):
    assert libread.nearest(index, value) == expected


# Verilog model

def test_verilog_delay_at_nearest_point():
    text = verilog.model(SMALL, "tests/cases/nand2_small.lib")

    # Check slew 0.055 (third) and load 0.0045 (second), rise before fall
    assert "        (A => Y) = (0.1320, 0.2320);" in text.splitlines()
    assert "        (B => Y) = (0.3320, 0.4320);" in text.splitlines()


def test_verilog_module():
    lines = verilog.model(SMALL, "tests/cases/nand2_small.lib").splitlines()
    assert lines[0] == "// Written by ibsplitvt char (ibsplitvt/char/verilog.py) from " \
                       "tests/cases/nand2_small.lib"
    assert "module nand2_small (" in lines
    assert lines[lines.index("module nand2_small (") + 1] == "    Y, A, B"
    assert "    output Y;" in lines and "    input A;" in lines and "    input B;" in lines
    assert "    assign Y = !(A&B);" in lines
    assert lines[-2:] == ["endmodule", "`endcelldefine"]


def test_verilog_from_written_liberty():
    slews = (0.01, 0.03, 0.055, 0.1, 0.3, 0.7, 1.5)
    loads = (0.0005, 0.001, 0.002, 0.0045, 0.012, 0.05, 0.1666)
    text = liberty.write(hand_result(SG1, slews=slews, loads=loads), AREA, "here")
    specify = [line.strip() for line in verilog.model(text, "here").splitlines() if "=>" in line]

    # Check row 2 and column 3 of each arc's tables
    assert specify == ["(A => Y) = (0.0023, 0.1023);", "(B => Y) = (1.0023, 1.1023);"]


def test_verilog_sg2_arcs():
    text = verilog.model(liberty.write(hand_result(SG2), AREA, "here"), "here")
    arrows = [line.split("=>")[0].strip() + " " + line.split("=>")[1].split(")")[0].strip()
              for line in text.splitlines() if "=>" in line]
    assert arrows == [f"({pin} {output}" for output in ("Y_F", "Y_R")
                      for pin in ("A_F", "A_R", "B_F", "B_R")]


def test_verilog_when_conditions(xor2):
    text = verilog.model(liberty.write(hand_result(xor2), AREA, "here"), "here")
    conditions = [line.strip().split(")")[0] + ")" for line in text.splitlines() if "=>" in line]
    assert conditions == ["if (!B)", "if (B)", "if (!A)", "if (A)"]


def test_verilog_no_cell():
    with pytest.raises(LibertyError, match="holds 0 cells"):
        verilog.model('library (empty) { time_unit : "1ns"; }', "empty.lib")


def test_verilog_two_cells():
    start, end = SMALL.index('    cell ("nand2_small")'), SMALL.rindex("}")
    copy = SMALL[start:end].replace('"nand2_small"', '"nand2_copy"')
    with pytest.raises(LibertyError, match="holds 2 cells"):
        verilog.model(SMALL[:end] + copy + SMALL[end:], "two.lib")


@pytest.mark.parametrize("old, new, message", [
    ('cell_rise ("delay_4x4")', 'rise_transition ("delay_4x4")', "0 cell_rise groups"),
    ('cell_fall ("delay_4x4")', 'fall_transition ("delay_4x4")', "0 cell_fall groups"),
    ('related_pin : "A";', "", "no related_pin"),
    ('related_pin : "B";', 'related_pin : "A";', "two arcs from A to Y"),
    ("direction : output;", "direction : inout;", "pin Y is inout"),
    ("direction : output;", "direction : input;", "has no output"),
    ('function : "!(A&B)";', "", "no function"),
    ('index_2("0.0005, 0.0045, 0.012, 0.03");', 'index_2("0.0005, 0.0045, 0.012");',
     "not 4 by 3"),
    ("0.132,", "0.13x,", "'0.13x' is not a number"),
])
def test_verilog_garbled(old, new, message):
    assert old in SMALL
    with pytest.raises(LibertyError, match=message):
        verilog.model(SMALL.replace(old, new, 1), "garbled.lib")


def test_verilog_mux_specify_lines():
    text = verilog.model(liberty.write(mux_result(), AREA, "here"), "here")
    lines = text.splitlines()
    specify = [line.strip().split(" = ")[0] for line in lines if "=>" in line]
    assert specify == ["if (!A1&!S) (A0 => X)", "if (A1&!S) (A0 => X)",
                       "if (!A0&S) (A1 => X)", "if (A0&S) (A1 => X)",
                       "if (!A0&A1) (S => X)", "if (A0&!A1) (S => X)"]
    assert "    assign X = (A0&!S) | (A1&S);" in lines
    assert "    input A0;" in lines and "    input A1;" in lines and "    input S;" in lines


def test_gdi_p_capacitance_of_its_worst_state():
    result = hand_result(GDI)
    result["capacitance"]["P"] = {"rise": 0.0286, "fall": 0.0070, "side": [0, 0],
                                  "states": {"00": {"rise": 0.0286, "fall": 0.0070},
                                             "10": {"rise": 0.0012, "fall": 0.0012}}}
    cell = written(result).one("cell", "gdi_f1_1")
    pin = cell.one("pin", "P")
    print(f"P: {pin.attribute('capacitance')} pF")
    assert float(pin.attribute("capacitance")) == pytest.approx(0.0178)
    assert float(pin.attribute("rise_capacitance")) == 0.0286
    assert float(pin.attribute("fall_capacitance")) == 0.007
    output = cell.one("pin", "Y")
    assert output.attribute("function") == "!G&P"
    assert float(output.attribute("max_capacitance")) == 0.1694
