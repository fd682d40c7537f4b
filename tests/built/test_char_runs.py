"""Characterisation settings against runs that take more time"""

import dataclasses
import json
import os
from pathlib import Path

import pytest

from crosscheck import EXTRACTED, ROOT, read_result
from ibsplitvt.char import deck, measured, models, reference, run
from ibsplitvt.char.deck import Point, Session
from ibsplitvt.char.logic import CELLS, tag

KIT = "sky130A"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", ""))
CORNERS = run.corners(ROOT / "signoff" / "ibsplitvt.limits.toml")

# One cell of each family and its table point at the fastest slew and least load, where a
# run stops soonest. Each run of the comparison goes on for one clock period of the CRC-16
# block instead of stopping where its outputs have settled.
FAMILIES = ("sg1_nand2_1", "ptl_xor2_1", "tgmux2_1", "gdi_f1_1")
CORNER_INDEX = (0, 0)
LONG = 5e-9
SHARE = 0.005

# Listed misses: energies of edges after which inner nodes go on drawing charge once the
# supply current has fallen under SETTLE_SHARE of its peak (signoff/pending,
# release:test:stop_energy)
SLOW_TAIL = "inner nodes still draw supply charge after the current has fallen under a " \
            "thousandth of its peak"
MISSES = {
    ("sg1_nand2_1", "t0_01_0_0", "Y", "rise", "energy"):
        "the node between A's and B's nfets charges for nanoseconds after Y has settled",
    ("sg1_nand2_1", "t1_10_0_0", "Y", "fall", "energy"): SLOW_TAIL,
}


def netlist(name):
    path = EXTRACTED / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run ibsplitvt build and ibsplitvt char first")
    return path.resolve()


def library():
    return models.library(PDK_ROOT, KIT)


def simulate(cell, corner, points, folder, leakage=False, models_path=None):
    path = netlist(cell.name)
    session = Session(cell, corner, str(path), str(models_path or library()), points, leakage)
    values, leaked = run.simulate(session, Path(folder), path.read_text())
    return session, values, leaked


# Stop times against a long window

def long_window_cases():
    cases = []
    for name in FAMILIES:
        cell = CELLS[name]
        for output in cell.outputs:
            for group, side, _ in cell.arcs(output):
                for edge in ("rise", "fall"):
                    for kind in ("delay", "slew", "energy"):
                        key = f"t{group}_{tag(side)}_{CORNER_INDEX[0]}_{CORNER_INDEX[1]}"
                        case = (name, key, output, edge, kind)
                        marks = [pytest.mark.xfail(reason=MISSES[case], strict=True)] \
                            if case in MISSES else []
                        cases.append(pytest.param(*case, marks=marks, id="-".join(case)))
    return cases


@pytest.fixture(scope="module")
def long_runs(tmp_path_factory):
    """Every family's corner point run for a fixed long window, with the stored result."""
    found = {}
    for name in FAMILIES:
        cell, result = CELLS[name], read_result(name, "tt").data
        points = []
        for group in range(len(cell.groups)):
            for side in run.sides(cell, group):
                key = f"t{group}_{tag(side)}_{CORNER_INDEX[0]}_{CORNER_INDEX[1]}"
                points.append(Point(key, group, side, result["slews"][CORNER_INDEX[0]],
                                    result["loads"][CORNER_INDEX[1]], wides=(LONG, LONG)))
        session, values, _ = simulate(cell, CORNERS["tt"], points,
                                      tmp_path_factory.mktemp(name))
        leak = result["leakage"]["1e-15"]
        for point in session.points:
            found[(name, point.key)] = run.edges(cell, point, values[point.key],
                                                 CORNERS["tt"], leak)
    return found


@pytest.mark.parametrize("name, key, output, edge, kind", long_window_cases())
def test_stop_time_against_a_long_window(long_runs, name, key, output, edge, kind):
    result = read_result(name, "tt").data
    group, side = int(key[1]), [int(digit) for digit in key.split("_")[1]]
    arc = next(arc for arc in result["arcs"] if arc["output"] == output
               and arc["group"] == group and arc["side"] == side)
    stopped = arc["tables"][edge][kind][CORNER_INDEX[0]][CORNER_INDEX[1]]
    long = long_runs[(name, key)][output][edge][kind]
    share = abs(stopped - long) / abs(long)
    print(f"{name} {key} {output} {edge} {kind}: {stopped:.6g} where the run stops, "
          f"{long:.6g} over {LONG * 1e9:g} ns, {share:.3%} apart")
    assert share <= SHARE, (f"{name} {key} {output} {edge} {kind} is {share:.2%} from the run "
                            f"over {LONG * 1e9:g} ns, more than {SHARE:.1%}")


# The continuous models against the whole combined library

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_continuous_models_measure_as_the_whole_library(corner, tmp_path):
    cell = CELLS["sg1_nand2_1"]
    points = run.static_points(cell) + [Point("t0_01_3_3", 0, (0, 1), deck.SLEWS[3],
                                              deck.loads(cell.max_capacitance)[3])]
    whole = models.library(PDK_ROOT, KIT, whole=True)
    found = {}
    for name, path in (("continuous", library()), ("whole", whole)):
        simulate(cell, CORNERS[corner], [dataclasses.replace(point) for point in points],
                 tmp_path / name, leakage=True, models_path=path)
        found[name] = (tmp_path / name / "measured.txt").read_text()
    points_read, leakage = measured.parse(found["continuous"], "continuous models")
    print(f"{len(points_read)} points and {len(leakage)} leakage states at {corner}, "
          f"{sum(len(values) for values in points_read.values())} figures")
    assert found["continuous"] == found["whole"]


# Kit reference data against fresh runs

def reference_cases():
    return [(name, corner) for name in reference.kit_cells() for corner in CORNERS]


def simulated_again(name, corner, folder):
    committed = reference.read(name, corner, root=ROOT)
    return committed, reference.resimulate(name, CORNERS[corner], committed, netlist(name),
                                           library(), folder,
                                           deck.inv2(str(netlist(deck.DRIVER))))


@pytest.mark.parametrize("name, corner", reference_cases())
def test_reference_data_is_fresh(tmp_path, name, corner):
    committed, figures = simulated_again(name, corner, tmp_path)
    kept = reference.figures(committed, f"{name} at {corner}")
    for kind in reference.KINDS:
        print(f"{name} at {corner} {kind}: committed {kept[kind]:.6g}, "
              f"simulated again {figures[kind]:.6g}")
    misses = reference.stale(kept, figures)
    assert not misses, f"{name} at {corner}: " + "; ".join(misses)


def test_changed_energy_is_found(tmp_path):
    name, corner = reference_cases()[0]
    _, figures = simulated_again(name, corner, tmp_path)
    committed = json.loads(reference.path(name, corner, ROOT).read_text())
    arc = committed["arcs"][0]
    i, j = reference.INDEX
    arc["tables"]["rise"]["energy"][i][j] *= 1.02
    misses = reference.stale(reference.figures(committed, "copy"), figures)
    print(misses)
    assert [line.split(":")[0] for line in misses] == ["energy"]
