"""Refusals of the char command"""

import os
import shutil
from pathlib import Path

import pytest

from ibsplitvt.cli import main

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "ibsplitvt.limits.toml"
LIBRARY = ("sg1_nand2_1", "sg2_nand2_1")


@pytest.fixture
def workspace(tmp_path, monkeypatch):
    """A working folder with the limits file, a stand-in kit, and a PATH with no tools on it."""
    rcfile = tmp_path / "pdk" / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    rcfile.parent.mkdir(parents=True)
    rcfile.write_text("")
    (tmp_path / "bin").mkdir()

    # Copy the specification's corners where the command looks for them
    work = tmp_path / "work"
    (work / "signoff").mkdir(parents=True)
    shutil.copy(LIMITS, work / "signoff" / LIMITS.name)
    (work / "signoff" / "ibsplitvt.toml").write_text("")

    monkeypatch.chdir(work)
    monkeypatch.delenv("PDK", raising=False)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    return work


def stand_in(name):
    """An executable of that name on PATH, which the refusals must never run."""
    path = Path(os.environ["PATH"]) / name
    path.write_text("#!/bin/sh\necho \"$0 was run\" >&2\nexit 9\n")
    path.chmod(0o755)


def refused(capsys, workspace, *argv):
    """Run the command line and return its one stderr line, checking nothing was written."""
    before = sorted(workspace.parent.rglob("*"))
    status = main(["char", *argv])
    out, err = capsys.readouterr()
    lines = err.splitlines()

    assert status != 0
    assert out == ""
    assert len(lines) == 1, lines
    assert sorted(workspace.parent.rglob("*")) == before
    assert not (workspace / "build").exists()
    return lines[0]


# Corner names

@pytest.mark.parametrize("argv, named", [
    (["sg1_nand2_1", "--corner", "ff"], "'ff'"),
    (["sg1_nand2_1", "--corner", "TT"], "'TT'"),
    (["sg1_nand2_1", "--corner", "tt", "--corner", "nocorner"], "'nocorner'"),
    (["--all", "--corner", "ss", "--corner", "tt "], "'tt '"),
])
def test_unknown_corner(capsys, workspace, argv, named):
    line = refused(capsys, workspace, *argv)
    assert f"unknown corner {named}" in line
    assert "accepted: tt, ss" in line


@pytest.mark.parametrize("argv", [["sg1_nand2_1"], ["--all"], ["sg2_nand2_1", "--kit", "nokit"]])
def test_no_corner(capsys, workspace, argv):
    line = refused(capsys, workspace, *argv)
    assert "no corner named" in line
    assert "tt, ss" in line


def test_limits_file_missing(capsys, workspace):
    (workspace / "signoff" / LIMITS.name).unlink()
    line = refused(capsys, workspace, "sg1_nand2_1", "--corner", "tt")
    assert "signoff/ibsplitvt.limits.toml is missing" in line


# Cell names

@pytest.mark.parametrize("argv, name", [
    (["nand9", "--corner", "tt"], "nand9"),
    (["sg1_nand2_1", "nand9", "--corner", "tt"], "nand9"),
    (["nand9"], "nand9"),
    (["sky130_fd_sc_hd__nand2_1", "--corner", "tt"], "sky130_fd_sc_hd__nand2_1"),
])
def test_unknown_cell(capsys, workspace, argv, name):
    line = refused(capsys, workspace, *argv)
    assert f"unknown cell {name!r}" in line
    assert all(name in line for name in LIBRARY)


def test_no_cell(capsys, workspace):
    line = refused(capsys, workspace, "--corner", "tt")
    assert "no cell named" in line
    assert all(name in line for name in LIBRARY)


def test_cells_and_all(capsys, workspace):
    line = refused(capsys, workspace, "--all", "sg1_nand2_1", "--corner", "tt")
    assert "--all" in line


# Kit and tools

def test_unknown_kit(capsys, workspace):
    line = refused(capsys, workspace, "sg1_nand2_1", "--corner", "tt", "--kit", "nokit")
    assert "'nokit'" in line
    assert "sky130A" in line


def test_kit_root_unset(capsys, workspace, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    line = refused(capsys, workspace, "sg1_nand2_1", "--corner", "tt")
    assert "PDK_ROOT" in line


@pytest.mark.parametrize("argv", [
    ["sg1_nand2_1", "--corner", "tt"],
    ["--all", "--corner", "tt", "--corner", "ss"],
])
def test_missing_ngspice(capsys, workspace, argv):
    stand_in("signoff")
    line = refused(capsys, workspace, *argv)
    assert line == "ibsplitvt: ngspice is not on PATH"


def test_missing_signoff(capsys, workspace):
    stand_in("ngspice")
    line = refused(capsys, workspace, "sg2_nand2_1", "--corner", "ss")
    assert line == "ibsplitvt: signoff is not on PATH"


def test_kit_without_models(capsys, workspace):
    stand_in("ngspice")
    stand_in("signoff")
    line = refused(capsys, workspace, "sg1_nand2_1", "--corner", "tt")
    assert "continuous/sky130.lib.spice is missing" in line
