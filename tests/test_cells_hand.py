"""Hand-placed cell generators"""

import pytest

from ibsplitvt.cells import draw, gdi, tgmux
from ibsplitvt.cells.drawing import Drawing, on_grid
from ibsplitvt.template import HEIGHT, SITE, Cell, FitError, RowPlan

PORTS = {
    "tgmux2_1": (tgmux.SITES, ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"]),
    "gdi_f1_1": (gdi.SITES, ["G", "P", "VGND", "VNB", "VPB", "VPWR", "Y"]),
}


@pytest.mark.parametrize("name", list(PORTS))
def test_cell_size_and_port_order(name):
    sites, ports = PORTS[name]
    layout = draw(name)
    print(f"{name}: {layout.properties['FIXED_BBOX']}")
    assert layout.properties["FIXED_BBOX"].split()[2:] == [str(round(sites * SITE / 0.005)),
                                                           str(round(HEIGHT / 0.005))]
    found = sorted({(label.port, label.text) for label in layout.labels})
    assert [text for _, text in found] == ports


def drawing():
    plans = [RowPlan("std", "std", 0.42, 0.42), RowPlan("std", "std", 0.42, 0.42)]
    return Drawing(Cell("made_up", 9, *plans))


@pytest.mark.parametrize("offset", [0.0, 0.085, -0.085])
def test_pin_within_a_track(offset):
    cell = drawing()
    cell.pin("A", "input", 0.69 + offset, 1.19)
    cell.pin("B", "input", 1.15, 1.19 + offset)


@pytest.mark.parametrize("x_mid, y_mid", [(0.69 + 0.086, 1.19), (0.69 - 0.086, 1.19),
                                          (1.15, 1.19 + 0.086), (1.15, 1.19 - 0.086)])
def test_pin_just_off_a_track_fails(x_mid, y_mid):
    with pytest.raises(FitError, match="from the track"):
        drawing().pin("A", "input", x_mid, y_mid)


def test_nearest_track_both_ways():
    assert on_grid(0.45, 0.23, 0.46) == 0.23
    assert on_grid(0.47, 0.23, 0.46) == 0.69
    assert on_grid(1.16, 0.17, 0.34) == 1.19
