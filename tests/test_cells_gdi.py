"""gdi_f1_1 generator"""

import pytest

from ibsplitvt.cells import gdi
from ibsplitvt.template import FitError, HEIGHT, SITE, Cell, RowPlan


def test_cell_size_and_port_order():
    layout = gdi.draw("gdi_f1_1")
    print(f"gdi_f1_1: {layout.properties['FIXED_BBOX']}")
    assert layout.properties["FIXED_BBOX"].split()[2:] == [str(round(9 * SITE / 0.005)),
                                                           str(round(HEIGHT / 0.005))]
    ports = sorted({(label.port, label.text) for label in layout.labels})
    assert [name for _, name in ports] == ["G", "P", "VGND", "VNB", "VPB", "VPWR", "Y"]


def layout():
    plans = [RowPlan("std", "std", 0.42, 0.42), RowPlan("std", "std", 0.42, 0.42)]
    cell = Cell("made_up", gdi.SITES, *plans)
    return gdi._Layout(cell)


@pytest.mark.parametrize("offset", [0.0, 0.085, -0.085])
def test_pin_within_a_track(offset):
    drawing = layout()
    drawing.pin("G", "input", 0.69 + offset, 1.19)
    drawing.pin("P", "input", 1.15, 1.19 + offset)


@pytest.mark.parametrize("x_mid, y_mid", [(0.69 + 0.086, 1.19), (0.69 - 0.086, 1.19),
                                          (1.15, 1.19 + 0.086), (1.15, 1.19 - 0.086)])
def test_pin_just_off_a_track_fails(x_mid, y_mid):
    with pytest.raises(FitError, match="from the track"):
        layout().pin("G", "input", x_mid, y_mid)


def test_nearest_track_both_ways():
    assert gdi.on_grid(0.45, 0.23, 0.46) == 0.23
    assert gdi.on_grid(0.47, 0.23, 0.46) == 0.69
    assert gdi.on_grid(1.16, 0.17, 0.34) == 1.19
