"""Threshold study of tgmux2_1, without ngspice"""

import re
import stat
from pathlib import Path

import pytest

from ibsplitvt.char import models as charmodels
from ibsplitvt.char import run, thresholds
from ibsplitvt.char.logic import tag
from ibsplitvt.char.thresholds import AS_DRAWN, GROUPS, HVT, KIT_ROW, LVT, MUX, Figures, StudyError

ROOT = Path(__file__).resolve().parents[1]
CDL = ROOT / "cells" / "tgmux2_1.cdl"
LIMITS = ROOT / "signoff" / "ibsplitvt.limits.toml"
TT = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25}

FAKE_NGSPICE = """#!/bin/sh
cat "$FAKE_MEASURED" > measured.txt
exit "${FAKE_STATUS:-0}"
"""

KIT_LIKE = """* kit-style widths
.subckt kitlike A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.05 as=0.05 pd=1 ps=1
.ends
"""


def cdl_text():
    return CDL.read_text()


def model_of(text, device):
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == device:
            return words[5]
    raise AssertionError(f"no {device} in the netlist")


def output_text(points=None, leakage=None, end="done"):
    """A measured.txt as the study's deck would have ngspice write it."""
    lines = []
    for index, point in enumerate(thresholds.points(MUX)):
        raised = point.side[:point.group] + (1,) + point.side[point.group + 1:]
        fields = {"d1_x": f"{(150 + index) * 1e-12:.4e}", "d2_x": f"{(180 + index) * 1e-12:.4e}",
                  "v1_x": f"{MUX.value('X', raised) * 1.8}",
                  "v2_x": f"{MUX.value('X', point.side) * 1.8}", "e1": "1e-10", "e2": "1e-10"}
        fields.update((points or {}).get(point.key, {}))
        lines.append(f"point {point.key} " + " ".join(f"{name}={value}"
                                                      for name, value in fields.items()))
    for gmin in ("1e-15", "1e-16"):
        for number, state in enumerate(MUX.states(), 1):
            value = (leakage or {}).get((tag(state), gmin), f"{number * 1e-12:.4e}")
            lines.append(f"leakage {tag(state)} {gmin} leak={value}")
    if end:
        lines.append(end)
    return "\n".join(lines) + "\n"


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that writes a given measured.txt and exits with a given status."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(FAKE_NGSPICE)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}:{Path('/usr/bin')}:{Path('/bin')}")

    def fake(text, status=0):
        measured = tmp_path / "fake_measured.txt"
        measured.write_text(text)
        monkeypatch.setenv("FAKE_MEASURED", str(measured))
        monkeypatch.setenv("FAKE_STATUS", str(status))
    return fake


def simulate_fake(tmp_path):
    netlist, _ = thresholds.schematic(cdl_text(), thresholds.CELL, "test")
    return thresholds.simulate("as_drawn", MUX, netlist, tmp_path / "models.spice", TT,
                               tmp_path / "run")


# Variant writer

@pytest.mark.parametrize("group", list(GROUPS))
def test_flip_changes_only_the_named_devices(group):
    print(f"flipping {group}")
    text = cdl_text()
    names = GROUPS[group][1]
    flipped = thresholds.flip(text, names)
    before, after = text.splitlines(), flipped.splitlines()
    assert len(before) == len(after)
    changed = [index for index, (old, new) in enumerate(zip(before, after)) if old != new]
    assert sorted(before[index].split()[0] for index in changed) == sorted(names)
    for index in changed:
        old, new = before[index].split(), after[index].split()
        assert new[5] == thresholds.OTHER[old[5]]
        assert old[:5] == new[:5]
        width = [word for word in new[6:] if word.startswith("w=")]
        if new[5] == LVT["pfet"]:
            assert width == ["w=0.42"]
        else:
            assert width == [word for word in old[6:] if word.startswith("w=")]
        assert [word for word in old[6:] if not word.startswith("w=")] == \
            [word for word in new[6:] if not word.startswith("w=")]
    assert flipped.endswith("\n") == text.endswith("\n")


