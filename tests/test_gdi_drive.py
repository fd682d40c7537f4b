"""GDI drive bench"""

import importlib.util
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "gdi_drive.py"
loaded = importlib.util.spec_from_file_location("gdi_drive", SCRIPT)
bench = importlib.util.module_from_spec(loaded)
loaded.loader.exec_module(bench)

STANDIN = ROOT / "tests" / "cases" / "gdi" / "gdi_f1_1_standin.spice"
VDD = 1.8

INVERTER = """* made-up netlist without gdi_f1_1
.subckt nokit__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
"""


def settled(p_high=VDD, y_high=VDD, p_low=0.0, y_low=0.0, current=1e-11):
    """One sample of every edge, at the given levels."""
    found = []
    for edge, (_, g, p) in enumerate(bench.EDGES):
        y = int(not g and p)
        found.append(bench.Sample(0, edge, g, p, p_high if p else p_low, y_high if y else y_low,
                                  current))
    return found


def limits():
    """The gdi_drive rows of the project's specification, as figure: (min, max)."""
    rows = tomllib.loads((ROOT / "signoff" / "ibsplitvt.toml").read_text())["spec"]
    found = {row["figure"].split(".", 1)[1]: (row.get("min"), row.get("max"))
             for row in rows if row["figure"].startswith("gdi_drive.")}
    assert set(found) == {"p_high_share", "y_high_share", "supply_na"}
    return found


def printed(values):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in bench.report(values)}


def test_edges_reach_every_state_from_both_inputs():
    edges = {(pin, g, p) for pin, g, p in bench.EDGES}
    assert len(edges) == 8
    for g in (0, 1):
        for p in (0, 1):
            pins = {pin for pin, edge_g, edge_p in bench.EDGES if (edge_g, edge_p) == (g, p)}
            assert pins == {"G", "P"}


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_over_states_in_either_order(reverse):
    samples = settled()
    weak = [bench.Sample(1, sample.edge, sample.g, sample.p,
                         1.2 if sample.p else 0.3, 1.1 if sample.y else 0.2, 5e-9)
            for sample in samples if sample.edge == 3 or sample.p]
    found = bench.figures(weak + samples if reverse else samples + weak, VDD)
    print(found)
    assert found["p_high_share"] == pytest.approx(1.2 / VDD)
    assert found["y_high_share"] == pytest.approx(1.1 / VDD)
    assert found["p_low_share"] == pytest.approx(0.3 / VDD)
    assert found["y_low_share"] == pytest.approx(0.2 / VDD)
    assert found["supply_na"] == pytest.approx(5.0)


def test_figure_just_past_each_limit_is_printed_past_it():
    bounds = limits()
    least_p, least_y = bounds["p_high_share"][0], bounds["y_high_share"][0]
    most_current = bounds["supply_na"][1]
    values = printed(bench.figures(settled(p_high=(least_p - 1e-4) * VDD, y_high=(least_y - 1e-4) * VDD,
                                           current=(most_current + 1e-3) * 1e-9), VDD))
    print(values)
    assert values["p_high_share"] < least_p
    assert values["y_high_share"] < least_y
    assert values["supply_na"] > most_current
    values = printed(bench.figures(settled(p_high=(least_p + 1e-4) * VDD, y_high=(least_y + 1e-4) * VDD,
                                           current=(most_current - 1e-3) * 1e-9), VDD))
    assert values["p_high_share"] > least_p
    assert values["y_high_share"] > least_y
    assert values["supply_na"] < most_current


def test_samples_without_a_high_state_fail():
    with pytest.raises(bench.BenchError, match="no sample has y high"):
        bench.figures([sample for sample in settled() if not sample.y], VDD)


