"""GDI degraded-low bench"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "gdi_levels.py"
loaded = importlib.util.spec_from_file_location("gdi_levels", SCRIPT)
bench = importlib.util.module_from_spec(loaded)
loaded.loader.exec_module(bench)

CASES = Path(__file__).resolve().parent / "cases" / "gdi"
STANDIN = CASES / "gdi_f1_1_standin.spice"
BUFFERED = CASES / "gdi_f1_1_buffered.spice"
BUFFERED_KEEPER = CASES / "gdi_f1_1_buffered_keeper.spice"
SCHEMATIC = CASES / "gdi_f1_1_buffered.cdl"
SCHEMATIC_KEEPER = CASES / "gdi_f1_1_buffered_keeper.cdl"
SCHEMATIC_HALF_KEEPER = CASES / "gdi_f1_1_half_keeper.cdl"
NODE = "a_454_50#"
NB = "a_112_302#"
KEEPER = "X11 a_454_50# a_112_302# VGND VNB"
SWAPPED = "X11 VGND a_112_302# a_454_50# VNB"
OUTPUT = "X6 Y a_112_302# VGND VNB"
RESTORE = "X5 VGND a_27_47# a_361_47# VNB"


@pytest.fixture
def netlist():
    return STANDIN.read_text()


def found_in(text):
    return bench.structure(bench.read_cell(text))


def names(devices):
    return sorted(device.name for device in devices)


def test_finds_node_inverter_output_and_keeper(netlist):
    found = found_in(netlist)
    print(f"node {found.node}, first inverter output {found.nb}, keepers {names(found.keepers)}")
    assert (found.node, found.nb, found.source) == (NODE, NB, "p")
    assert names(found.keepers) == ["X11"]


def test_keeper_matches_with_drain_and_source_swapped(netlist):
    assert KEEPER in netlist
    assert names(found_in(netlist.replace(KEEPER, SWAPPED)).keepers) == ["X11"]


def test_keeper_written_source_first_is_found():
    found = found_in(BUFFERED_KEEPER.read_text())
    print(f"node {found.node}, first inverter output {found.nb}, keepers {names(found.keepers)}")
    assert (found.node, found.nb) == ("a_361_47#", "a_529_47#")
    assert names(found.keepers) == ["X16"]


def test_restore_gated_by_the_complement_of_p_is_no_keeper():
    text = BUFFERED.read_text()
    assert RESTORE in text
    found = found_in(text)
    print(f"node {found.node}, GDI pfets from {found.source}, after the node {sorted(found.later)}")
    assert (found.node, found.nb, found.source) == ("a_361_47#", "a_529_47#", "a_193_47#")
    assert found.later == {"a_529_47#", "y"}
    assert found.keepers == []


def test_restore_gated_from_the_output_is_a_keeper():
    text = BUFFERED.read_text().replace(RESTORE, "X5 VGND Y a_361_47# VNB")
    assert names(found_in(text).keepers) == ["X5"]


def test_keeper_to_vpwr_is_a_keeper(netlist):
    moved = netlist.replace(KEEPER, "X11 a_454_50# a_112_302# VPWR VNB")
    assert names(found_in(moved).keepers) == ["X11"]


def test_device_gated_by_g_is_no_keeper(netlist):
    assert found_in(netlist.replace(KEEPER, "X11 a_454_50# G VGND VNB")).keepers == []


def test_every_keeper_is_found(netlist):
    doubled = netlist.replace(".ends", f"{SWAPPED.replace('X11', 'X19')} sky130_fd_pr__nfet_01v8 "
                                       "w=0.42 l=0.15\n.ends")
    assert names(found_in(doubled).keepers) == ["X11", "X19"]


def test_keeper_gated_from_inside_the_first_inverter_is_found(netlist):
    inner = netlist.replace(KEEPER, "X11 a_454_50# a_83_315# VGND VNB")
    assert names(found_in(inner).keepers) == ["X11"]


def test_node_without_gdi_nfet_fails(netlist):
    broken = netlist.replace("X8 VGND G a_454_50#", "X8 VGND G a_1_1#")
    with pytest.raises(bench.BenchError, match="0 nets are driven by both"):
        found_in(broken)


def test_node_is_found_in_any_case(netlist):
    found = found_in(netlist.replace("a_454_50#", "N"))
    assert found.node == "n" and names(found.keepers) == ["X11"]


def test_schematic_keeper_matches_the_standin(netlist):
    schematic = bench.read_schematic(SCHEMATIC_HALF_KEEPER)
    assert names(bench.structure(schematic).keepers) == ["XMK"]
    assert bench.unmatched(schematic, bench.read_cell(netlist)) == []


def test_schematic_keeper_missing_from_the_netlist_fails(tmp_path, monkeypatch):
    schematic = bench.read_schematic(SCHEMATIC_KEEPER)
    missing = bench.unmatched(schematic, bench.read_cell(BUFFERED.read_text()))
    assert names(missing) == ["XMK"]
    monkeypatch.setattr(bench, "simulate", no_simulation)
    with pytest.raises(bench.BenchError, match="schematic's keeper XMK .* has no match"):
        bench.run(corner(tmp_path), BUFFERED, SCHEMATIC_KEEPER)


def test_schematic_keeper_of_another_model_has_no_match():
    schematic = bench.read_schematic(SCHEMATIC_KEEPER)
    other = BUFFERED_KEEPER.read_text().replace(
        "X16 VGND a_529_47# a_361_47# VNB sky130_fd_pr__nfet_01v8 ",
        "X16 VGND a_529_47# a_361_47# VNB sky130_fd_pr__nfet_01v8_lvt ")
    assert names(bench.unmatched(schematic, bench.read_cell(other))) == ["XMK"]
    assert bench.unmatched(schematic, bench.read_cell(BUFFERED_KEEPER.read_text())) == []


def test_schematic_keeper_on_another_net_has_no_match():
    schematic = bench.read_schematic(SCHEMATIC_KEEPER)
    other = BUFFERED_KEEPER.read_text().replace("X16 VGND a_529_47# a_361_47# VNB",
                                                "X16 VPWR a_529_47# a_361_47# VNB")
    assert names(bench.unmatched(schematic, bench.read_cell(other))) == ["XMK"]


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no schematic"):
        bench.read_schematic(tmp_path / "absent.cdl")


def test_garbled_schematic_fails(tmp_path):
    garbled = tmp_path / "gdi_f1_1.cdl"
    garbled.write_text(SCHEMATIC.read_text().replace("XMR N PB VGND VNB", "XMR N PB"))
    with pytest.raises(bench.BenchError, match="schematic .*can't read this line"):
        bench.read_schematic(garbled)


def test_cut_copy_lacks_only_the_keeper(netlist):
    cell = bench.read_cell(netlist)
    found = bench.structure(cell)
    complete = bench.probed(cell, "gdi_f1_1_probed", found.node, found.nb)
    keeperless = bench.probed(cell, "gdi_f1_1_keeperless", found.node, found.nb, found.keepers)
    assert complete.splitlines()[0] == f".subckt gdi_f1_1_probed G P VGND VNB VPB VPWR Y {NODE} {NB}"
    assert keeperless.splitlines()[-1] == ".ends gdi_f1_1_keeperless"
    assert KEEPER not in keeperless and OUTPUT in keeperless
    assert len(keeperless.splitlines()) == len(complete.splitlines()) - 1
    bench.check_cut(keeperless, cell, found, found.keepers)


def test_cut_removes_every_keeper(netlist):
    doubled = netlist.replace(".ends", f"{SWAPPED.replace('X11', 'X19')} sky130_fd_pr__nfet_01v8 "
                                       "w=0.42 l=0.15\n.ends")
    cell = bench.read_cell(doubled)
    found = bench.structure(cell)
    keeperless = bench.probed(cell, "gdi_f1_1_keeperless", found.node, found.nb, found.keepers)
    assert "X11 " not in keeperless and "X19 " not in keeperless and "X18 " in keeperless
    bench.check_cut(keeperless, cell, found, found.keepers)


def test_keeper_left_in_the_copy_fails(netlist):
    cell = bench.read_cell(netlist)
    found = bench.structure(cell)
    uncut = bench.probed(cell, "gdi_f1_1_keeperless", found.node, found.nb)
    with pytest.raises(bench.BenchError, match="still holds the keeper X11"):
        bench.check_cut(uncut, cell, found, found.keepers)


def test_wrong_statement_cut_fails(netlist):
    cell = bench.read_cell(netlist)
    found = bench.structure(cell)
    output = next(device for device in cell.devices if device.name == "X6")
    wrong = bench.probed(cell, "gdi_f1_1_keeperless", found.node, found.nb, [output] + found.keepers)
    with pytest.raises(bench.BenchError, match="holds 17 devices, not 19 less the 1 cut"):
        bench.check_cut(wrong, cell, found, found.keepers)


def test_keeper_on_a_continuation_line_is_cut_whole(netlist):
    split = netlist.replace(KEEPER, KEEPER + "\n+")
    cell = bench.read_cell(split)
    found = bench.structure(cell)
    keeperless = bench.probed(cell, "gdi_f1_1_keeperless", found.node, found.nb, found.keepers)
    assert "X11 " not in keeperless and "\n+" not in keeperless


def test_instance_puts_pins_on_their_nets(netlist):
    cell = bench.read_cell(netlist)
    line = bench.instance(cell, "gdi_f1_1_probed", NODE, NB)
    assert line == "Xdut g p vgnd vgnd vpwr vpwr y node nb gdi_f1_1_probed"


def test_unknown_port_fails(netlist):
    cell = bench.read_cell(netlist.replace("VPWR Y\n", "VPWR Y EXTRA\n", 1))
    with pytest.raises(bench.BenchError, match="port EXTRA"):
        bench.instance(cell, "gdi_f1_1_probed", NODE, NB)


@pytest.mark.parametrize("garbled", [
    "X5 a_83_315# a_454_50#",
    "X5 a_83_315# a_454_50# a_112_302# VNB sky130_fd_pr__nfet_01v8 w=0.42 l",
    "X5 a_83_315# a_454_50# a_112_302# VNB some_subcircuit w=0.42 l=0.15",
    "Cw9 a_454_50# VGND two",
    "M5 a_83_315# a_454_50# a_112_302# VNB nmos",
])
def test_garbled_line_fails(netlist, garbled):
    lines = netlist.splitlines()
    lines.insert(3, garbled)
    with pytest.raises(bench.BenchError, match="can't read this line"):
        bench.read_cell("\n".join(lines))


def test_stray_continuation_fails():
    with pytest.raises(bench.BenchError, match="garbled"):
        bench.read_cell("+ w=0.42\n.subckt gdi_f1_1 G P VGND VNB VPB VPWR Y\n.ends\n")


def test_missing_cell_fails(netlist):
    with pytest.raises(bench.BenchError, match="0 .subckt gdi_f1_1"):
        bench.read_cell(netlist.replace("gdi_f1_1", "gdi_f1_2"))


def test_cell_without_ends_fails(netlist):
    with pytest.raises(bench.BenchError, match="no .ends"):
        bench.read_cell(netlist.replace(".ends gdi_f1_1", ""))


def signoff_environment(tmp_path, netlist=None):
    header = tmp_path / "header.spice"
    header.write_text("* made up for a test\n")
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_DIR": str(tmp_path / "run")}
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return environment


def run_script(environment):
    clean = {name: value for name, value in os.environ.items()
             if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={**clean, **environment})


def test_missing_netlist_variable_fails(tmp_path):
    result = run_script(signoff_environment(tmp_path))
    print(result.stderr)
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST is not set" in result.stderr
    assert result.stdout == ""


def test_missing_netlist_file_fails(tmp_path):
    result = run_script(signoff_environment(tmp_path, tmp_path / "absent.spice"))
    print(result.stderr)
    assert result.returncode != 0 and "no netlist" in result.stderr


def test_garbled_netlist_fails_before_any_run(tmp_path, netlist):
    garbled = tmp_path / "cells.spice"
    garbled.write_text(netlist.replace(KEEPER, "X11 a_454_50#"))
    result = run_script(signoff_environment(tmp_path, garbled))
    print(result.stderr)
    assert result.returncode != 0 and "can't read this line" in result.stderr


def test_garbled_vdd_fails(tmp_path):
    environment = signoff_environment(tmp_path, STANDIN)
    environment["SIGNOFF_VDD"] = "1.8V"
    result = run_script(environment)
    assert result.returncode != 0 and "SIGNOFF_VDD" in result.stderr


LOG = """Circuit: * gdi_f1_1 node with every keeper cut at tt
p_fall_s            =  5.416665e-10
node_cut_v          =  7.570890e-01
"""


def test_reads_measurements():
    values = bench.readings(LOG, ["p_fall_s", "node_cut_v"], "cut")
    assert values == {"p_fall_s": pytest.approx(5.416665e-10), "node_cut_v": pytest.approx(0.757089)}


def test_missing_measurement_fails():
    with pytest.raises(bench.BenchError, match="printed no node_high_v"):
        bench.readings(LOG, ["p_fall_s", "node_high_v"], "cut")


@pytest.mark.parametrize("value", ["failed", "nan", "inf", "7.57e-01V"])
def test_garbled_measurement_fails(value):
    with pytest.raises(bench.BenchError, match="node_cut_v"):
        bench.readings(LOG.replace("7.570890e-01", value), ["node_cut_v"], "cut")


def test_measurement_printed_twice_differently_fails():
    with pytest.raises(bench.BenchError, match="2 different values"):
        bench.readings(LOG + "node_cut_v = 0.5\n", ["node_cut_v"], "cut")


def completed(stdout, code=0, stderr=""):
    return subprocess.CompletedProcess(["ngspice"], code, stdout, stderr)


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    def absent(*args, **kwargs):
        raise FileNotFoundError("ngspice")
    monkeypatch.setattr(bench.subprocess, "run", absent)
    with pytest.raises(bench.BenchError, match="not on the PATH"):
        bench.simulate(tmp_path, "cut", "* deck\n.end\n", ["node_cut_v"])


def test_ngspice_timeout_fails(tmp_path, monkeypatch):
    def late(*args, **kwargs):
        raise subprocess.TimeoutExpired("ngspice", bench.TIMEOUT_S)
    monkeypatch.setattr(bench.subprocess, "run", late)
    with pytest.raises(bench.BenchError, match="ran past"):
        bench.simulate(tmp_path, "cut", "* deck\n.end\n", ["node_cut_v"])


def test_ngspice_exit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.subprocess, "run", lambda *args, **kwargs: completed(LOG, 1))
    with pytest.raises(bench.BenchError, match="exited 1"):
        bench.simulate(tmp_path, "cut", "* deck\n.end\n", ["node_cut_v"])


def test_ngspice_error_line_fails(tmp_path, monkeypatch):
    text = LOG + "Error: measure  node_high_v  :  out of interval\n"
    monkeypatch.setattr(bench.subprocess, "run", lambda *args, **kwargs: completed(text))
    with pytest.raises(bench.BenchError, match="reported 'Error: measure"):
        bench.simulate(tmp_path, "cut", "* deck\n.end\n", ["node_cut_v"])


def test_simulate_writes_one_thread_spiceinit(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.subprocess, "run", lambda *args, **kwargs: completed(LOG))
    values = bench.simulate(tmp_path, "cut", "* deck\n.end\n", ["node_cut_v"])
    assert values == {"node_cut_v": pytest.approx(0.757089)}
    assert "set num_threads=1" in (tmp_path / ".spiceinit").read_text()
    assert (tmp_path / "cut.log").read_text() == LOG


def test_stimulus_has_a_50_ps_slew():
    words = bench.stimulus(1.8).strip("PWL()").split()
    ramp = float(words[4]) - float(words[2])
    assert ramp * 0.6 == pytest.approx(50e-12)
    assert words[1] == words[3] == "1.8" and words[5] == "0"


def test_decks_sample_one_ns_after_p_and_ten_ns_for_the_static_state(tmp_path):
    corner = bench.Corner("tt", 1.8, tmp_path / "header.spice", tmp_path)
    cut = bench.cut_deck(corner, tmp_path / "keeperless.spice", "Xdut")
    held = bench.complete_deck(corner, tmp_path / "probed.spice", "Xdut")
    assert "let sample_s = p_fall_s + 1e-09" in cut and "when v(p)=0.9 fall=1" in cut
    assert "let static_s = p_fall_s + 1e-08" in held
    for deck in (cut, held, bench.switch_deck(corner, tmp_path / "p.spice", "Xdut"),
                 bench.static_deck(corner, tmp_path / "p.spice", "Xdut")):
        assert deck.startswith("* gdi_f1_1 ") and deck.rstrip().endswith(".end")


CANNED = {
    "switch": {"switch_v": 0.79},
    "cut": {"p_fall_s": 5.4e-10, "node_cut_v": 1.4e-6, "node_high_v": 1.8},
    "complete": {"p_fall_s": 5.4e-10, "node_low_v": 1.3e-7, "nb_high_v": 1.8},
    "static": {"op_node_v": 1.3e-7, "op_nb_v": 1.8, "op_supply_a": -6.4e-12},
}


def corner(tmp_path):
    return bench.Corner("tt", 1.8, tmp_path / "header.spice", tmp_path / "run")


def no_simulation(folder, name, deck, names):
    raise AssertionError(f"{name} was simulated")


def canned(folder, name, deck, names):
    return {key: CANNED[name][key] for key in names}


def test_cell_without_keeper_runs_with_none_cut(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "simulate", canned)
    figures = bench.run(corner(tmp_path), BUFFERED, SCHEMATIC)
    log = capsys.readouterr().err
    print(log)
    assert "no keeper found, so none is cut" in log
    assert "GDI pfets from a_193_47#" in log
    assert figures["low_margin_v"] == pytest.approx(0.79 - 1.4e-6)
    assert figures["static_current_pa"] == pytest.approx(6.4)
    keeperless = (tmp_path / "run" / "gdi_f1_1_keeperless.spice").read_text()
    complete = (tmp_path / "run" / "gdi_f1_1_probed.spice").read_text()
    assert "keepers cut: none" in keeperless.splitlines()[0]
    assert len(keeperless.splitlines()) == len(complete.splitlines())
    assert RESTORE in keeperless


def test_netlist_keeper_absent_from_the_schematic_is_cut(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "simulate", canned)
    bench.run(corner(tmp_path), STANDIN, SCHEMATIC)
    log = capsys.readouterr().err
    print(log)
    assert "keepers cut: X11 (a_454_50# a_112_302# vgnd)" in log
    assert KEEPER not in (tmp_path / "run" / "gdi_f1_1_keeperless.spice").read_text()


def test_matched_schematic_keeper_is_cut(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "simulate", canned)
    bench.run(corner(tmp_path), BUFFERED_KEEPER, SCHEMATIC_KEEPER)
    assert "keepers cut: X16 " in capsys.readouterr().err


def test_keeper_left_by_the_cut_stops_the_run(tmp_path, monkeypatch):
    real = bench.probed
    monkeypatch.setattr(bench, "probed", lambda cell, name, node, nb, cuts=(): real(cell, name, node, nb))
    monkeypatch.setattr(bench, "simulate", no_simulation)
    with pytest.raises(bench.BenchError, match="still holds the keeper X11"):
        bench.run(corner(tmp_path), STANDIN, SCHEMATIC_HALF_KEEPER)


def test_run_without_schematic_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "simulate", no_simulation)
    with pytest.raises(bench.BenchError, match="no schematic"):
        bench.run(corner(tmp_path), BUFFERED, tmp_path / "absent.cdl")
