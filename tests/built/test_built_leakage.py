"""Leakage against the kit's Liberty and across gmin"""

from pathlib import Path

import pytest

from crosscheck import LEAKAGE_FACTOR, ranked, read_leakage, read_result, state_tag, within_factor
from ibsplitvt.char.measured import converged

KIT = "sky130_fd_sc_hd__nand2_1"
KIT_LEAKAGE = (Path(__file__).resolve().parents[1] / "fixtures"
               / "sky130_fd_sc_hd__nand2_1.tt_025C_1v80.leakage.lib")
GROUPS = (("A",), ("B",))
STATES = ("00", "01", "10", "11")
CELLS = ("sg1_nand2_1", "sg2_nand2_1", KIT)
CORNERS = ("tt", "ss")


def kit_states():
    """The kit's Liberty leakage of nand2_1 at tt by state tag, nW."""
    states = {state_tag(when, GROUPS): value for when, value in read_leakage(KIT_LEAKAGE).items()}
    assert sorted(states) == list(STATES), f"{KIT_LEAKAGE} gives states {sorted(states)}"
    return states


def measured_states():
    states = read_result(KIT, "tt").leakage("1e-15")
    assert sorted(states) == list(STATES), f"{KIT} at tt gives states {sorted(states)}"
    return states


# Kit cell against its own Liberty

@pytest.mark.parametrize("tag", STATES)
def test_kit_state(tag):
    kit, measured = kit_states(), measured_states()
    ratio = measured[tag] / kit[tag]
    print(f"{KIT} state {tag}: {measured[tag] * 1e3:.4g} pW, "
          f"Liberty {kit[tag] * 1e3:.4g} pW, ratio {ratio:.2f}")
    assert within_factor(measured[tag], kit[tag]), (
        f"{KIT} state {tag} at tt leaks {measured[tag] * 1e3:.4g} pW against "
        f"{kit[tag] * 1e3:.4g} pW in the kit's Liberty, outside a factor of {LEAKAGE_FACTOR:g}")


def test_kit_state_order():
    kit, measured = kit_states(), measured_states()
    print(f"{KIT} states from least to greatest: {ranked(measured)}, Liberty {ranked(kit)}")
    assert ranked(measured) == ranked(kit)


# Convergence in gmin

# Listed misses: one gmin of 1e-15 across 1.8 V adds about 3 fW, which the least-leakage
# states at tt feel (signoff/pending, release:test:gmin)
MISSES = {("sg1_nand2_1", "tt"): "state 00 moves 2.9% between gmin 1e-15 and 1e-16",
          ("sg2_nand2_1", "tt"): "state 00 moves 3.0% between gmin 1e-15 and 1e-16",
          (KIT, "tt"): "states 00 and 10 move 15% and 4.6% between gmin 1e-15 and 1e-16"}
CASES = [pytest.param(cell, corner, marks=pytest.mark.xfail(reason=MISSES[cell, corner],
                                                            strict=True))
         if (cell, corner) in MISSES else (cell, corner)
         for cell in CELLS for corner in CORNERS]


@pytest.mark.parametrize("cell, corner", CASES)
def test_gmin_converged(cell, corner):
    result = read_result(cell, corner)
    fine, finer = result.leakage("1e-15"), result.leakage("1e-16")
    moved = converged(fine, finer)
    for tag in sorted(fine):
        print(f"{cell} at {corner}, state {tag}: {fine[tag] * 1e3:.4g} pW at gmin 1e-15, "
              f"{finer[tag] * 1e3:.4g} pW at 1e-16")
    assert not moved, (f"{cell} at {corner}: " + ", ".join(
        f"state {tag} moves {share:.1%}" for tag, share in sorted(moved.items()))
        + " between gmin 1e-15 and 1e-16, more than 2%")
