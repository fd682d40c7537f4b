"""Driven delays against the driver's and the cell's Liberty"""

from pathlib import Path

import pytest

from crosscheck import ROOT, read_result, table_value, timing, within_share
from ibsplitvt.char import libread
from ibsplitvt.char.deck import DRIVER
from ibsplitvt.char.logic import CELLS

DRIVER_LIBERTY = (Path(__file__).resolve().parents[1] / "fixtures"
                  / "sky130_fd_sc_hd__inv_2.tt_025C_1v80.lib")
LIBRARY = ROOT / "build" / "lib" / "tt"
NAMES = ("sg1_nand2_1", "sg2_nand2_1", "ptl_xor2_1", "tgmux2_1", "gdi_f1_1")
POINT = "driven_5fF"
SHARE = 0.10

# Listed misses (signoff/pending, release:test:driven_liberty). Where the driver's output
# rises, the extracted inv_2 is slower than the kit's Liberty gives and its edge is no
# straight ramp, so the cell's share comes out 11% to 12% over its Liberty delay.
SLOW_RISE = ("the driver's rising edge is slower than the kit's Liberty of inv_2 gives and is "
             "no straight ramp")
MISSES = {
    ("sg1_nand2_1", "Y", "fall"): SLOW_RISE,
    ("sg2_nand2_1", "Y_R", "fall"): SLOW_RISE,
    ("ptl_xor2_1", "X", "rise"): SLOW_RISE,
}


def driver_timing():
    """The kit's tt Liberty of the driver, wrapped in a library group so that it reads alone."""
    text = DRIVER_LIBERTY.read_text()
    library = libread.parse("library (kit) {\n" + text + "\n}\n")
    return timing(library, DRIVER, "A", "Y")


def cell_library(name):
    path = LIBRARY / f"{name}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run ibsplitvt char first")
    return libread.parse(path.read_text())


def expected(name, output, edge):
    """The driven delay of the first input's first sensitising state at 5 fF, less the
    driver's Liberty delay into the input's measured capacitance, and the cell's Liberty
    delay at the slew that the driver's Liberty gives: (simulated, from Liberty) in ns."""
    cell, result = CELLS[name], read_result(name, "tt")
    arc = next(arc for arc in result.item("arcs") if arc["group"] == 0 and arc["output"] == output)
    item = next(item for item in result.item("datasheet")
                if item["name"] == POINT and item["group"] == 0 and item["side"] == arc["side"])

    # The pin's edge that gives this output edge
    rising = (edge == "rise") == (arc["sense"] == "positive_unate")
    pin_edge = "rise" if rising else "fall"
    load = sum(result.capacitance(pin, pin_edge) for pin in cell.groups[0])
    driver = driver_timing()
    driver_delay = table_value(driver, f"cell_{pin_edge}", item["slew"], load)
    driver_slew = table_value(driver, f"{pin_edge}_transition", item["slew"], load)

    # The later member of a pair sets the Liberty delay, as STA takes it
    library = cell_library(name)
    liberty = max(table_value(timing(library, name, pin, output, arc["when"] or None),
                              f"cell_{edge}", driver_slew, item["load"])
                  for pin in cell.groups[0])
    driven = item["outputs"][output][edge]["delay"]
    if driven is None:
        pytest.fail(f"{name} gives no {output} {edge} edge behind {DRIVER}")
    simulated = driven - driver_delay
    print(f"{name} {cell.groups[0][0]} to {output} {edge} with {arc['when'] or 'no side'}: "
          f"driven {driven * 1000:.1f} ps less the driver's "
          f"{driver_delay * 1000:.1f} ps into {load * 1000:.2f} fF is {simulated * 1000:.1f} ps; "
          f"Liberty at {driver_slew * 1000:.1f} ps gives {liberty * 1000:.1f} ps")
    return simulated, liberty


def cases():
    found = []
    for name in NAMES:
        for output in CELLS[name].outputs:
            for edge in ("rise", "fall"):
                marks = ([pytest.mark.xfail(reason=MISSES[(name, output, edge)], strict=True)]
                         if (name, output, edge) in MISSES else [])
                found.append(pytest.param(name, output, edge, marks=marks,
                                          id=f"{name}-{output}-{edge}"))
    return found


@pytest.mark.parametrize("name, output, edge", cases())
def test_driven_delay_matches_liberty_behind_the_driver(name, output, edge):
    simulated, liberty = expected(name, output, edge)
    assert within_share(simulated, liberty, SHARE), (
        f"{name} {output} {edge}: {simulated * 1000:.1f} ps against Liberty's "
        f"{liberty * 1000:.1f} ps, more than {SHARE:.0%} apart")
