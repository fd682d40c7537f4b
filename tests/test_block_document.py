"""Block report writer"""

from pathlib import Path

import pytest

from ibsplitvt.block import document

SDC = Path(__file__).resolve().parents[1] / "block" / "crc16" / "constraint.sdc"
FIGURES = {"period": 5.0, "uncertainty": 0.1, "input_delay": 1.0, "output_delay": 1.0,
           "driver": "kit_buf_2", "load": 0.005}


def path(arrival, slack):
    return {"arrival_ns": arrival, "slack_ns": slack, "start": "data[0]", "end": "r/D",
            "points": [{"pin": "data[0]", "instance": "", "cell": "", "arrival_ns": 1.0},
                       {"pin": "u1/A", "instance": "u1", "cell": "kit_xor2_1", "arrival_ns": 1.0},
                       {"pin": "u1/X", "instance": "u1", "cell": "kit_xor2_1", "arrival_ns": 1.2}]}


def build(setup_tt, setup_ss):
    return {"timing": {"corners": {"tt": {"setup": path(setup_tt, 1.0), "hold": path(0.8, 0.5)},
                                   "ss": {"setup": path(setup_ss, 0.1), "hold": path(1.6, 1.0)}},
                       "cell_area_um2": 100.0, "core_area_um2": 250.0, "die_area_um2": 300.0,
                       "cells": {}},
            "times": {"synth": 9.0, "route": 60.0}}


def figures(slack_tt, slack_ss, worst_tt=1.0, worst_ss=0.1):
    return {"tt": {"slack_ns": slack_tt, "worst_ns": worst_tt, "load_pf": 0.01},
            "ss": {"slack_ns": slack_ss, "worst_ns": worst_ss, "load_pf": 0.01}}


def results(kit, lib):
    found = {"kit": build(*kit), "lib": build(*lib), "jobs": 2,
             "simulation": {"messages": 1000}}
    found["judge"] = {
        "margin": 0.1, "floor_ns": 0.6, "short_net_pf": 0.001, "seconds": 8.0,
        "candidates": [{"instance": "u7", "master": "sky130_fd_sc_hd__nand2_1",
                        "cell": "sg1_nand2_1", "kind": "swap", "pins": {},
                        "before": figures(2.0, 0.4), "after": figures(2.1, 0.3),
                        "outcome": "refused", "note": "slower in either pin order"},
                       {"instance": "u9", "master": "sky130_fd_sc_hd__mux2_2",
                        "cell": "tgmux2_1", "kind": "swap", "pins": {},
                        "before": figures(2.0, 0.4), "after": figures(2.2, 0.5),
                        "outcome": "kept", "note": ""}],
        "kept": [{"instance": "u9", "master": "sky130_fd_sc_hd__mux2_2", "cell": "tgmux2_1",
                  "kind": "swap"}]}
    stage = {"instance": "u9", "cell": "tgmux2_1", "master": "sky130_fd_sc_hd__mux2_2",
             "kind": "swap", "removed": False,
             "corners": {"tt": {"input": "u9/A0", "library_ns": 0.25, "kit_ns": 0.2},
                         "ss": {"input": "u9/A0", "library_ns": 0.4, "kit_ns": 0.5}}}
    found["lib"].update(
        removed=[], kept=[], pathcheck={"arcs": [], "reported_ns": 0.5, "table_ns": 0.5,
                                        "difference": 0.0, "tolerance": 0.01},
        passes=[{"kept": ["u9"], "stages": [stage], "undone": ["u9"]},
                {"kept": [], "stages": [], "undone": []}])
    return found


def ratio_rows(text):
    table = text[text.index("Corner  All-kit (ps)"):]
    return [line.split() for line in table.splitlines()[2:4]]


def test_ratio_is_library_over_kit_in_both_orders():
    faster = "\n".join(document.write(results((3.0, 5.0), (2.4, 5.5)), "cmd", "abc1234", FIGURES))
    assert ratio_rows(faster) == [["tt", "3000.0", "2400.0", "0.800"],
                                  ["ss", "5000.0", "5500.0", "1.100"]]
    slower = "\n".join(document.write(results((2.4, 5.5), (3.0, 5.0)), "cmd", "abc1234", FIGURES))
    assert ratio_rows(slower) == [["tt", "2400.0", "3000.0", "1.250"],
                                  ["ss", "5500.0", "5000.0", "0.909"]]


def test_report_names_its_run_and_every_candidate():
    text = "\n".join(document.write(results((3.0, 5.0), (2.4, 5.5)), "ibsplitvt block crc16",
                                    "abc1234", FIGURES))
    assert text.splitlines()[0].startswith(".. Written by ibsplitvt block")
    assert "``ibsplitvt block crc16`` at commit abc1234" in text
    refused = next(line for line in text.splitlines() if line.startswith("u7 "))
    assert "2000.0 > 2100.0" in refused and "400.0 > 300.0" in refused
    assert "refused" in refused
    mux = next(line for line in text.splitlines() if line.startswith("u9 "))
    print(mux)
    assert mux.split()[:4] == ["u9", "mux2_2", "tgmux2_1", "swap"]
    assert "2000.0 > 2200.0" in mux and "400.0 > 500.0" in mux and "kept" in mux


def test_report_lists_every_undo_with_both_stage_delays():
    text = "\n".join(document.write(results((3.0, 5.0), (2.4, 5.5)), "cmd", "abc1234", FIGURES))
    row = next(line for line in text.splitlines() if line.strip().startswith("1  ") and "u9" in line)
    print(row)
    assert "250.0 / 200.0" in row and "400.0 / 500.0" in row and "undone" in row
    assert "Undone: u9." in " ".join(text.split())


