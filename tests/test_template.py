"""Double-height cell template"""

import math
from pathlib import Path

import pytest

from ibsplitvt import cells
from ibsplitvt.mag import units
from ibsplitvt.template import (HEIGHT, SITE, Cell, FitError, RowPlan, Strip,
                                lvt_edge_keepout)

CDL = Path(__file__).resolve().parents[1] / "cells"
LIBRARY = ["sg1_nand2_1", "sg2_nand2_1"]


def subckt_ports(name):
    for line in (CDL / f"{name}.cdl").read_text().splitlines():
        if line.upper().startswith(".SUBCKT"):
            return line.split()[2:]
    raise AssertionError(f"no .SUBCKT line in {name}.cdl")


def strip_cell(nfet="std", pfet="std"):
    return Cell("strip", 4, RowPlan(nfet, pfet), RowPlan("std", "std"))


# Fast-fall row gap

def test_fast_fall_gap_short():
    n_hi = RowPlan("lvt", "hvt").n_hi
    with pytest.raises(FitError, match=r"lvtn\.9"):
        RowPlan("lvt", "hvt", p_lo=round(n_hi + 0.735, 3))


def test_fast_fall_gap_exact():
    n_hi = RowPlan("lvt", "hvt").n_hi
    plan = RowPlan("lvt", "hvt", p_lo=round(n_hi + 0.74, 3))
    assert plan.p_lo - plan.n_hi == pytest.approx(0.74)


def test_fast_fall_gap_default():
    plan = RowPlan("lvt", "hvt")
    assert plan.p_lo == pytest.approx(plan.n_hi + 0.74)


# Device widths

@pytest.mark.parametrize("kind", ["n_width", "p_width"])
def test_width_floor(kind):
    assert getattr(RowPlan("std", "std", **{kind: 0.42}), kind) == 0.42
    with pytest.raises(FitError, match="0.42 um floor"):
        RowPlan("std", "std", **{kind: 0.41})


@pytest.mark.parametrize("nfet, width", [("std", 0.73), ("lvt", 0.595)])
def test_nfet_finger_fits(nfet, width):
    assert RowPlan(nfet, "std", n_width=width).n_width == width


@pytest.mark.parametrize("nfet, width", [("std", 0.74), ("lvt", 0.74), ("lvt", 0.60)])
def test_nfet_finger_too_wide(nfet, width):
    with pytest.raises(FitError, match=r"difftap\.9"):
        RowPlan(nfet, "std", n_width=width)


def test_lvt_band_start():
    assert RowPlan("lvt", "std").n_lo == 0.37
    assert RowPlan("std", "std").n_lo == 0.235


# Flavour names

@pytest.mark.parametrize("nfet, pfet, named", [
    ("hvt", "std", "nfet flavour 'hvt'"),
    ("ulvt", "std", "nfet flavour 'ulvt'"),
    ("std", "lvt", "pfet flavour 'lvt'"),
    ("std", "", "pfet flavour ''"),
])
def test_unknown_flavour(nfet, pfet, named):
    with pytest.raises(FitError, match=named):
        RowPlan(nfet, pfet)


@pytest.mark.parametrize("nfet, pfet", [("std", "std"), ("std", "hvt"), ("lvt", "std"),
                                        ("lvt", "hvt")])
def test_known_flavours(nfet, pfet):
    plan = RowPlan(nfet, pfet)
    assert plan.p_lo > plan.n_hi


# LVT edge keep-out

def test_keepout_by_hand():
    reach = 0.18 + math.sqrt(0.38 ** 2 - 0.28 ** 2)
    assert reach == pytest.approx(0.4369, abs=1e-4)
    assert lvt_edge_keepout(0.79) == 0.44


def test_keepout_on_grid():
    assert units(lvt_edge_keepout(0.79)) == 88


@pytest.mark.parametrize("n_hi", [0.5, 0.69, 0.695, 0.74, 0.79, 0.965, 1.07, 1.2])
def test_keepout_floor(n_hi):
    assert lvt_edge_keepout(n_hi) >= 0.37


def test_keepout_floor_reached():
    # The HVTP corner takes over once the LVTN top is within 0.329 um of it
    assert lvt_edge_keepout(0.74) == 0.37
    assert lvt_edge_keepout(0.745) == 0.38


# HVTP band start

def test_hvtp_band_fast_fall():
    plan = RowPlan("lvt", "hvt")
    assert plan.hvtp_band() == (round(plan.n_hi + 0.18 + 0.38, 3), 2.72)
    assert plan.hvtp_band()[0] == 1.35