def test_readings_missing_or_garbled_fail():
    names = ["p_0_0", "y_0_0"]
    assert bench.readings("p_0_0 = 1.8\ny_0_0 = 1e-9\n", names, "log") == {"p_0_0": 1.8, "y_0_0": 1e-9}
    with pytest.raises(bench.BenchError, match="printed no y_0_0"):
        bench.readings("p_0_0 = 1.8\n", names, "log")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.readings("p_0_0 = 1.8\ny_0_0 = failed\n", names, "log")
    with pytest.raises(bench.BenchError, match="not a finite number"):
        bench.readings("p_0_0 = nan\ny_0_0 = 0\n", names, "log")
    with pytest.raises(bench.BenchError, match="2 different values"):
        bench.readings("p_0_0 = 1.8\np_0_0 = 1.7\ny_0_0 = 0\n", names, "log")


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on the PATH that prints the given text and exits with the given status."""
    folder = tmp_path / "bin"
    folder.mkdir()

    def make(text, status=0):
        script = folder / "ngspice"
        script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {status}\n")
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    return make


def test_failed_or_garbled_ngspice_run_fails(tmp_path, fake_ngspice):
    fake_ngspice("low_0 = 1.8", status=1)
    with pytest.raises(bench.BenchError, match="ngspice exited 1"):
        bench.simulate(tmp_path / "run", "polarity", "* deck\n", ["low_0"])
    fake_ngspice("Error: unknown subckt: xcell_0")
    with pytest.raises(bench.BenchError, match="ngspice reported"):
        bench.simulate(tmp_path / "run", "polarity", "* deck\n", ["low_0"])
    fake_ngspice("low_0 = 1.8x3")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.simulate(tmp_path / "run", "polarity", "* deck\n", ["low_0"])
    fake_ngspice("")
    with pytest.raises(bench.BenchError, match="printed no low_0"):
        bench.simulate(tmp_path / "run", "polarity", "* deck\n", ["low_0"])


def test_driver_polarity():
    assert bench.inverting({"low_0": 1.8, "high_0": 0.0, "low_1": 1.79, "high_1": 0.01}, VDD, 2)
    assert not bench.inverting({"low_0": 0.0, "high_0": 1.8}, VDD, 1)
    with pytest.raises(bench.BenchError, match="does not switch"):
        bench.inverting({"low_0": 1.8, "high_0": 1.2}, VDD, 1)
    with pytest.raises(bench.BenchError, match="inverts in some states"):
        bench.inverting({"low_0": 1.8, "high_0": 0.0, "low_1": 0.0, "high_1": 1.8}, VDD, 2)


def test_cell_ports_are_read():
    ports = bench.cell_ports(STANDIN.read_text(), "standin")
    assert ports == ("G", "P", "VGND", "VNB", "VPB", "VPWR", "Y")


def test_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="holds 0 .subckt gdi_f1_1"):
        bench.cell_ports(INVERTER, "inverter")
    with pytest.raises(bench.BenchError, match="holds 2 .subckt gdi_f1_1"):
        bench.cell_ports(STANDIN.read_text() * 2, "twice")
    with pytest.raises(bench.BenchError, match="can't read the netlist"):
        bench.read_netlist(tmp_path / "nokit.spice")


def test_bench_exits_with_one_line_without_the_cell(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(INVERTER)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for name, value in {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_HEADER": str(header),
                        "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_NETLIST": str(netlist)}.items():
        monkeypatch.setenv(name, value)
    assert bench.main() == 1
    error = capsys.readouterr().err
    print(error)
    assert len(error.strip().splitlines()) == 1
    assert "holds 0 .subckt gdi_f1_1" in error


def test_driver_lines_hold_the_other_inputs():
    output = bench.weakest.Output("nokit__a2111oi_0", "Y", "B1", 45.0,
                                  ({"A1": 0, "A2": 1, "C1": 0, "D1": 0},))
    ports = ("A1", "A2", "B1", "C1", "D1", "VGND", "VNB", "VPB", "VPWR", "Y")
    driver = bench.driver_of(output, [".subckt nokit__a2111oi_0 " + " ".join(ports), ".ends"], ports)
    line = bench.driver_line(driver, "xdrive_p_0", output.held[0], "p_in", "p_0", "vdrive_0")
    assert line == "xdrive_p_0 0 vdrive_0 p_in 0 0 0 0 vdrive_0 vdrive_0 p_0 nokit__a2111oi_0"
    with pytest.raises(bench.BenchError, match="don't match its Liberty pins"):
        bench.driver_of(output, [], ports[:-1])
