"""Edge-order margin script"""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "edge_order_post.py"
loaded = importlib.util.spec_from_file_location("edge_order_post", SCRIPT)
post = importlib.util.module_from_spec(loaded)
loaded.loader.exec_module(post)

SLEWS = (0.01, 0.05, 0.2, 1.5)
LOADS = (0.0005, 0.002, 0.01, 0.07)
CAPACITANCE = {"A_F": 0.0014, "A_R": 0.0022}

# Times of the falling and rising pair edges, s
TIMES = {
    "yf_fall_s": 300e-12, "yr_fall_s": 320e-12,
    "yf_fall_80_s": 290e-12, "yf_fall_20_s": 310e-12,
    "yr_fall_80_s": 300e-12, "yr_fall_20_s": 340e-12,
    "yf_rise_s": 1420e-12, "yr_rise_s": 1400e-12,
    "yf_rise_20_s": 1390e-12, "yf_rise_80_s": 1450e-12,
    "yr_rise_20_s": 1380e-12, "yr_rise_80_s": 1420e-12,
    "load_f_rise_s": 380e-12, "load_r_rise_s": 360e-12,
    "load_f_fall_s": 1440e-12, "load_r_fall_s": 1460e-12,
}


def delay(slew, load, offset):
    """A delay in ns that is bilinear in slew and load, so that interpolation is exact."""
    return offset + 0.3 * slew + 5.0 * load + 2.0 * slew * load


def table(kind, offset):
    rows = ", \\\n".join('"' + ", ".join(f"{delay(slew, load, offset):.9g}" for load in LOADS) + '"'
                         for slew in SLEWS)
    return (f'{kind} ("delay") {{\n'
            f'index_1("{", ".join(map(str, SLEWS))}");\n'
            f'index_2("{", ".join(map(str, LOADS))}");\n'
            f'values({rows});\n}}\n')


def liberty(offsets):
    """A one-cell library with rise and fall tables on every arc, offset by output."""
    pins = "".join(f'pin ("{name}") {{ direction : input; capacitance : {value}; }}\n'
                   for name, value in CAPACITANCE.items())
    for output, offset in offsets.items():
        timings = "".join(f'timing () {{ related_pin : "{related}";\n'
                          + table("cell_rise", offset) + table("cell_fall", offset) + "}\n"
                          for related in ("A_F", "A_R"))
        pins += f'pin ("{output}") {{ direction : output;\n{timings}}}\n'
    return ('library ("sg2_nand2_1__tt") {\ntime_unit : "1ns";\ncapacitive_load_unit (1, "pf");\n'
            f'cell ("sg2_nand2_1") {{\n{pins}}}\n}}\n')


def log_text(times):
    return "".join(f"{name:<20}=  {value:e}\n" for name, value in times.items())


@pytest.fixture
def run(tmp_path, monkeypatch):
    """A run folder and a lib/tt, with the script's environment set."""
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "lib" / "tt").mkdir(parents=True)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")

    def write(times=TIMES, offsets={"Y_F": 0.05, "Y_R": 0.07}, library=None, log=None):
        (folder / "run.log").write_text(log_text(times) if log is None else log)
        (tmp_path / "lib" / "tt" / "sg2_nand2_1.lib").write_text(library or liberty(offsets))
        print(f"wrote a run log and a library in {tmp_path}")

    return write


def refused(capsys):
    """The script's exit status and its one line of reason."""
    status = post.main()
    out, err = capsys.readouterr()
    lines = err.splitlines()
    assert status == 1
    assert "margin_ps" not in out
    assert len(lines) == 1, lines
    return lines[0]


def figures(capsys):
    assert post.main() == 0
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


# Interpolation

def test_grid_point_is_the_entry():
    index_1, index_2 = [0.01, 0.05, 0.2], [0.001, 0.01]
    rows = [[1.0, 2.0], [3.0, 7.0], [4.0, 11.0]]
    print("interpolating at every grid point")
    for row, slew in enumerate(index_1):
        for column, load in enumerate(index_2):
            assert post.interpolate((index_1, index_2, rows), slew, load) == rows[row][column]


def test_between_points_is_bilinear():
    index_1, index_2 = list(SLEWS), list(LOADS)
    rows = [[delay(slew, load, 0.05) for load in LOADS] for slew in SLEWS]
    for slew, load in ((0.031, 0.0011), (0.9, 0.05), (0.2, 0.004)):
        print(f"interpolating at {slew} ns and {load} pF")
        assert post.interpolate((index_1, index_2, rows), slew, load) == pytest.approx(delay(slew, load, 0.05))


@pytest.mark.parametrize("slew, load", [
    (1.5 * (1 + 1e-9), 0.002),
    (0.01 * (1 - 1e-9), 0.002),
    (0.05, 0.07 * (1 + 1e-9)),
    (0.05, 0.0005 * (1 - 1e-9)),
    (float("nan"), 0.002),
])
def test_past_an_index_end_fails(slew, load):
    rows = [[delay(s, c, 0.05) for c in LOADS] for s in SLEWS]
    print(f"interpolating at {slew} ns and {load} pF")
    with pytest.raises(post.PostError, match="outside"):
        post.interpolate((list(SLEWS), list(LOADS), rows), slew, load)