@pytest.mark.parametrize("group, device, old, new", [
    ("input_n", "XMNA0", HVT["nfet"], LVT["nfet"]),
    ("gate_n", "XMT1N", LVT["nfet"], HVT["nfet"]),
    ("input_p", "XMPA1", HVT["pfet"], LVT["pfet"]),
    ("output_n", "XMNO0", LVT["nfet"], HVT["nfet"]),
])
def test_flip_direction(group, device, old, new):
    text = cdl_text()
    assert model_of(text, device) == old
    assert model_of(thresholds.flip(text, GROUPS[group][1]), device) == new


def test_flip_lvt_pfet_back_to_hvt():
    text = cdl_text()
    lvt = thresholds.flip(text, ["XMPO0"])
    assert model_of(lvt, "XMPO0") == LVT["pfet"]
    assert model_of(thresholds.flip(lvt, ["XMPO0"]), "XMPO0") == HVT["pfet"]
    assert thresholds.flip(lvt, ["XMPO0"]) == text


def test_wide_hvt_pfet_becomes_one_lvt_finger():
    lvt = thresholds.flip(cdl_text(), ["XMPA0"])
    line = next(line for line in lvt.splitlines() if line.startswith("XMPA0"))
    assert line.split()[5] == LVT["pfet"]
    assert "w=0.42" in line


def test_every_group_flips_away_from_its_drawn_flavour():
    text = cdl_text()
    for name, (group, variant) in thresholds.variants(text).items():
        if group:
            drawn, flipped = thresholds.flavour(text, group), thresholds.flavour(variant, group)
            assert {drawn, flipped} == {"HVT", "LVT"}, name
    assert thresholds.variants(text)[AS_DRAWN][1] == text


@pytest.mark.parametrize("edit, names, message", [
    (None, ["XMNX"], "no device XMNX"),
    (("XMPA0 A0N A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63",
      "XMPA0 A0N A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84"), ["XMPA0"],
     "XMPA0 is 0.84 um wide"),
    (("sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nXMPA0", "sky130_fd_pr__nfet_g5v0d10v5 w=0.42 "
      "l=0.15\nXMPA0"), ["XMNA0"], "no other threshold"),
    (("XMNS SN S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
      "XMNS SN S VGND VNB sky130_fd_pr__nfet_01v8 l=0.15"), ["XMNS"], "XMNS has no w"),
])
def test_flip_refuses(edit, names, message):
    text = cdl_text()
    if edit:
        assert edit[0] in text
        text = text.replace(edit[0], edit[1], 1)
    with pytest.raises(StudyError, match=message):
        thresholds.flip(text, names)


# Simulation netlist

def test_schematic_of_tgmux2_1():
    netlist, internal = thresholds.schematic(cdl_text(), thresholds.CELL, "test")
    assert internal == ["A0N", "A1N", "SN", "M"]
    devices = [line for line in netlist.splitlines() if line.startswith("XM")]
    assert len(devices) == 14
    for line in devices:
        if "w=0.63" in line:
            assert line.endswith("ad=0.16695 as=0.16695 pd=1.79 ps=1.79"), line
        else:
            assert line.endswith("ad=0.1113 as=0.1113 pd=1.37 ps=1.37"), line
    wiring = [line.split() for line in netlist.splitlines() if line.startswith("Cw")]
    assert [(words[1], words[2], float(words[3])) for words in wiring] == [
        (net, "0", 0.5e-15) for net in internal]
    assert netlist.splitlines()[-1] == ".ENDS"


def test_schematic_of_kit_widths():
    netlist, internal = thresholds.schematic(KIT_LIKE, "kitlike", "test")
    lines = {line.split()[0]: line for line in netlist.splitlines() if line.startswith("X")}
    assert lines["X0"].endswith("ad=0.265 as=0.265 pd=2.53 ps=2.53")
    assert lines["X1"].endswith("ad=0.17225 as=0.17225 pd=1.83 ps=1.83")
    assert lines["X2"].endswith("ad=0.05 as=0.05 pd=1 ps=1")
    assert internal == ["n1"]


