"""Command line refusals"""

import os
import signal
import time
from pathlib import Path

import pytest

from ibsplitvt.cli import main

LIBRARY = ("sg1_nand2_1", "sg2_nand2_1")


@pytest.fixture
def workspace(tmp_path, tmp_path_factory, monkeypatch):
    """An empty working folder, a stand-in kit, and a PATH with no tools on it."""
    kit = tmp_path_factory.mktemp("pdk")
    rcfile = kit / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    rcfile.parent.mkdir(parents=True)
    rcfile.write_text("")

    # Mark the project's root
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "ibsplitvt.toml").write_text("")

    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("PDK", raising=False)
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setenv("PATH", str(tmp_path_factory.mktemp("bin")))
    return tmp_path


def refused(capsys, workspace, *argv, status=2):
    """Run the command line and return its one stderr line, checking nothing was written."""
    before = sorted(workspace.rglob("*"))
    found = main(list(argv))
    out, err = capsys.readouterr()
    lines = err.splitlines()

    assert found == status
    assert out == ""
    assert len(lines) == 1, lines
    assert sorted(workspace.rglob("*")) == before
    return lines[0]


# Cell names

@pytest.mark.parametrize("argv", [
    ["build", "nand9"],
    ["build", "sg1_nand2_1", "nand9"],
    ["build", "--layout", "nand9"],
    ["check", "nand9"],
])
def test_unknown_cell(capsys, workspace, argv):
    line = refused(capsys, workspace, *argv)
    assert "'nand9'" in line
    assert all(name in line for name in LIBRARY)


@pytest.mark.parametrize("name", ["sg1_nand2", "SG1_NAND2_1", "sg1_nand2_1 "])
def test_near_cell_name(capsys, workspace, name):
    line = refused(capsys, workspace, "build", name)
    assert f"unknown cell {name!r}" in line


@pytest.mark.parametrize("command", ["build", "check"])
def test_empty_cell_list(capsys, workspace, command):
    line = refused(capsys, workspace, command)
    assert "no cell named" in line
    assert all(name in line for name in LIBRARY)


def test_cells_and_all(capsys, workspace):
    line = refused(capsys, workspace, "build", "--all", "sg1_nand2_1")
    assert "--all" in line


# Kit names

def test_unknown_kit(capsys, workspace):
    line = refused(capsys, workspace, "build", "sg1_nand2_1", "--kit", "nokit")
    assert "'nokit'" in line
    assert "sky130A" in line


def test_unknown_kit_from_environment(capsys, workspace, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    line = refused(capsys, workspace, "build", "sg1_nand2_1")
    assert "'nokit'" in line
    assert "sky130A" in line


def test_unknown_kit_without_kit_root(capsys, workspace, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    line = refused(capsys, workspace, "build", "sg1_nand2_1", "--kit", "nokit")
    assert "'nokit'" in line


def test_kit_without_magicrc(capsys, workspace, monkeypatch, tmp_path_factory):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path_factory.mktemp("empty_pdk")))
    line = refused(capsys, workspace, "build", "sg1_nand2_1")
    assert "sky130A.magicrc" in line


# Missing tools

@pytest.mark.parametrize("argv", [
    ["build", "sg1_nand2_1"],
    ["build", "--layout", "sg2_nand2_1"],
    ["build", "--all", "--kit", "sky130A"],
])
def test_missing_magic(capsys, workspace, argv):
    line = refused(capsys, workspace, *argv)
    assert "magic" in line
    assert "PATH" in line


def test_missing_signoff(capsys, workspace):
    line = refused(capsys, workspace, "check", "--all")
    assert "signoff" in line


# Project root and build folder

def stand_in(name):
    """An executable of that name on PATH, which the refusals must never run."""
    path = Path(os.environ["PATH"]) / name
    path.write_text("#!/bin/sh\necho \"$0 was run\" >&2\nexit 9\n")
    path.chmod(0o755)


@pytest.mark.parametrize("argv", [
    ["build", "--layout", "sg1_nand2_1"],
    ["build", "--all"],
    ["char", "--all", "--corner", "tt"],
    ["check", "--all"],
    ["views"],
    ["block", "crc16"],
])
def test_outside_the_project_root(capsys, workspace, argv):
    (workspace / "signoff" / "ibsplitvt.toml").unlink()
    line = refused(capsys, workspace, *argv)
    assert "run ibsplitvt from the project's root" in line
    assert "signoff/ibsplitvt.toml" in line
    assert not (workspace / "build").exists()


