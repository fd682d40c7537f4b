"""Transistor-level stage check"""

import json
import shutil
from pathlib import Path

import pytest

from ibsplitvt.block import stagecheck
from ibsplitvt.block.stagecheck import StageError

CASES = Path(__file__).parent / "cases" / "stagecheck"
CORNER = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25}
MODELS = {"tt": ("continuous.lib.spice", "whole.lib.spice")}


def record(folder):
    reports = {kind: str(folder / f"path_{kind}.rpt") for kind in ("worst", "rise", "fall")}
    item = {"instance": "u2", "cell": "xo", "corner": "tt", "worst_at": ["tt"],
            "output": "u2/X", "input": "u2/A", "driver": "u1", "driver_cell": "inv",
            "driver_output": "u1/Y", "driver_input": "u1/A", "reports": reports}
    path = folder / "paths.json"
    path.write_text(json.dumps([item]))
    return path


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASES, folder)
    return folder


def liberty():
    return stagecheck.Liberty([CASES / "cells.lib"], ["inv", "xo", "ao"])


def planned(folder):
    netlist = stagecheck.read_netlist((folder / "routed.v").read_text())
    totals = stagecheck.spef_totals((folder / "routed.spef").read_text())
    item = json.loads(record(folder).read_text())[0]
    return stagecheck.plan(item, "tt", netlist, totals, liberty(), {"y": 0.005})


def run_check(folder, values, monkeypatch):
    def simulate(run, where, deck):
        if run.output_edge == "fall" and values.get("before") is not None:
            return dict(values, before=values["after"], after=values["before"])
        return dict(values)
    monkeypatch.setattr(stagecheck, "simulate", simulate)
    return stagecheck.check(record(folder), folder / "routed.v", folder / "routed.spef",
                            folder / "routed.sdc", {"tt": [folder / "cells.lib"]}, [CORNER],
                            MODELS, folder / "extracted", folder / "runs")


# Swing

def test_a_cell_that_never_switches_stops_the_check_with_one_line(case, monkeypatch):
    with pytest.raises(StageError) as error:
        run_check(case, {"delay": None, "before": 0.0, "after": 0.0, "pin_before": 1.8,
                         "pin_after": 0.0}, monkeypatch)
    message = str(error.value)
    print(message)
    assert "\n" not in message
    assert "u2 (xo)" in message and "u1 (inv)" in message


def test_a_cell_that_switches_passes(case, monkeypatch):
    results = run_check(case, {"delay": 0.3e-9, "before": 0.0, "after": 1.8,
                               "pin_before": 1.8, "pin_after": 0.0}, monkeypatch)
    print([item["verdict"] for item in results["rows"]])
    assert results["runs"] == 2
    assert all(item["swing"] for item in results["rows"])


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("share, passes", [(0.899, False), (0.901, True)])
def test_swing_just_under_ninety_percent_fails(edge, share, passes):
    vdd = 1.8
    before, after = (0.0, share * vdd) if edge == "rise" else (vdd, (1 - share) * vdd)
    passed, low, high = stagecheck.judge_swing(before, after, edge, vdd)
    print(f"{edge}: {before:.4f} V to {after:.4f} V, {low:.3f} to {high:.3f} of VDD")
    assert passed is passes


def test_swing_must_start_at_a_rail():
    assert not stagecheck.judge_swing(0.19, 1.8, "rise", 1.8)[0]
    assert stagecheck.judge_swing(0.17, 1.8, "rise", 1.8)[0]


def test_swing_without_a_level_fails():
    assert not stagecheck.judge_swing(None, 1.8, "rise", 1.8)[0]


# Delay

@pytest.mark.parametrize("ratio, miss", [(1.16, True), (1.14, False), (0.84, True),
                                         (0.86, False)])
def test_delay_off_by_more_than_fifteen_percent_is_a_miss(ratio, miss):
    found, missed = stagecheck.judge_delay(ratio * 0.3, 0.3)
    print(f"{ratio}: {found:.3f}, miss {missed}")
    assert missed is miss


def test_a_missing_delay_is_a_miss():
    assert stagecheck.judge_delay(None, 0.3)[1]


# Loads

def test_driver_net_takes_every_other_load(case):
    runs = planned(case)
    for run in runs:
        edge = "fall" if run.edge == "fall" else "rise"
        other = 0.0021 if edge == "rise" else 0.0019
        print(run.edge, run.items["d_Y"])
        assert run.items["d_Y"] == {"wire": 0.003, "u3/A": other}
        assert run.loads["d_Y"] == pytest.approx(0.003 + other)
        assert run.loads["o_X"] == pytest.approx(0.001 + 0.0021 if run.output_edge == "rise"
                                                 else 0.001 + 0.0019)


def test_deck_capacitor_is_the_spef_total_and_the_other_pins(case):
    run = planned(case)[0]
    netlists = {"inv": case / "extracted" / "inv.spice", "xo": case / "extracted" / "xo.spice"}
    deck = stagecheck.deck_text(run, CORNER, "models.lib", netlists)
    line = next(line for line in deck.splitlines() if line.startswith("cd_y "))
    print(line)
    assert float(line.split()[-1]) == pytest.approx((0.003 + 0.0021) * 1e-12)
    assert "xdut d_Y s_B" in deck


def test_a_load_left_out_is_caught(case):
    text = (case / "routed.v").read_text().replace(" inv u3 (.A(n1),", " inv u3 (.A(n9),")
    (case / "routed.v").write_text(text)
    run = planned(case)[0]
    print(run.items["d_Y"])
    assert run.loads["d_Y"] != pytest.approx(0.003 + 0.0021)