@pytest.mark.parametrize("text, message", [
    (".subckt other A Y\n.ends\n", "no .subckt kitlike"),
    (".subckt kitlike A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1\n", "has no .ends"),
    (".subckt kitlike A Y\nX0 Y A VGND VNB\n.ends\n", "can't be read"),
    (".subckt kitlike A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1x l=0.15\n.ends\n",
     "not a SPICE number"),
    (".subckt kitlike A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8\n+ w=1 l=0.15\n.ends\n",
     "continuation"),
])
def test_schematic_refuses(text, message):
    with pytest.raises(StudyError, match=message):
        thresholds.schematic(text, "kitlike", "test")


# Missing inputs

def test_missing_cdl(tmp_path):
    with pytest.raises(StudyError, match="none.cdl is missing"):
        thresholds.study(pdk_root=tmp_path, cdl=tmp_path / "none.cdl", folder=tmp_path / "run")


def test_missing_cdl_from_the_command(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert thresholds.main([]) == 1
    assert "cells/tgmux2_1.cdl is missing" in capsys.readouterr().err


def test_missing_models(tmp_path):
    with pytest.raises(StudyError, match="model file .* is missing"):
        thresholds.study(pdk_root=tmp_path, cdl=CDL, folder=tmp_path / "run")


def test_missing_kit_netlist(tmp_path):
    models = tmp_path / "sky130A" / charmodels.CONTINUOUS
    models.parent.mkdir(parents=True)
    models.write_text("* models\n")
    with pytest.raises(StudyError, match="kit netlist .* is missing"):
        thresholds.study(pdk_root=tmp_path, cdl=CDL, folder=tmp_path / "run")


# ngspice output

def test_output_read(tmp_path, fake_ngspice):
    fake_ngspice(output_text())
    figures = simulate_fake(tmp_path)
    assert figures.a0 == pytest.approx(181e-12)
    assert figures.s == pytest.approx(183e-12)
    assert figures.worst == ("111", pytest.approx(8e-12))
    assert figures.least == ("000", pytest.approx(1e-12))


@pytest.mark.parametrize("text, message", [
    (output_text(end=None), "stopped before the end"),
    (output_text().replace(" d2_x=1.8", " d2_x=1.8O", 1), "is not a number"),
    (output_text().replace("leakage 101 1e-15 leak=6.0000e-12", "leakage 101 1e-15 leak 6.0000e-12"),
     "line 10 can't be read"),
    (output_text().replace("leak=6.0000e-12", "leak=", 1), "leakage 101: not measured"),
    (re.sub(r"leakage 101 1e-15 leak=\S+\n", "", output_text()),
     "leakage of state 101 at gmin 1e-15 is missing"),
    (output_text().split("leakage 010")[0], "stopped before the end"),
    ("point t0_000 d1_x=1.5e-10 d2_x=1.8e-1\n", "stopped before the end"),
    ("", "stopped before the end"),
])
def test_garbled_output_fails(tmp_path, fake_ngspice, text, message):
    fake_ngspice(text)
    with pytest.raises(StudyError, match=f"as_drawn: .*{message}"):
        simulate_fake(tmp_path)


def test_empty_measurement_fails(tmp_path, fake_ngspice):
    fake_ngspice(output_text({"t2_100": {"d1_x": ""}}))
    with pytest.raises(StudyError, match="t2_100: d1_x was not measured after 3 runs"):
        simulate_fake(tmp_path)


def test_ngspice_error_fails(tmp_path, fake_ngspice):
    fake_ngspice(output_text(), status=1)
    with pytest.raises(StudyError, match="ngspice exited 1"):
        simulate_fake(tmp_path)


def test_leakage_that_follows_gmin_fails(tmp_path, fake_ngspice):
    fake_ngspice(output_text(leakage={("011", "1e-16"): "3.0e-12"}))
    with pytest.raises(StudyError, match="state 011 moves by 25%"):
        simulate_fake(tmp_path)


# Worst and least

def values_with(delays):
    points = {point.key: {"d1_x": 1e-10, "d2_x": 1e-10} for point in thresholds.points(MUX)}
    for key, edges in delays.items():
        points[key] = edges
    return points


def leakage_with(states):
    return {(state, gmin): value for state, value in states.items() for gmin in (1e-15, 1e-16)}


@pytest.mark.parametrize("first, second", [(2e-10, 3e-10), (3e-10, 2e-10)])
def test_slower_edge(first, second):
    values = values_with({"t0_000": {"d1_x": first, "d2_x": 1e-10},
                          "t0_010": {"d1_x": 1e-10, "d2_x": second},
                          "t2_010": {"d1_x": second, "d2_x": 1e-10},
                          "t2_100": {"d1_x": 1e-10, "d2_x": first}})
    leakage = leakage_with({tag(state): 1e-12 for state in MUX.states()})
    figures = thresholds.figures(MUX, values, leakage, "test")
    assert figures.a0 == max(first, second)
    assert figures.s == max(first, second)


@pytest.mark.parametrize("low, high", [(1e-12, 9e-12), (9e-12, 1e-12)])
def test_worst_and_least_leakage(low, high):
    states = {tag(state): 5e-12 for state in MUX.states()}
    states["010"], states["101"] = low, high
    figures = thresholds.figures(MUX, values_with({}), leakage_with(states), "test")
    worst, least = ("101", "010") if high > low else ("010", "101")
    assert figures.worst == (worst, max(low, high))
    assert figures.least == (least, min(low, high))


@pytest.mark.parametrize("edges, message", [
    ({"d1_x": None, "d2_x": 1e-10}, "d1_x is None"),
    ({"d1_x": 1e-10, "d2_x": -1e-12}, "d2_x is -1e-12"),
    ({"d1_x": 1e-10}, "d2_x is None"),
])
def test_unusable_delay_fails(edges, message):
    leakage = leakage_with({tag(state): 1e-12 for state in MUX.states()})
    with pytest.raises(StudyError, match=message):
        thresholds.figures(MUX, values_with({"t2_010": edges}), leakage, "test")


# Table rows

def test_rows_set_lvt_against_hvt():
    text = cdl_text()
    flat = {tag(state): 10e-12 for state in MUX.states()}
    results = {AS_DRAWN: Figures(200e-12, 180e-12, flat),
               "input_p": Figures(160e-12, 180e-12, dict(flat, **{"111": 40e-12})),
               "gate_n": Figures(220e-12, 190e-12, dict(flat, **{"000": 5e-12})),
               KIT_ROW: Figures(300e-12, 360e-12, dict(flat, **{"111": 20e-12}))}
    rows = {row["variant"]: row for row in thresholds.rows(text, results)}

    # An HVT group flipped to LVT
    assert rows["input_p"]["drawn"] == "HVT"
    assert rows["input_p"]["a0_ratio"] == pytest.approx(0.8)
    assert rows["input_p"]["lvt_a0_gain"] == pytest.approx(0.2)
    assert rows["input_p"]["lvt_s_gain"] == pytest.approx(0.0)
    assert rows["input_p"]["lvt_leak_cost"] == pytest.approx(4.0)
    assert rows["input_p"]["worst_vs_mux2_1"] == pytest.approx(2.0)

    # An LVT group flipped to HVT
    assert rows["gate_n"]["drawn"] == "LVT"
    assert rows["gate_n"]["lvt_a0_gain"] == pytest.approx(1 - 200 / 220)
    assert rows["gate_n"]["lvt_s_gain"] == pytest.approx(1 - 180 / 190)
    assert rows["gate_n"]["least_state"] == "000"

    assert rows[AS_DRAWN]["a0_vs_mux2_1"] == pytest.approx(200 / 300)
    assert rows[KIT_ROW]["a0_ratio"] is None


def test_table_file(tmp_path):
    flat = {tag(state): 10e-12 for state in MUX.states()}
    results = {AS_DRAWN: Figures(200e-12, 180e-12, flat), KIT_ROW: Figures(300e-12, 360e-12, flat)}
    path = thresholds.write_table(thresholds.rows(cdl_text(), results), TT,
                                  tmp_path / "table.csv")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Generated by python3 -m ibsplitvt.char.thresholds")
    header = [line for line in lines if not line.startswith("#")][0].split(",")
    assert header[:3] == ["variant", "devices", "drawn"]
    assert lines[-1].split(",")[0] == KIT_ROW