def test_hvtp_band_all_hvt():
    assert RowPlan("std", "hvt").hvtp_band() == (1.25, 2.72)


# Strip spacing

def test_gate_to_contact_spacing():
    cell = strip_cell()
    Strip("n", 0, [(0.68, "c", "VGND"), (0.895, "g", "A"), (1.11, "c", "Y")]).draw(cell)


@pytest.mark.parametrize("columns", [
    [(0.68, "c", "VGND"), (0.89, "g", "A"), (1.11, "c", "Y")],
    [(0.68, "c", "VGND"), (0.895, "g", "A"), (1.105, "c", "Y")],
])
def test_gate_too_close_to_contact(columns):
    with pytest.raises(FitError, match="under 0.055 um"):
        Strip("n", 0, columns).draw(strip_cell())


# Strip LVT keep-out

@pytest.mark.parametrize("gate_x", [0.515, 1.325])
def test_lvt_gate_at_keepout(gate_x):
    columns = [(gate_x - 0.215, "c", "VGND"), (gate_x, "g", "A"), (gate_x + 0.215, "c", "Y")]
    strip = Strip("n", 0, columns).draw(strip_cell(nfet="lvt"))
    assert strip.gates == [(gate_x, "A")]


@pytest.mark.parametrize("gate_x", [0.51, 1.33])
def test_lvt_gate_inside_keepout(gate_x):
    columns = [(gate_x - 0.215, "c", "VGND"), (gate_x, "g", "A"), (gate_x + 0.215, "c", "Y")]
    with pytest.raises(FitError, match="lvtn"):
        Strip("n", 0, columns).draw(strip_cell(nfet="lvt"))


# Library cells

@pytest.fixture(scope="module", params=LIBRARY)
def drawn(request):
    return request.param, cells.draw(request.param)


def test_whole_sites(drawn):
    _, layout = drawn
    x1, y1, x2, _ = layout.bbox()
    assert (x1, y1) == (0, 0)
    assert x2 % units(SITE) == 0
    assert x2 > 0


def test_height(drawn):
    _, layout = drawn
    assert layout.bbox()[3] == units(5.44) == units(HEIGHT)


def test_rects_on_grid(drawn):
    _, layout = drawn
    rects = [r for group in layout.rects.values() for r in group]
    rects += [label.rect for label in layout.labels]
    assert all(type(value) is int for r in rects for value in (r.x1, r.y1, r.x2, r.y2))


def test_ports_follow_cdl(drawn):
    name, layout = drawn
    numbers = {label.text: label.port for label in layout.labels}
    assert sorted(numbers, key=numbers.get) == subckt_ports(name)
    assert sorted(numbers.values()) == list(range(1, len(numbers) + 1))


def test_vgnd_rails(drawn):
    _, layout = drawn
    width, height = layout.bbox()[2], layout.bbox()[3]
    rails = [label.rect for label in layout.labels
             if label.text == "VGND" and label.layer == "metal1"]
    assert sorted((r.y1 + r.y2) // 2 for r in rails) == [0, height]
    assert all((r.x1, r.x2) == (0, width) for r in rails)
    assert all(r in layout.rects["metal1"] for r in rails)


@pytest.mark.parametrize("hint", ["HVTP", "NSDM", "PSDM", "NPC"])
def test_mask_hints(drawn, hint):
    _, layout = drawn
    values = layout.properties[f"MASKHINTS_{hint}"].split()
    assert values and len(values) % 4 == 0
    assert f"string MASKHINTS_{hint} " in layout.text()


# LVTN grown 0.18 um around every LVT gate must keep 0.19 um from the top and bottom
# edges, so that two cells meeting across a VGND rail stay 0.38 um apart (lvtn.2)
# at any offset in x
def test_lvtn_clears_top_and_bottom(drawn):
    _, layout = drawn
    height = layout.bbox()[3]
    gates = layout.rects.get("nmoslvt", [])
    assert gates
    for r in gates:
        assert r.y1 - units(0.18) >= units(0.19)
        assert height - (r.y2 + units(0.18)) >= units(0.19)


def test_lvtn_clears_side_edges(drawn):
    _, layout = drawn
    width = layout.bbox()[2]
    for r in layout.rects.get("nmoslvt", []):
        assert min(r.x1, width - r.x2) >= units(0.44)