# States

@pytest.mark.parametrize("swap", [False, True])
def test_slowest_when_group_sets_the_state(swap, tmp_path):
    text = (CASES / "cells.lib").read_text()
    if swap:
        text = text.replace('when : "B&!C"', 'when : "SWAP"').replace(
            'when : "!B&C"', 'when : "B&!C"').replace('when : "SWAP"', 'when : "!B&C"')
    path = tmp_path / "cells.lib"
    path.write_text(text)
    found = stagecheck.Liberty([path], ["ao"])
    _, side = stagecheck.choose_state(found, "ao", "A", "X", "rise", "rise", 0.1, 0.01)
    print(side)
    assert side == ({"B": 1, "C": 0} if swap else {"B": 0, "C": 1})


def test_state_without_when_is_the_first_that_sensitises():
    _, side = stagecheck.choose_state(liberty(), "inv", "A", "Y", "rise", "fall", 0.1, 0.01)
    assert side == {}


# Missing inputs

def test_missing_spef_stops_with_one_line(case, monkeypatch):
    (case / "routed.spef").unlink()
    with pytest.raises(StageError, match="no SPEF") as error:
        run_check(case, {}, monkeypatch)
    assert "\n" not in str(error.value)


def test_missing_driver_netlist_stops_with_one_line(case, monkeypatch):
    (case / "extracted" / "inv.spice").unlink()
    with pytest.raises(StageError, match="inv.spice") as error:
        run_check(case, {}, monkeypatch)
    print(error.value)
    assert "\n" not in str(error.value)


def test_instance_not_in_the_netlist_stops_with_one_line(case, monkeypatch):
    text = (case / "routed.v").read_text().replace(" xo u2 ", " xo u9 ")
    (case / "routed.v").write_text(text)
    with pytest.raises(StageError, match="u2 is not in the routed netlist") as error:
        run_check(case, {}, monkeypatch)
    assert "\n" not in str(error.value)


def test_garbled_report_stops(case, monkeypatch):
    path = case / "path_rise.rpt"
    path.write_text(path.read_text().replace("u1/Y (inv)", "u1/Y inv"))
    with pytest.raises(StageError, match="can't read path line"):
        run_check(case, {}, monkeypatch)


def test_no_path_stops(case, monkeypatch):
    (case / "path_fall.rpt").write_text("No paths found.\n")
    with pytest.raises(StageError, match="no path"):
        run_check(case, {}, monkeypatch)


# Block report

def test_report_table_gives_every_run(case, monkeypatch):
    from ibsplitvt.block import document
    results = run_check(case, {"delay": 0.36e-9, "before": 0.0, "after": 1.8,
                               "pin_before": 1.8, "pin_after": 0.0}, monkeypatch)
    lines = document.stage_sim_lines(results)
    rows = [line for line in lines if line.startswith("u2 ")]
    print("\n".join(lines))
    assert len(rows) == 2
    assert all("360.0" in line and "301.0" in line and "1.196" in line and "miss" in line
               for line in rows)
    assert "2 of 2 stages are misses." in " ".join(lines)


def test_report_without_a_stage_check_says_so():
    from ibsplitvt.block import document
    assert "no transistor-level stage check" in " ".join(document.stage_sim_lines(None))


# Input ports

def port_runs(folder):
    netlist = stagecheck.read_netlist((folder / "routed.v").read_text())
    totals = stagecheck.spef_totals((folder / "routed.spef").read_text())
    drivers = stagecheck.sdc_drivers((folder / "routed.sdc").read_text())
    item = {"instance": "u1", "cell": "inv", "corner": "tt", "worst_at": ["tt"],
            "output": "u1/Y", "input": "u1/A", "driver": "a", "driver_cell": "",
            "driver_output": "a", "driver_input": "a",
            "reports": {"worst": str(folder / "path_fall.rpt"),
                        "rise": str(folder / "path_fall.rpt"),
                        "fall": str(folder / "path_rise.rpt")}}
    return stagecheck.plan(item, "tt", netlist, totals, liberty(), {}, drivers)


def test_port_stage_starts_at_the_driving_cell_input(case):
    runs = port_runs(case)
    for run in runs:
        print(run.edge, run.driver_cell, run.driver_edge, run.sta_ns, run.loads)
        assert run.port and run.driver_cell == "inv"
        assert run.driver_edge == ("fall" if run.edge == "rise" else "rise")
        assert run.sta_ns == pytest.approx(0.12)
        assert run.slew_ns == 0.0
        assert run.loads["d_Y"] == pytest.approx(0.0005)


def test_port_stage_takes_off_the_unloaded_driving_cell(case):
    run = port_runs(case)[0]
    netlists = {"inv": case / "extracted" / "inv.spice"}
    deck = stagecheck.deck_text(run, CORNER, "models.lib", netlists)
    assert "xidle in 0 0 VPWR VPWR idle_Y inv" in deck
    values = {"delay": 0.2e-9, "idle": 0.07e-9, "before": 1.8, "after": 0.0}
    found = stagecheck.row(run, values, 1.8)
    print(found["simulated_ns"], found["port_idle_ns"])
    assert found["simulated_ns"] == pytest.approx(0.13)
    with pytest.raises(StageError, match="unloaded driving cell"):
        stagecheck.row(run, dict(values, idle=None), 1.8)
