"""Reading ngspice's measurements"""

import math
from pathlib import Path

import pytest

from ibsplitvt.char.measured import MeasureError, converged, extremes, parse, settled

# measured.txt of sg1_nand2_1's static session at tt, as ngspice wrote it
STATIC = (Path(__file__).parent / "cases" / "measured_sg1_nand2_1_tt_static.txt").read_text()


def garbled(old, new):
    assert old in STATIC
    return STATIC.replace(old, new, 1)


# Whole file

def test_parse_static_session():
    points, leakage = parse(STATIC, "sg1_nand2_1 at tt")

    # Check the two capacitance points
    assert sorted(points) == ["c0", "c1"]
    assert points["c0"]["q1_va"] == -5.352e-15
    assert points["c1"]["q2_vb"] == 5.43511e-15
    assert points["c1"]["v2_y"] == 1.8
    assert sorted(points["c0"]) == ["q1_va", "q1_vvpb", "q1_vvpwr", "q2_va", "q2_vvpb",
                                    "q2_vvpwr", "v1_y", "v2_y"]

    # Check every state at both gmins
    assert len(leakage) == 8
    assert leakage[("11", 1e-15)] == 5.35593e-11
    assert leakage[("00", 1e-16)] == 2.05907e-13
    assert {tag for tag, _ in leakage} == {"00", "01", "10", "11"}


def test_blank_lines_ignored():
    points, leakage = parse(STATIC.replace("\n", "\n\n  \n"), "here")
    assert len(points) == 2 and len(leakage) == 8


# Missing or garbled input

@pytest.mark.parametrize("text, message", [
    ("", "stopped before the end"),
    ("\n \n", "stopped before the end"),
    (STATIC.replace("done\n", ""), "stopped before the end"),
    (STATIC.replace("done\n", "done\nleakage 00 1e-15 leak=1e-13\n"), "stopped before the end"),
    (STATIC.replace("done", "Done"), "stopped before the end"),
], ids=["empty", "blank", "no-done", "after-done", "Done"])
def test_unfinished_file(text, message):
    with pytest.raises(MeasureError, match=message):
        parse(text, "here")


@pytest.mark.parametrize("line", [
    "Error: no such vector d1_y",
    "point c2",
    "point",
    "points c2 v1_y=1",
    "leakage 00 1e-15",
    "leakage 00 1e-15 leak=1e-13 extra",
    "leakage 00 1e-15 lk=1e-13",
    "done now",
])
def test_line_that_cant_be_read(line):
    with pytest.raises(MeasureError, match="line 2 can't be read"):
        parse(garbled("point c1", line + "\npoint c1"), "here")


@pytest.mark.parametrize("old, new, message", [
    ("v2_y=1.8", "v2_y=", "v2_y was not measured"),
    ("v2_y=1.8", "v2_y", "v2_y was not measured"),
    ("v2_y=1.8", "v2_y=1.8V", "not a number"),
    ("v2_y=1.8", "v2_y=$&v2_y", "not a number"),
    ("v2_y=1.8", "v2_y=nan", "not a finite number"),
    ("v2_y=1.8", "v2_y=-inf", "not a finite number"),
    ("leak=5.35593E-11", "leak=", "not measured"),
    ("leak=5.35593E-11", "leak=nan", "not a finite number"),
    ("leak=5.35593E-11", "leak=5.3E-11W", "not a number"),
    ("leakage 00 1e-15", "leakage 00 gmin", "not a number"),
])
def test_field_without_a_number(old, new, message):
    with pytest.raises(MeasureError, match=message):
        parse(garbled(old, new), "here")


def test_message_names_point_and_field():
    with pytest.raises(MeasureError, match="sg1_nand2_1 at tt, point c1: d1_y was not measured"):
        parse(garbled("v2_y=1.8", "v2_y=1.8 d1_y="), "sg1_nand2_1 at tt")


def test_duplicated_point():
    first = STATIC.splitlines()[0]
    with pytest.raises(MeasureError, match="point c0: q1_vvpwr appears twice"):
        parse(first + "\n" + STATIC, "here")


def test_point_over_two_lines():
    text = "point t0_01_0_0 q1_vvpwr=-1e-15 d1_y=2e-11\npoint t0_01_0_0 q2_vvpwr=-3e-15\ndone\n"
    points, _ = parse(text, "here")
    assert points == {"t0_01_0_0": {"q1_vvpwr": -1e-15, "d1_y": 2e-11, "q2_vvpwr": -3e-15}}


