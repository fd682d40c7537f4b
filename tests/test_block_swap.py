"""Swap step on small fixed netlists"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ibsplitvt import cells
from ibsplitvt.block import flow
from mutants import mutant
from test_block_judge import routed

sys.path.insert(0, str(Path(__file__).parent / "cases" / "judge"))
import make_spef  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "swap"


def models():
    """Verilog models of the library cells."""
    return [ROOT / "cells" / f"{name}.v" for name in cells.CELLS]


def judged(tmp_path, netlist, sdc):
    """The judge alone, without coverage cells, on a netlist as if routed."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    spef = tmp_path / "small.spef"
    make_spef.write(netlist, {}, "small", spef)
    kit, views = routed(tmp_path, netlist, "small", sdc, spef)
    return flow.judge(kit, tmp_path / "judge", views, os.environ["PDK_ROOT"], coverage=False)


def swapped(tmp_path, netlist, sdc):
    """Judge a netlist as if routed, with wires from make_spef, and apply the kept swaps to the
    same netlist as if synthesised; returns (judge record, swapped netlist path)."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    spef = tmp_path / "small.spef"
    make_spef.write(netlist, {}, "small", spef)
    kit, views = routed(tmp_path, netlist, "small", sdc, spef)
    record = flow.judge(kit, tmp_path / "judge", views, os.environ["PDK_ROOT"])
    build = flow.Build("lib", tmp_path / "lib", True)
    build.results.mkdir(parents=True)
    shutil.copyfile(kit.results / "6_final.odb", build.results / "1_synth.odb")
    shutil.copyfile(sdc, build.results / "1_synth.sdc")
    record["pathcheck"] = flow.apply(build, record["kept"], views, os.environ["PDK_ROOT"])
    return record, build.work / "swap" / "1_synth_swapped.v"


def instances(netlist):
    """Instance names and their cells."""
    return {name: cell for cell, name in re.findall(r"^\s*(\w+)\s+(\S+)\s*\(", netlist, re.M)}


def connections(netlist, instance):
    """Pin to net map of one instance."""
    found = re.search(rf"^\s*\w+\s+{instance}\s*\((.*?)\);", netlist, re.M | re.S)
    assert found, f"no instance {instance}"
    return dict(re.findall(r"\.(\w+)\(([^)]*)\)", found.group(1)))


@pytest.fixture(scope="module")
def loose(tmp_path_factory):
    """The judge and apply steps once on small.v under the loose clock."""
    return swapped(tmp_path_factory.mktemp("loose"), CASES / "small.v", CASES / "loose.sdc")


def test_swap_keeps_library_cells_on_the_right_instances(loose):
    record, path = loose
    swapped = path.read_text()
    cells = instances(swapped)

    # Only nand2_1 instances are NAND2 candidates, and only xor2_1 ones become islands
    tried = {item["instance"] for item in record["candidates"] if item["cell"] == "sg1_nand2_1"}
    assert tried == {"n_long", "n_short"}
    assert cells["n_wide"] == "sky130_fd_sc_hd__nand2_2"
    kept = {item["instance"]: item["cell"] for item in record["kept"]
            if item["kind"] != "island"}
    for name, cell in kept.items():
        assert cells[name] == cell
    assert sum(cell == "sg2_nand2_1" for cell in cells.values()) == 4
    gone = [name for name in ("x_first", "x_second", "x_spare") if name not in cells]
    assert len(gone) == 1, "exactly one xor2_1 becomes an island"
    assert record["pathcheck"]["arcs"]

    # Only the mux2 is a mux candidate, and it keeps its own pin order
    muxes = [item for item in record["candidates"] if item["cell"] == "tgmux2_1"]
    print("mux candidates:", [(item["instance"], item["kind"], item["outcome"]) for item in muxes])
    assert {item["instance"] for item in muxes} == {"m_select"}
    assert not any("exchanged" in item["note"] for item in muxes)
    assert cells["m_select"] == "tgmux2_1" and kept["m_select"] == "tgmux2_1"
    assert cells["m_inverting"] == "sky130_fd_sc_hd__mux2i_1"
    assert connections(swapped, "m_select") == {"A0": "x1", "A1": "q2", "S": "q4", "X": "m1"}


def equivalent(gold, gate):
    """Yosys proof that two netlists of module small match, register by register, with the
    kit's Liberty and the library cells' Verilog models."""
    kit = flow.kit_lib(os.environ["PDK_ROOT"], "tt")
    reads = f"read_liberty -ignore_miss_func {kit}; " + " ".join(
        f"read_verilog {path};" for path in models())
    # Drop the flattened pin names, which differ where a swap exchanged commutative pins
    script = (f"{reads} read_verilog {gold}; rename small gold; "
              f"read_verilog {gate}; rename small gate; "
              "flatten; opt_clean -purge; async2sync; equiv_make gold gate equiv; "
              "equiv_simple -seq 2; equiv_induct; equiv_status -assert")
    print(f"proving {Path(gate).name} equal to {Path(gold).name} with yosys")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                            env=dict(os.environ, TMPDIR="/tmp"))
    return result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]


def test_swap_keeps_the_function(loose):
    _, swapped = loose
    assert "gdi_f1_1 g_and" in swapped.read_text()
    proved, log = equivalent(CASES / "small.v", swapped)
    assert proved, log


def test_equivalence_proof_fails_on_a_changed_netlist(tmp_path):
    wrong = mutant(CASES / "small.v", tmp_path / "small_wrong.v",
                   [("nand2_1 n_long (.A(x3), .B(q3)", "nand2_1 n_long (.A(x3), .B(q4)", 1)],
                   "n_long takes q4 for q3, so it must not prove equal to small.v")
    proved, _ = equivalent(CASES / "small.v", wrong)
    assert not proved


@pytest.mark.parametrize("instance, first, second, reason", [
    ("m_select", "A0", "A1", "m_select takes A0 and A1 exchanged, which inverts its select"),
    ("g_and", "G", "P", "g_and takes G and P exchanged, so it gives !q3 & q0 for !q0 & q3"),
])
def test_proof_fails_with_data_inputs_exchanged(loose, tmp_path, instance, first, second,
                                                reason):
    _, swapped = loose
    pins = connections(swapped.read_text(), instance)
    exchanged = mutant(swapped, tmp_path / "exchanged.v",
                       [(f".{first}({pins[first]})", f".{first}({pins[second]})", 1),
                        (f".{second}({pins[second]})", f".{second}({pins[first]})", 1)],
                       reason)
    proved, _ = equivalent(CASES / "small.v", exchanged)
    assert not proved


@pytest.mark.parametrize("master", [name for name in flow.MUX2 if not name.endswith("_1")])
def test_every_mux2_drive_is_a_candidate(tmp_path, master):
    drive = mutant(CASES / "small.v", tmp_path / "drive.v",
                   [("sky130_fd_sc_hd__mux2_1 m_select", f"{master} m_select", 1)],
                   f"m_select as {master}, which the swap step must also try")
    record = judged(tmp_path / "build", drive, CASES / "loose.sdc")
    tried = [item for item in record["candidates"] if item["cell"] == "tgmux2_1"]
    assert {item["master"] for item in tried} == {master}


def test_swap_fails_without_a_mux_for_tgmux2_1(tmp_path):
    no_mux = mutant(CASES / "small.v", tmp_path / "no_mux.v",
                    [("sky130_fd_sc_hd__mux2_1 m_select (.A0(x1), .A1(q2), .S(q4), .X(m1))",
                      "sky130_fd_sc_hd__mux2i_1 m_select (.A0(x1), .A1(q2), .S(q4), .Y(m1))", 1)],
                    "no mux2, so no tgmux2_1 can be placed")
    with pytest.raises(flow.FlowError, match="placed no tgmux2_1"):
        swapped(tmp_path / "build", no_mux, CASES / "loose.sdc")


def test_swap_fails_without_an_xor_for_the_island(tmp_path):
    no_xor = mutant(CASES / "small.v", tmp_path / "no_xor.v",
                    [("sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__xor2_2", 3)],
                    "no xor2_1, so no SG2 island can be built")
    with pytest.raises(flow.FlowError, match="placed no sg2_nand2_1"):
        swapped(tmp_path / "build", no_xor, CASES / "loose.sdc")


def test_swap_fails_where_no_candidate_keeps_the_coverage_margin(tmp_path):
    with pytest.raises(flow.FlowError, match="placed no"):
        swapped(tmp_path, CASES / "small.v", CASES / "long.sdc")


def test_swap_moves_nets_of_and_not_cells_to_gdi_f1_1_by_pin_name(loose):
    record, path = loose
    swapped = path.read_text()
    cells_now = instances(swapped)

    # Both cells of !A & B are tried, once each, in their own pin order
    tried = [item for item in record["candidates"] if item["cell"] == "gdi_f1_1"]
    print("gdi_f1_1 candidates:", [(item["instance"], item["master"], item["outcome"])
                                   for item in tried])
    swaps = [item["instance"] for item in tried if item["kind"] == "swap"]
    assert sorted(swaps) == ["g_and", "g_nor"]
    assert not any("exchanged" in item["note"] for item in tried)
    maps = {item["instance"]: item["pins"] for item in tried}
    assert maps["g_and"] == {"A_N": "G", "B": "P", "X": "Y"}
    assert maps["g_nor"] == {"A": "G", "B_N": "P", "Y": "Y"}

    # Kept instances carry their nets on the mapped pins
    kept = {item["instance"]: item["cell"] for item in record["kept"]}
    assert kept.get("g_and") == "gdi_f1_1" and cells_now["g_and"] == "gdi_f1_1"
    assert connections(swapped, "g_and") == {"G": "q0", "P": "q3", "Y": "g1"}
    expected = ({"G": "q1", "P": "x2", "Y": "g2"} if kept.get("g_nor")
                else {"A": "q1", "B_N": "x2", "Y": "g2"})
    assert connections(swapped, "g_nor") == expected


@pytest.mark.parametrize("master", [name for name in flow.GDI_PINS if not name.endswith("_1")])
def test_every_drive_of_and_not_cells_is_a_candidate(tmp_path, master):
    instance, kit = ("g_and", "and2b_1") if "and2b" in master else ("g_nor", "nor2b_1")
    drive = mutant(CASES / "small.v", tmp_path / "drive.v",
                   [(f"sky130_fd_sc_hd__{kit} {instance}", f"{master} {instance}", 1)],
                   f"{instance} as {master}, which the swap step must also try")
    record = judged(tmp_path / "build", drive, CASES / "loose.sdc")
    tried = [item for item in record["candidates"]
             if item["instance"] == instance and item["kind"] == "swap"]
    assert [(item["master"], item["cell"]) for item in tried] == [(master, "gdi_f1_1")]


def test_swap_fails_without_a_cell_for_gdi_f1_1(tmp_path):
    no_gdi = mutant(CASES / "small.v", tmp_path / "no_gdi.v",
                    [("sky130_fd_sc_hd__and2b_1 g_and (.A_N(q0), .B(q3), .X(g1))",
                      "sky130_fd_sc_hd__and2_1 g_and (.A(q0), .B(q3), .X(g1))", 1),
                     ("sky130_fd_sc_hd__nor2b_1 g_nor (.A(q1), .B_N(x2), .Y(g2))",
                      "sky130_fd_sc_hd__nor2_1 g_nor (.A(q1), .B(x2), .Y(g2))", 1)],
                    "no cell of !A & B, so no gdi_f1_1 can be placed")
    with pytest.raises(flow.FlowError, match="placed no gdi_f1_1"):
        swapped(tmp_path / "build", no_gdi, CASES / "loose.sdc")


def test_pin_map_that_misses_a_pin_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "GDI_PINS", {"sky130_fd_sc_hd__and2b_1": (("A_N", "G"), ("B", "P"))})
    with pytest.raises(flow.FlowError, match="does not fit sky130_fd_sc_hd__and2b_1"):
        swapped(tmp_path, CASES / "small.v", CASES / "loose.sdc")