@pytest.mark.parametrize("argv", [["build", "--layout", "sg1_nand2_1"],
                                  ["build", "sg2_nand2_1"]])
def test_build_folder_that_is_a_file(capsys, workspace, argv):
    stand_in("magic")
    stand_in("signoff")
    (workspace / "build").write_text("not a folder\n")
    line = refused(capsys, workspace, *argv)
    assert line == "ibsplitvt: build is not a folder, so nothing can be written under it"


def test_build_folder_behind_a_broken_link(capsys, workspace):
    stand_in("magic")
    (workspace / "build").symlink_to(workspace / "gone" / "build")
    line = refused(capsys, workspace, "build", "--layout", "sg1_nand2_1")
    assert "build can't be written" in line


# Block names, cores and views

@pytest.mark.parametrize("design", ["nokit", "gcd", "crc16 "])
def test_unknown_block(capsys, workspace, design):
    line = refused(capsys, workspace, "block", design)
    assert f"unknown block {design!r}; accepted: crc16" in line


@pytest.mark.parametrize("argv", [["block", "crc16", "--jobs", "0"],
                                  ["char", "--all", "--corner", "tt", "--jobs", "-1"]])
def test_jobs_under_one(capsys, workspace, argv):
    stand_in("ngspice")
    stand_in("signoff")
    line = refused(capsys, workspace, *argv)
    assert "--jobs must be at least 1" in line


def test_block_without_its_tools(capsys, workspace, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(workspace))
    line = refused(capsys, workspace, "block", "crc16")
    assert "not on PATH; the block flow needs" in line


# Committed views that do not read

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def block_workspace(workspace, monkeypatch):
    """The workspace with every tool of the block flow on PATH, a flow folder and the
    committed LEF and Liberty."""
    for tool in ("make", "yosys", "openroad", "klayout", "iverilog", "vvp"):
        stand_in(tool)
    flow = workspace / "flow"
    flow.mkdir()
    (flow / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(flow))
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    kit.mkdir(parents=True)
    for name in ("sky130_fd_sc_hd__tt_025C_1v80.lib", "sky130_fd_sc_hd__ss_100C_1v60.lib"):
        (kit / name).write_text("")
    for folder in ("lef", "lib/tt", "lib/ss"):
        (workspace / folder).mkdir(parents=True)
        for path in (ROOT / folder).iterdir():
            (workspace / folder / path.name).write_text(path.read_text())
    return workspace


def test_views_that_read(block_workspace):
    from ibsplitvt.block import flow

    flow.readable(flow.library_views(block_workspace, gds=False))


@pytest.mark.parametrize("path, cut", [("lib/tt/sg1_nand2_1.lib", 0.5),
                                       ("lib/ss/tgmux2_1.lib", 0.9),
                                       ("lef/gdi_f1_1.lef", 0.5),
                                       ("lef/ibsplitvt_site.lef", 0.8)])
def test_committed_view_cut_short(capsys, block_workspace, path, cut):
    view = block_workspace / path
    text = view.read_text()
    view.write_text(text[:int(len(text) * cut)])
    line = refused(capsys, block_workspace, "block", "crc16", status=1)
    assert line.startswith(f"ibsplitvt: {path} does not read")
    assert not (block_workspace / "build").exists()


def test_liberty_of_another_cell(capsys, block_workspace):
    view = block_workspace / "lib" / "tt" / "sg1_nand2_1.lib"
    view.write_text(view.read_text().replace('cell ("sg1_nand2_1")', 'cell ("sg1_nand2_9")'))
    line = refused(capsys, block_workspace, "block", "crc16", status=1)
    assert "does not read" in line and "sg1_nand2_1" in line


# Interrupts

@pytest.mark.parametrize("signum", [signal.SIGTERM, signal.SIGINT])
def test_signal_ends_a_run_with_one_line(capsys, workspace, monkeypatch, signum):
    from ibsplitvt import cli

    def killed(args):
        os.kill(os.getpid(), signum)
        time.sleep(5)
        return 0

    # A shell without job control starts background jobs with SIGINT ignored
    previous = signal.signal(signal.SIGINT, signal.default_int_handler)
    monkeypatch.setattr(cli, "run", killed)
    before = signal.getsignal(signal.SIGTERM)
    try:
        line = refused(capsys, workspace, "views", status=130)
    finally:
        signal.signal(signal.SIGINT, previous)
    assert line == "ibsplitvt: interrupted"
    assert signal.getsignal(signal.SIGTERM) is before
