"""Magic .mag writer"""

import pytest

from ibsplitvt.mag import Layout, Rect, units


def area(rects):
    return sum((r.x2 - r.x1) * (r.y2 - r.y1) for r in rects)


def overlaps(a, b):
    return a.x1 < b.x2 and b.x1 < a.x2 and a.y1 < b.y2 and b.y1 < a.y2


def labelled():
    layout = Layout("cell")
    layout.label("locali", Rect(10, 20, 44, 54), "A", 1, "input")
    layout.label("metal1", Rect(0, -48, 368, 48), "VGND", 2, "ground", abutment=True)
    return layout.text().splitlines()


# Grid snapping

@pytest.mark.parametrize("value_um, expected", [
    (0.005, 1), (0.0, 0), (-0.24, -48), (5.44, 1088), (0.1 + 0.2, 60),
])
def test_units_on_grid(value_um, expected):
    assert units(value_um) == expected


@pytest.mark.parametrize("value_um", [0.0025, 0.0051, 0.001, 1.2 + 1e-8, -0.0025])
def test_units_off_grid(value_um):
    with pytest.raises(ValueError, match="5 nm grid"):
        units(value_um)


def test_rect_um_converts():
    assert Rect.um(0, -0.24, 1.84, 0.24) == Rect(0, -48, 368, 48)


def test_rect_um_off_grid():
    with pytest.raises(ValueError):
        Rect.um(0, 0, 0.1725, 0.17)


# Rectangle checks

def test_rect_smallest():
    assert Rect(0, 0, 1, 1).x2 == 1


@pytest.mark.parametrize("corners", [(0, 0, 0, 1), (0, 0, 1, 0), (2, 0, 1, 1), (0, 2, 1, 1)])
def test_rect_empty_or_inverted(corners):
    with pytest.raises(ValueError, match="empty rectangle"):
        Rect(*corners)


# Layer and port names

def test_known_layer():
    layout = Layout("cell")
    layout.add("metal1", Rect(0, 0, 10, 10))
    assert layout.rects == {"metal1": [Rect(0, 0, 10, 10)]}


@pytest.mark.parametrize("layer", ["met1", "li1", "Metal1", ""])
def test_unknown_layer(layer):
    with pytest.raises(ValueError, match="unknown Magic layer"):
        Layout("cell").add(layer, Rect(0, 0, 10, 10))


def test_unknown_label_layer():
    with pytest.raises(ValueError, match="unknown Magic layer"):
        Layout("cell").label("li1", Rect(0, 0, 10, 10), "A", 1, "input")


def test_unknown_port_kind():
    with pytest.raises(ValueError, match="unknown port kind"):
        Layout("cell").label("locali", Rect(0, 0, 10, 10), "A", 1, "clock")


# Plane overlaps

def test_contact_cuts_diffusion():
    layout = Layout("cell")
    diffusion, contact = Rect(0, 0, 100, 40), Rect(40, 4, 74, 38)
    layout.add("ndiff", diffusion)
    layout.add("ndiffc", contact)
    regions = layout.regions()

    assert regions["ndiffc"] == [contact]
    assert not any(overlaps(r, contact) for r in regions["ndiff"])
    assert area(regions["ndiff"]) == area([diffusion]) - area([contact])


def test_gate_cuts_diffusion():
    layout = Layout("cell")
    layout.add("pdiff", Rect(0, 0, 100, 84))
    layout.add("pmoshvt", Rect(35, 0, 65, 84))
    regions = layout.regions()

    assert regions["pmoshvt"] == [Rect(35, 0, 65, 84)]
    assert sorted(regions["pdiff"], key=lambda r: r.x1) == [Rect(0, 0, 35, 84),
                                                            Rect(65, 0, 100, 84)]


def test_mcon_on_diffusion_contact_keeps_both():
    layout = Layout("cell")
    square = Rect(0, 0, 34, 34)
    layout.add("pdiffc", square)
    layout.add("viali", square)
    layout.add("locali", Rect(0, -16, 34, 50))
    regions = layout.regions()

    assert regions["pdiffc"] == [square]
    assert regions["viali"] == [square]
    assert area(regions["locali"]) == 34 * 66 - 34 * 34


def test_overlap_of_one_layer_merges():
    layout = Layout("cell")
    layout.add("metal1", Rect(0, 0, 20, 10))
    layout.add("metal1", Rect(10, 0, 30, 10))
    assert layout.regions()["metal1"] == [Rect(0, 0, 30, 10)]


def test_layers_on_other_planes_stay_whole():
    layout = Layout("cell")
    layout.add("nwell", Rect(0, 0, 100, 100))
    layout.add("pdiff", Rect(10, 10, 90, 90))
    regions = layout.regions()
    assert regions["nwell"] == [Rect(0, 0, 100, 100)]
    assert regions["pdiff"] == [Rect(10, 10, 90, 90)]


# Written text

def test_header():
    lines = Layout("cell").text().splitlines()
    assert lines[:3] == ["magic", "tech sky130A", "magscale 1 2"]
    assert lines[-1] == "<< end >>"


def test_rects_under_their_layer():
    layout = Layout("cell")
    layout.add("locali", Rect(0, -17, 368, 17))
    lines = layout.text().splitlines()
    heading = lines.index("<< locali >>")
    assert lines[heading + 1] == "rect 0 -17 368 17"


def test_input_label_and_port():
    lines = labelled()
    flabel = lines.index("flabel locali s 10 20 44 54 0 FreeSans 200 0 0 0 A")
    assert lines[flabel + 1] == "port 1 nsew signal input"


def test_ground_label_with_abutment():
    lines = labelled()
    flabel = lines.index("flabel metal1 s 0 -48 368 48 0 FreeSans 200 0 0 0 VGND")
    assert lines[flabel + 1] == "port 2 nsew ground bidirectional abutment"


def test_labels_after_heading():
    lines = labelled()
    heading = lines.index("<< labels >>")
    assert [line.split()[0] for line in lines[heading + 1:heading + 5]] == [
        "flabel", "port", "flabel", "port"]


def test_no_labels_heading_without_labels():
    assert "<< labels >>" not in Layout("cell").text()


def test_properties():
    layout = Layout("cell")
    layout.properties["FIXED_BBOX"] = "0 0 368 1088"
    layout.properties["MASKHINTS_HVTP"] = "0 250 368 544"
    lines = layout.text().splitlines()
    heading = lines.index("<< properties >>")

    assert lines[heading + 1:heading + 3] == ["string FIXED_BBOX 0 0 368 1088",
                                              "string MASKHINTS_HVTP 0 250 368 544"]
    assert layout.bbox() == [0, 0, 368, 1088]


def test_write(tmp_path):
    layout = Layout("cell")
    layout.add("metal1", Rect(0, 0, 10, 10))
    path = tmp_path / "cell.mag"
    layout.write(path)
    assert path.read_text() == layout.text()