def test_field_repeated_on_a_second_line():
    text = "point t0_01_0_0 q1_vvpwr=-1e-15\npoint t0_01_0_0 q1_vvpwr=-3e-15\ndone\n"
    with pytest.raises(MeasureError, match="point t0_01_0_0: q1_vvpwr appears twice"):
        parse(text, "here")


def test_duplicated_leakage_state():
    with pytest.raises(MeasureError):
        parse(garbled("done", "leakage 11 1e-15 leak=1e-9\ndone"), "here")


# Settling at 1% of vdd

@pytest.mark.parametrize("vdd", [1.8, 1.6])
@pytest.mark.parametrize("target, share, expected", [
    (1, 0.9901, True), (1, 0.9899, False),
    (1, 1.0099, True), (1, 1.0101, False),
    (0, 0.0099, True), (0, 0.0101, False),
    (0, -0.0099, True), (0, -0.0101, False),
    (1, 1.0, True), (0, 0.0, True), (1, 0.5, False),
])
def test_settled_limit(vdd, target, share, expected):
    assert settled(share * vdd, target, vdd) is expected


def test_settled_wrong_rail():
    assert not settled(1.8, 0, 1.8)
    assert not settled(0.0, 1, 1.8)


# Least and worst leakage state

@pytest.mark.parametrize("states", [
    {"00": 2.1e-13, "11": 5.4e-11},
    {"11": 5.4e-11, "00": 2.1e-13},
    {"01": 1.3e-12, "11": 5.4e-11, "00": 2.1e-13, "10": 1.6e-12},
    {"10": 1.6e-12, "00": 2.1e-13, "11": 5.4e-11, "01": 1.3e-12},
])
def test_extremes_in_any_order(states):
    assert extremes(states) == (("00", 2.1e-13), ("11", 5.4e-11))


def test_extremes_one_state():
    assert extremes({"0": 4e-12}) == (("0", 4e-12), ("0", 4e-12))


@pytest.mark.parametrize("states", [
    {},
    {"00": 2.1e-13, "11": math.nan},
    {"00": math.inf, "11": 5.4e-11},
    {"00": None, "11": 5.4e-11},
    {"00": "2.1e-13", "11": 5.4e-11},
])
def test_extremes_without_numbers(states):
    with pytest.raises(MeasureError):
        extremes(states)


# gmin convergence at 2%

@pytest.mark.parametrize("finer", [1.019e-12, 0.981e-12, 1.0e-12])
def test_converged_inside(finer):
    assert converged({"00": 1.0e-12, "11": 5e-11}, {"00": finer, "11": 5e-11}) == {}


@pytest.mark.parametrize("finer", [1.021e-12, 0.979e-12])
def test_converged_past(finer):
    moved = converged({"00": 1.0e-12, "11": 5e-11}, {"00": finer, "11": 5e-11})
    assert list(moved) == ["00"]
    assert moved["00"] == pytest.approx(0.021)


def test_converged_reports_every_state():
    fine = {"00": 1.0e-12, "01": 2.0e-12, "11": 5e-11}
    finer = {"00": 1.1e-12, "01": 2.0e-12, "11": 4e-11}
    assert converged(fine, finer) == pytest.approx({"00": 0.1, "11": 0.2})


def test_converged_different_states():
    with pytest.raises(MeasureError, match="different states"):
        converged({"00": 1e-12, "11": 5e-11}, {"00": 1e-12})


@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_converged_nonpositive(value):
    with pytest.raises(MeasureError, match="00"):
        converged({"00": value}, {"00": 1e-12})


def test_converged_nan_at_finer_gmin():
    with pytest.raises(MeasureError):
        converged({"00": 1e-12}, {"00": math.nan})


# Empty fields kept for a second run

def test_missing_reads_as_none():
    points, _ = parse("point t0 a=1.5 b=\ndone", "here", missing=True)
    assert points == {"t0": {"a": 1.5, "b": None}}


def test_missing_still_refuses_a_garbled_field():
    with pytest.raises(MeasureError, match="not a number"):
        parse("point t0 a=1.5x b=\ndone", "here", missing=True)


def test_missing_still_refuses_an_empty_leakage():
    with pytest.raises(MeasureError, match="leakage 00"):
        parse("leakage 00 1e-15 leak=\ndone", "here", missing=True)
