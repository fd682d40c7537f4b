"""Stage check decks in ngspice"""

import os
import subprocess
from pathlib import Path

import pytest

from crosscheck import EXTRACTED, ROOT
from ibsplitvt.block import flow, stagecheck
from ibsplitvt.block.pathcheck import table_value
from ibsplitvt.char import libread, models, run

KIT = "sky130A"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", ""))
CORNERS = run.corners(ROOT / "signoff" / "ibsplitvt.limits.toml")
INV = "sky130_fd_sc_hd__inv_2"
FLOP = "sky130_fd_sc_hd__dfrtp_1"
NAND = "sg1_nand2_1"

# Hand case (inv_2 behind a 100 ps ramp, 5 fF of wire to sg1_nand2_1's A, 10 fF on Y)
SLEW = 0.1
WIRE = 0.005
LOAD = 0.010
SHARE = 0.15


def liberty(corner, names):
    paths = [flow.kit_lib(PDK_ROOT, corner)] + [ROOT / "lib" / corner / f"{NAND}.lib"]
    return stagecheck.Liberty(paths, names)


def netlist(name, folder):
    path = EXTRACTED / f"{name}.spice"
    if path.is_file():
        return path
    print(f"extracting {name} into {folder}")
    status = subprocess.run(["signoff", "extract", stagecheck.SIGNOFF, name, "--out",
                             str(folder / "reports"), "--to", str(folder)], cwd=ROOT).returncode
    path = folder / f"{name}.spice"
    if status != 0 or not path.is_file():
        pytest.fail(f"signoff extract of {name} failed")
    return path


def base_run(**changes):
    values = dict(instance="dut", cell=NAND, corner="tt", edge="rise", input="A", output="Y",
                  output_edge="fall", driver="drive", driver_cell=INV, driver_input="A",
                  driver_edge="fall", slew_ns=SLEW, sta_ns=1.0, worst=True,
                  switching={"A": "Y"}, side={"B": 1}, driver_side={}, driver_group=("A",),
                  loads={"d_Y": WIRE, "o_Y": LOAD})
    values.update(changes)
    return stagecheck.Run(**values)


# The flip-flop's special devices are only in the whole library

def test_flip_flop_needs_the_whole_library(tmp_path):
    corner = CORNERS["tt"]
    found = liberty("tt", [FLOP, INV])
    flop = stagecheck.flop_plan(found, FLOP, "Q", "rise")
    print(flop)
    assert flop["held"] == {"RESET_B": 1} and flop["clock"] == "CLK"
    assert flop["data"] == {"before": {"D": 0}, "after": {"D": 1}}
    case = base_run(cell=INV, input="A", output="Y", output_edge="fall", driver_cell=FLOP,
                    driver_input="CLK", driver_edge="rise", side={}, switching={"A": "Q"},
                    loads={"d_Q": WIRE, "o_Y": LOAD}, flop=flop)
    netlists = {FLOP: netlist(FLOP, tmp_path), INV: netlist(INV, tmp_path)}
    outcomes = {}
    for whole in (False, True):
        deck = stagecheck.deck_text(case, corner, models.library(PDK_ROOT, KIT, whole=whole),
                                    netlists)
        folder = tmp_path / ("whole" if whole else "continuous")
        try:
            values = stagecheck.simulate(case, folder, deck)
            outcomes[whole] = stagecheck.row(case, values, corner["vdd"])["verdict"]
        except stagecheck.StageError as error:
            outcomes[whole] = f"stopped: {error}"
        print(f"{'whole' if whole else 'continuous'} library: {outcomes[whole]}")
    assert outcomes[False].startswith("stopped")
    assert outcomes[True] in ("pass", "miss")


# One stage against the Liberty of both cells

def table(cell, related, output, kind, slew, load):
    values = []
    for timing in cell.one("pin", output).find("timing"):
        if timing.attributes.get("related_pin", "").strip() != related:
            continue
        for group in timing.find(kind):
            values.append(table_value(libread.lookup(group, kind), slew, load))
    assert values, f"no {kind} from {related} to {output}"
    return max(values)


def by_liberty(found, corner, input_edge):
    """inv_2's delay into its wire and sg1_nand2_1's A, then sg1_nand2_1's delay into LOAD."""
    middle = "fall" if input_edge == "rise" else "rise"
    inv, nand = found.cells[INV], found.cells[NAND]
    pin = found.capacitance(NAND, "A", middle)
    first = table(inv, "A", "Y", f"cell_{middle}", SLEW, WIRE + pin)
    slew = table(inv, "A", "Y", f"{middle}_transition", SLEW, WIRE + pin)
    second = table(nand, "A", "Y", f"cell_{input_edge}", slew, LOAD)
    return first + second


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_stage_against_the_liberty_of_both_cells(tmp_path, corner, edge):
    found = liberty(corner, [INV, NAND])
    middle = "fall" if edge == "rise" else "rise"
    case = base_run(corner=corner, edge=middle, output_edge=edge, driver_edge=edge)
    netlists = {INV: netlist(INV, tmp_path), NAND: EXTRACTED / f"{NAND}.spice"}
    deck = stagecheck.deck_text(case, CORNERS[corner], models.library(PDK_ROOT, KIT), netlists)
    values = stagecheck.simulate(case, tmp_path / "run", deck)
    simulated = values["delay"] * 1e9
    expected = by_liberty(found, corner, edge)
    swapped = by_liberty(found, corner, middle)
    print(f"{corner}, inv_2 input {edge}: simulated {simulated * 1000:.1f} ps, Liberty "
          f"{expected * 1000:.1f} ps, with the edges swapped {swapped * 1000:.1f} ps")
    assert stagecheck.judge_swing(values["before"], values["after"], edge,
                                  CORNERS[corner]["vdd"])[0]
    assert abs(simulated / expected - 1) <= SHARE
    assert abs(simulated - expected) < abs(simulated - swapped)
