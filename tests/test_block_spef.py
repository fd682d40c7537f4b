"""SPEF copies with instance pins moved"""

from pathlib import Path

import pytest

from ibsplitvt.block import spef

CASE = Path(__file__).resolve().parent / "cases" / "judge" / "pair.spef"


def index(name):
    return spef.names(CASE.read_text())[name]


def net(text, name):
    start = text.index(f"*D_NET {name} ")
    return text[start:text.index("*END", start)]


def test_rename_moves_every_reference_of_the_pin():
    text = spef.move(CASE.read_text(), spef.parse_moves(["renamed A_N renamed:G"]))
    renamed = index("renamed")
    assert f"{renamed}:A_N" not in text
    section = net(text, "qe")
    print(section)
    assert f"*I {renamed}:G I" in section and f"2 {renamed}:G " in section


def test_exchange_through_a_temporary_name():
    moves = spef.parse_moves(["helps A helps:_exchanged_", "helps B helps:A",
                              "helps _exchanged_ helps:B"])
    text = spef.move(CASE.read_text(), moves)
    helps = index("helps")
    assert f"*I {helps}:B I" in net(text, "qa") and f"*I {helps}:A I" in net(text, "qb")


def test_hang_adds_pins_on_the_old_node():
    moves = spef.parse_moves(["helps A island_n1:A_F island_n1:A_R island_n2:A_F"])
    text = spef.move(CASE.read_text(), moves)
    section = net(text, "qa")
    print(section)
    assert "*I island_n1:A_F I" in section and "*I island_n1:A_R I" in section
    assert f"2 island_n1:A_F island_n1:A_R {spef.JOIN_OHM}" in section
    assert f"3 island_n1:A_F island_n2:A_F {spef.JOIN_OHM}" in section
    assert f"{index('helps')}:A " not in text


def test_missing_pin_fails():
    with pytest.raises(spef.SpefError, match="no pin helps:C"):
        spef.move(CASE.read_text(), spef.parse_moves(["helps C helps:D"]))


@pytest.mark.parametrize("line", ["helps A", "helps A helps_G", "helps A helps:G:H"])
def test_garbled_move_fails(line):
    with pytest.raises(spef.SpefError, match="can't read move"):
        spef.parse_moves([line])


def test_garbled_name_map_fails():
    text = CASE.read_text().replace(f"{index('helps')} helps\n", f"{index('helps')}\n")
    with pytest.raises(spef.SpefError, match="NAME_MAP"):
        spef.move(text, spef.parse_moves(["helps A helps:G"]))


def test_command_writes_the_copy_and_fails_with_one_line(tmp_path, capsys):
    moves = tmp_path / "moves.txt"
    moves.write_text("renamed A_N renamed:G\n")
    assert spef.main([str(CASE), str(moves), str(tmp_path / "out.spef")]) == 0
    assert f"{index('renamed')}:G" in (tmp_path / "out.spef").read_text()
    moves.write_text("renamed Q renamed:G\n")
    assert spef.main([str(CASE), str(moves), str(tmp_path / "bad.spef")]) == 1
    assert not (tmp_path / "bad.spef").exists()
    assert capsys.readouterr().err.count("\n") == 1