def test_index_ends_are_inside():
    rows = [[delay(s, c, 0.05) for c in LOADS] for s in SLEWS]
    assert post.interpolate((list(SLEWS), list(LOADS), rows), 1.5, 0.07) == rows[-1][-1]
    assert post.interpolate((list(SLEWS), list(LOADS), rows), 0.01, 0.0005) == rows[0][0]


def test_unordered_index_fails():
    with pytest.raises(post.PostError, match="not increasing"):
        post.interpolate(([0.01, 0.2, 0.05], [0.001, 0.01], [[1, 2], [3, 4], [5, 6]]), 0.1, 0.005)


# Picking the lagging member and the least margin

@pytest.mark.parametrize("crossings, late", [
    ({"yf": 1.0e-9, "yr": 1.2e-9}, "yr"),
    ({"yf": 1.2e-9, "yr": 1.0e-9}, "yf"),
])
def test_lagging_member_in_both_orders(crossings, late):
    assert post.lagging(crossings) == late


def test_margins_of_each_arc(run):
    run()
    rows = post.margins(post.read_log(Path("run") / "run.log"), post.read_library(Path("lib/tt/sg2_nand2_1.lib")))
    by_arc = {(row["edge"], row["output"]): row for row in rows}

    falling = by_arc["fall", "Y_F"]
    assert falling["member"] == "A_R"
    assert falling["slew_ps"] == pytest.approx(40)
    assert falling["real_ps"] == pytest.approx(60)
    assert falling["liberty_ps"] == pytest.approx(delay(0.04, 0.0014, 0.05) * 1e3)

    rising = by_arc["rise", "Y_R"]
    assert rising["member"] == "A_F"
    assert rising["slew_ps"] == pytest.approx(60)
    assert rising["real_ps"] == pytest.approx(40)
    assert rising["liberty_ps"] == pytest.approx(delay(0.06, 0.0022, 0.07) * 1e3)
    assert rising["margin_ps"] == pytest.approx(rising["liberty_ps"] - 40)


@pytest.mark.parametrize("offsets, least", [
    ({"Y_F": 0.05, "Y_R": 0.09}, "Y_F"),
    ({"Y_F": 0.09, "Y_R": 0.05}, "Y_R"),
])
def test_least_margin_in_both_orders(run, capsys, offsets, least):
    run(times=TIMES | {"load_f_rise_s": 340e-12, "load_r_rise_s": 340e-12}, offsets=offsets)
    rows = post.margins(post.read_log(Path("run") / "run.log"), post.read_library(Path("lib/tt/sg2_nand2_1.lib")))
    falling = {row["output"]: row["margin_ps"] for row in rows if row["edge"] == "fall"}
    assert falling[least] == min(falling.values()) < max(falling.values())
    assert figures(capsys)["late_fall_margin_ps"] == pytest.approx(falling[least], abs=1e-3)


def test_figures_are_printed(run, capsys):
    run()
    found = figures(capsys)
    assert set(found) == {"late_fall_margin_ps", "late_rise_margin_ps"}


def test_negative_margin_is_reported(run, capsys):
    run(times=TIMES | {"load_f_fall_s": 1800e-12})
    assert figures(capsys)["late_rise_margin_ps"] < 0


# Missing and garbled inputs

def test_missing_log_fails(run, capsys):
    run()
    (Path("run") / "run.log").unlink()
    assert "can't read" in refused(capsys)


def test_missing_library_fails(run, capsys, monkeypatch):
    run()
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    assert "lib/ff/sg2_nand2_1.lib" in refused(capsys)


@pytest.mark.parametrize("name", ["yr_fall_s", "yf_rise_80_s", "load_r_fall_s"])
def test_missing_measurement_fails(run, capsys, name):
    run(times={key: value for key, value in TIMES.items() if key != name})
    assert name in refused(capsys)


@pytest.mark.parametrize("text", ["failed", "1.2e-1x", "nan"])
def test_garbled_measurement_fails(run, capsys, text):
    run(log=log_text(TIMES) + f"load_f_rise_s = {text}\n")
    assert "load_f_rise_s" in refused(capsys)


def test_slew_past_the_table_fails(run, capsys):
    run(times=TIMES | {"yf_rise_20_s": 0.0, "yf_rise_80_s": 1.6e-9})
    assert "outside" in refused(capsys)


def test_reversed_slew_fails(run, capsys):
    run(times=TIMES | {"yr_fall_80_s": 350e-12})
    assert "out of order" in refused(capsys)


def test_garbled_library_fails(run, capsys):
    run(library=liberty({"Y_F": 0.05, "Y_R": 0.07}).replace("index_2", "index_2 {", 1))
    refused(capsys)


def test_library_without_arc_fails(run, capsys):
    run(offsets={"Y_F": 0.05})
    assert "Y_R" in refused(capsys)
