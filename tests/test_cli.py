"""Command line refusals"""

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

    # Mark the folder as the project's root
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
