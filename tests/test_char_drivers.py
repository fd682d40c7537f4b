"""Drivers of the driven points, without the kit"""

from collections import namedtuple

import pytest

from ibsplitvt.char import deck, drivers
from ibsplitvt.char.run import CharError

Output = namedtuple("Output", "cell pin related kohm held function")
FUNCTION = "(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)"

A2111OI = "sky130_fd_sc_hd__a2111oi_0"
HELD = {"A1": 0, "A2": 0, "C1": 0, "D1": 0}


@pytest.mark.parametrize("function, related, held, found", [
    ("(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)", "B1", HELD, True),
    ("(A)", "A", {}, False),
    ("(A&B)", "A", {"B": 1}, False),
    ("!(A&B)", "B", {"A": 1}, True),
])
def test_inverting_in_either_sense(function, related, held, found):
    assert drivers.inverting(function, related, held, "case") is found


@pytest.mark.parametrize("function, related, held, message", [
    ("(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)", "B1", {**HELD, "C1": 1}, "does not switch"),
    ("(A&B)", "A", {"B": 0}, "does not switch"),
    ("(A&B)", "A", {}, "no input"),
    ("(A&", "A", {"B": 1}, "ends early"),
])
def test_inverting_refuses_a_state_that_does_not_sensitise(function, related, held, message):
    with pytest.raises(CharError, match=message):
        drivers.inverting(function, related, held, "case")


@pytest.mark.parametrize("held, message", [([("A1", 0)], "no held state"),
                                           ({"A1": 2}, "not 0 or 1"),
                                           ({"A1": True}, "not 0 or 1"), (None, "no held")])
def test_garbled_held_state_fails(held, message):
    with pytest.raises(CharError, match=message):
        drivers.levels(held, "case")


def test_held_state_in_pin_order():
    assert drivers.levels({"D1": 0, "A1": 1}, "case") == (("A1", 1), ("D1", 0))
    assert drivers.levels({}, "case") == ()


def test_weakest_driver_takes_the_first_held_state(monkeypatch):
    monkeypatch.setattr(drivers, "kit_output", lambda *args: Output(
        A2111OI, "Y", "B1", 45.2, (HELD, {**HELD, "A1": 1}), FUNCTION))
    found = drivers.weakest_driver()
    print(found)
    assert found == deck.Driver(A2111OI, "B1", "Y", tuple(sorted(HELD.items())), True,
                                role="weakest", kohm=45.2)
    assert [driver.role for driver in drivers.every()] == ["driven", "weakest"]


def test_weakest_driver_without_a_held_state_fails(monkeypatch):
    monkeypatch.setattr(drivers, "kit_output", lambda *args: Output(A2111OI, "Y", "B1", 45.2,
                                                                    (), FUNCTION))
    with pytest.raises(CharError, match="no held state"):
        drivers.weakest_driver()


def test_weakest_driver_with_a_garbled_function_fails(monkeypatch):
    monkeypatch.setattr(drivers, "kit_output", lambda *args: Output(A2111OI, "Y", "B1", 45.2,
                                                                    (HELD,), FUNCTION[:-5]))
    with pytest.raises(CharError, match="ends early"):
        drivers.weakest_driver()


def test_kit_output_failure_is_a_char_error(monkeypatch):
    def fails(**kwargs):
        raise drivers.weakest.WeakestError("can't read the Liberty")

    monkeypatch.setattr(drivers.weakest, "kit_weakest", fails)
    with pytest.raises(CharError, match="the weakest kit output can't be found: can't read"):
        drivers.kit_output()
