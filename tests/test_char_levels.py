"""GDI node levels from signoff's values.csv"""

import subprocess

import pytest

from ibsplitvt.char import levels
from ibsplitvt.char.run import CharError

HEADER = "row,where,value,unit,netlist"
GOOD = [HEADER,
        "sg2_nand2_1_fall_lead,tt,16.8413,ps,layout",
        "gdi_f1_1_low_margin,tt,0.251,V,layout",
        "gdi_f1_1_static_current,tt,48.8,pA,layout",
        "gdi_f1_1_low_margin,ss,244.5,mV,layout",
        "gdi_f1_1_static_current,ss,0.273,nA,layout"]


def values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_both_corners(tmp_path):
    found = levels.read(values(tmp_path, GOOD), "gdi_f1_1", ["tt", "ss"])
    print(f"levels: {found}")
    assert found["tt"]["margin"] == pytest.approx(0.251)
    assert found["tt"]["current"] == pytest.approx(0.0488)
    assert found["ss"]["margin"] == pytest.approx(0.2445)
    assert found["ss"]["current"] == pytest.approx(0.273)
    assert found["ss"]["netlist"] == "layout"


def test_read_only_the_corners_asked(tmp_path):
    lines = GOOD[:4]
    assert list(levels.read(values(tmp_path, lines), "gdi_f1_1", ["tt"])) == ["tt"]


def test_read_a_schematic_run_when_asked(tmp_path):
    lines = [line.replace(",layout", ",schematic") for line in GOOD]
    found = levels.read(values(tmp_path, lines), "gdi_f1_1", ["tt"], netlist="schematic")
    assert found["tt"]["netlist"] == "schematic"


def replace(line, old, new):
    return [entry.replace(old, new) if entry == line else entry for entry in GOOD]


@pytest.mark.parametrize("lines, message", [
    (GOOD[:3] + GOOD[4:], "no gdi_f1_1_static_current at tt"),
    (GOOD[:5], "no gdi_f1_1_static_current at ss"),
    (GOOD + [GOOD[2]], "gdi_f1_1_low_margin at tt appears twice"),
    (replace(GOOD[2], "0.251", "high"), "'high' is not a number"),
    (replace(GOOD[2], "0.251", "nan"), "'nan' is not a finite number"),
    (replace(GOOD[2], ",V,", ",uV,"), "'uV'; accepted: V, mV"),
    (replace(GOOD[3], "pA", "ohm"), "'ohm'; accepted"),
    (replace(GOOD[2], "layout", "schematic"), "taken on the schematic netlist"),
    (replace(GOOD[2], ",layout", ""), "line 3 has 4 fields"),
    (["row,where,value"] + GOOD[1:], "the header is not"),
    ([], "the header is not"),
], ids=["no-current-tt", "no-current-ss", "twice", "text", "nan", "margin-unit",
        "current-unit", "schematic", "short-line", "header", "empty"])
def test_read_refuses_garbled_values(tmp_path, lines, message):
    with pytest.raises(CharError, match=message):
        levels.read(values(tmp_path, lines), "gdi_f1_1", ["tt", "ss"])


def test_read_missing_file_names_the_bench(tmp_path):
    with pytest.raises(CharError, match="values.csv is missing.*gdi_levels"):
        levels.read(tmp_path / "values.csv", "gdi_f1_1", ["tt"])


# signoff sim

def test_measure_runs_signoff_sim(monkeypatch, tmp_path):
    calls = []

    def fake(command, **kwargs):
        calls.append(command)
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(levels.subprocess, "run", fake)
    levels.measure(["sg1_nand2_1", "gdi_f1_1"], ["tt", "ss"], "signoff/ibsplitvt.toml",
                   tmp_path, report=print)
    assert calls == [["signoff", "sim", "signoff/ibsplitvt.toml", "gdi_levels", "--out",
                      str(tmp_path / "signoff" / "ibsplitvt.levels"), "--corner", "tt,ss"]]
    assert levels.table(tmp_path) == tmp_path / "signoff/ibsplitvt.levels/spec/values.csv"


def test_measure_without_a_bench_runs_nothing(monkeypatch, tmp_path):
    monkeypatch.setattr(levels.subprocess, "run", lambda *args, **kwargs: pytest.fail("ran"))
    levels.measure(["tgmux2_1"], ["tt"], "signoff/ibsplitvt.toml", tmp_path, report=print)


def test_measure_failure_names_the_bench(monkeypatch, tmp_path):
    monkeypatch.setattr(levels.subprocess, "run",
                        lambda command, **kwargs: subprocess.CompletedProcess(command, 1))
    with pytest.raises(CharError, match="signoff sim exited 1.*gdi_f1_1 needs gdi_levels"):
        levels.measure(["gdi_f1_1"], ["tt"], "signoff/ibsplitvt.toml", tmp_path, report=print)