def test_report_gives_the_periods_of_the_last_search():
    periods = {"command": "make block-period", "commit": "def5678", "steps": 4,
               "resolution_ns": 0.025, "start_ns": 5.0,
               "builds": {"kit": {"period_ns": 4.375, "tried": [
                              {"period_ns": 5.0, "slack_ns": 0.5},
                              {"period_ns": 4.6, "slack_ns": 0.1}]},
                          "lib": {"period_ns": 4.45, "tried": [
                              {"period_ns": 5.0, "slack_ns": 0.4}]}}}
    text = " ".join(document.write(results((3.0, 5.0), (2.4, 5.5)), "cmd", "abc1234", FIGURES,
                                   periods))
    assert "``make block-period`` at commit def5678" in text
    assert "4.375" in text and "4.450" in text
    missing = " ".join(document.write(results((3.0, 5.0), (2.4, 5.5)), "cmd", "abc1234",
                                      FIGURES))
    assert "has not been searched yet" in missing


def test_report_names_every_mux2_drive_that_the_swap_step_tries():
    text = " ".join(document.write(results((3.0, 5.0), (2.4, 5.5)), "cmd", "abc1234", FIGURES))
    assert "Each mux2 (sky130_fd_sc_hd__mux2_1, mux2_2 and mux2_4) is then tried as tgmux2_1" in text


def test_constraints_are_read_from_the_block_sdc():
    found = document.constraints(SDC.read_text())
    print(found)
    assert found["period"] > 0 and found["driver"].startswith("sky130_fd_sc_hd__")


def test_report_quotes_the_constraints():
    text = "\n".join(document.write(results((3.0, 5.0), (2.4, 5.5)), "cmd", "abc1234",
                                    dict(FIGURES, period=7.5)))
    assert "a 7.5 ns clock" in text and "kit_buf_2" in text


def test_missing_or_doubled_constraint_fails():
    text = SDC.read_text()
    with pytest.raises(document.DocumentError, match="0 period"):
        document.constraints(text.replace("create_clock", "# no clock"))
    with pytest.raises(document.DocumentError, match="2 load"):
        document.constraints(text + "set_load 0.01 [all_outputs]\n")


def with_gdi_candidate(found):
    found["judge"]["candidates"].append(
        {"instance": "mask3/_0_", "master": "sky130_fd_sc_hd__nor2b_4", "cell": "gdi_f1_1",
         "kind": "swap", "pins": {"A": "G", "B_N": "P", "Y": "Y"},
         "before": figures(2.0, 0.4), "after": figures(2.0, 0.3),
         "outcome": "refused", "note": "slower in its own pin order"})
    return found


def test_report_names_gdi_candidates_with_their_pin_maps():
    figures = with_gdi_candidate(results((3.0, 5.0), (2.4, 5.5)))
    text = "\n".join(document.write(figures, "cmd", "abc1234", FIGURES))
    row = next(line for line in text.splitlines() if line.startswith("mask3/_0_ "))
    print(row)
    assert row.split()[:4] == ["mask3/_0_", "nor2b_4", "gdi_f1_1", "swap"]
    assert "400.0 > 300.0" in row and "A to G, B_N to P and Y to Y" in row
    joined = " ".join(text.split())
    assert ("(sky130_fd_sc_hd__and2b_1, and2b_2, and2b_4, nor2b_1, nor2b_2 and nor2b_4) is "
            "then tried as gdi_f1_1") in joined
    assert "A_N to G, B to P and X to Y from an and2b" in joined
    assert "The all-kit build maps it to nor2b_4." in joined


def test_stage_delay_runs_from_input_pin_to_the_next_input_pin():
    points = [("data[0]", "", "", 1.0), ("input1/A", "input1", "sky130_fd_sc_hd__buf_2", 1.02),
              ("input1/X", "input1", "sky130_fd_sc_hd__buf_2", 1.15),
              ("u1/B", "u1", "sky130_fd_sc_hd__xor2_1", 1.16),
              ("u1/X", "u1", "sky130_fd_sc_hd__xor2_1", 1.40),
              ("r/D", "r", "sky130_fd_sc_hd__dfxtp_1", 1.43)]
    path = {"points": [{"pin": pin, "instance": instance, "cell": cell, "arrival_ns": arrival}
                       for pin, instance, cell, arrival in points]}
    rows = document.stage_rows(path)
    print(rows)
    assert rows == [["data[0]", "port", "1020.0"], ["input1", "buf_2", "140.0"],
                    ["u1", "xor2_1", "270.0"], ["r", "dfxtp_1", "endpoint"]]
    total = sum(float(row[2]) for row in rows[:-1])
    assert total == pytest.approx(1430.0)


@pytest.mark.parametrize("library, word", [(0.5, "100.0 ps slower"), (0.3, "100.0 ps faster")])
def test_coverage_cost_names_the_sense(library, word):
    judged = {"candidates": [{"instance": "c1", "master": "sky130_fd_sc_hd__nor2b_1",
                              "cell": "gdi_f1_1", "kind": "coverage", "outcome": "kept",
                              "before": figures(2.0, 0.9), "after": figures(2.0, 0.8)}]}
    last = {"stages": [{"instance": "c1", "removed": False,
                        "corners": {"ss": {"library_ns": library, "kit_ns": 0.4}}}]}
    sentence = document.coverage_sentence(judged, last)
    print(sentence)
    assert f"c1 (gdi_f1_1) is {word} than nor2b_1 at ss" in sentence
