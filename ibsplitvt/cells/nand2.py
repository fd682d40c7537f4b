"""NAND2 family: hvt, lvt, sg1 and sg2"""

from ..template import (CONTACT, GATE_LENGTH, HEIGHT, LI_ENCLOSE, NPC_ENCLOSE, NPC_HI, NPC_LO,
                        POLY_ENDCAP, POLY_SPACE, POLY_TO_DIFF, POLYCONT_TO_DIFF, Cell, FitError,
                        RowPlan, Strip, snap_up)

STYLES = ("hvt", "lvt", "sg1", "sg2")

# Row flavours of each style: (nfet, pfet) for the bottom and the top row
ROWS = {
    "hvt": (("std", "hvt"), ("std", "hvt")),
    "lvt": (("lvt", "std"), ("lvt", "std")),
    "sg1": (("lvt", "std"), ("std", "hvt")),
    "sg2": (("lvt", "hvt"), ("std", "std")),
}


def draw(name, style, n_width=0.42, p_width=0.42):
    """Draw one NAND2 cell of the given style and device widths."""
    if style not in STYLES:
        raise FitError(f"style {style!r} is not one of {', '.join(STYLES)}")
    plans = [RowPlan(nfet, pfet, n_width, p_width) for nfet, pfet in ROWS[style]]
    if style == "sg2":
        return _split(name, plans)
    return _joined(name, plans)


def _contact_mid(lo, hi):
    return snap_up((lo + hi) / 2 - CONTACT / 2)


def _gap_contact(cell, row):
    """Bottom of a poly contact between a row's nfet and pfet bands, with its NPC band.

    The contact sits in the kit's NPC band where it fits, so that the band runs on into
    a kit neighbour's."""
    plan = cell.rows[row]
    lo = plan.n_hi + POLYCONT_TO_DIFF
    hi = plan.p_lo - POLYCONT_TO_DIFF - CONTACT
    if hi < lo - 1e-9:
        raise FitError(f"no room for a poly contact between y = {plan.n_hi} and {plan.p_lo} um "
                       f"(licon.14)")
    kit = round(NPC_LO + NPC_ENCLOSE, 3)
    c_lo = kit if lo - 1e-9 <= kit <= hi + 1e-9 else _contact_mid(lo, hi + CONTACT)
    band = (min(NPC_LO, c_lo - NPC_ENCLOSE), max(NPC_HI, c_lo + CONTACT + NPC_ENCLOSE))
    if band not in cell.npc_rows.setdefault(row, []):
        cell.npc_rows[row].append(band)
        cell.npc_band(row, 0, cell.width, *band)
    return c_lo


def _polycont(cell, row, x1, c_lo, pad):
    """A poly contact with its li1 pin pad; pad = (x1, x2) of the poly around it."""
    c_hi = c_lo + CONTACT
    cell.rect("polycont", x1, x1 + CONTACT, row, c_lo, c_hi)
    cell.rect("poly", pad[0], pad[1], row, c_lo - LI_ENCLOSE, c_hi + LI_ENCLOSE)
    cell.rect("locali", x1, x1 + CONTACT, row, c_lo - LI_ENCLOSE, c_hi + LI_ENCLOSE)
    y1, y2 = cell.span(row, c_lo - LI_ENCLOSE, c_hi + LI_ENCLOSE)
    return (x1, y1, x1 + CONTACT, y2)


def _joined(name, plans):
    """Both halves drive one output Y; each input is one poly line through both rows."""
    cell = Cell(name, 4, *plans)
    spine = 0.26
    c0, g_a, c1, g_b, c2 = 0.68, 0.895, 1.11, 1.325, 1.54
    cell.frame(spine)

    strips = []
    for row in (0, 1):
        n = Strip("n", row, [(c0, "c", "VGND"), (g_a, "g", "A"), (c1, "s", None),
                             (g_b, "g", "B"), (c2, "c", "Y")]).draw(cell)
        p = Strip("p", row, [(c0, "c", "VPWR"), (g_a, "g", "A"), (c1, "c", "Y"),
                             (g_b, "g", "B"), (c2, "c", "VPWR")]).draw(cell)
        strips.append((n, p))

    # Gate lines from the bottom nfet to the top nfet
    lo = plans[0].n_lo - POLY_ENDCAP
    hi = HEIGHT - plans[1].n_lo + POLY_ENDCAP
    for x in (g_a, g_b):
        cell.add("poly", x - GATE_LENGTH / 2, lo, x + GATE_LENGTH / 2, hi)

    # Input pads in the bottom gap, A to the left and B to the right
    c_lo = _gap_contact(cell, 0)
    pin_a = _polycont(cell, 0, 0.60, c_lo, (0.52, g_a + GATE_LENGTH / 2))
    pin_b = _polycont(cell, 0, 1.46, c_lo, (g_b - GATE_LENGTH / 2, 1.71))

    # VGND contacts down to the rails, VPWR strips through the VPWR rail
    for row, (n, p) in enumerate(strips):
        for x1, y1, x2, y2 in n.contact_li(cell, "VGND"):
            rail = 0 if row == 0 else HEIGHT
            cell.add("locali", x1, min(y1, rail), x2, max(y2, rail))
    for x in (c0, c2):
        bottom = strips[0][1].contact_li(cell, "VPWR")
        top = strips[1][1].contact_li(cell, "VPWR")
        y1 = min(r[1] for r in bottom + top)
        y2 = max(r[3] for r in bottom + top)
        cell.add("locali", x - CONTACT / 2, y1, x + CONTACT / 2, y2)
        cell.vpwr_tap(x)

    # Y: nfet drain over gate B to the middle column, then one strip through both rows
    ys = []
    for n, p in strips:
        (x1, y1, x2, y2), = n.contact_li(cell, "Y")
        cell.add("locali", c1 - CONTACT / 2, y1, x2, y2)
        ys += [y1, y2]
    cell.add("locali", c1 - CONTACT / 2, min(ys), c1 + CONTACT / 2, max(ys))

    # Pins
    cell.pin("A", "input", "locali", *pin_a)
    cell.pin("B", "input", "locali", *pin_b)
    cell.power_pins()
    cell.pin("Y", "output", "locali", c1 - CONTACT / 2, pin_a[1], c1 + CONTACT / 2, pin_a[3])
    return cell.finish()


def _split(name, plans):
    """SG2: fast-fall half in the bottom row (Y_F), fast-rise half in the top row (Y_R).

    A_F and B_F gate every pfet and run as poly lines through both pfet rows. A_R and B_R
    gate every nfet and run straight through the cell between the two pfet strips."""
    cell = Cell(name, 5, *plans)
    spine = 1.145
    p1 = (0.26, 0.475, 0.69)         # VPWR, A_F, Y
    p2 = (1.60, 1.815, 2.03)         # Y, B_F, VPWR
    g_ar, g_br = 0.965, 1.325
    n_left, n_right = 0.75, 1.54
    cell.frame(spine)

    bottom, top = plans
    strips = []
    for row in (0, 1):
        left, right = ("VGND", "Y_F") if row == 0 else ("Y_R", "VGND")
        out = "Y_F" if row == 0 else "Y_R"
        n = Strip("n", row, [(n_left, "c", left), (g_ar, "g", "A_R"),
                             (g_br, "g", "B_R"), (n_right, "c", right)]).draw(cell)
        pa = Strip("p", row, [(p1[0], "c", "VPWR"), (p1[1], "g", "A_F"),
                              (p1[2], "c", out)]).draw(cell)
        pb = Strip("p", row, [(p2[0], "c", out), (p2[1], "g", "B_F"),
                              (p2[2], "c", "VPWR")]).draw(cell)
        strips.append((n, pa, pb))

    # _R lines from the bottom nfet to the top nfet
    r_lo = bottom.n_lo - POLY_ENDCAP
    r_hi = HEIGHT - top.n_lo + POLY_ENDCAP
    for x in (g_ar, g_br):
        cell.add("poly", x - GATE_LENGTH / 2, r_lo, x + GATE_LENGTH / 2, r_hi)

    # _F lines through both pfet rows, each reaching into one gap for its pad
    f_lo = bottom.p_lo - POLY_ENDCAP
    f_hi = HEIGHT - top.p_lo + POLY_ENDCAP
    half = GATE_LENGTH / 2

    # A_F pad in the top gap, left of its line
    a_f_lo = _gap_contact(cell, 1)
    pin_a_f = _polycont(cell, 1, 0.155, a_f_lo, (0.105, p1[1] + half))
    cell.add("poly", p1[1] - half, f_lo, p1[1] + half, cell.y(1, a_f_lo - LI_ENCLOSE))

    # B_F pad in the bottom gap, right of its line
    b_f_lo = _gap_contact(cell, 0)
    pin_b_f = _polycont(cell, 0, 1.905, b_f_lo, (p2[1] - half, 2.155))
    cell.add("poly", p2[1] - half, b_f_lo - LI_ENCLOSE, p2[1] + half, f_hi)

    # A_R pad beside the bottom nfet strip, joined through the bottom gap
    a_r = _side_pad(cell, 0, 0.155, (0.105, 0.375), g_ar)

    # B_R pad beside the top nfet strip, joined through the top gap
    b_r = _side_pad(cell, 1, 1.935, (1.885, 2.155), g_br)

    # VGND contacts to the rails
    for row, (n, _, _) in enumerate(strips):
        rail = 0 if row == 0 else HEIGHT
        for x1, y1, x2, y2 in n.contact_li(cell, "VGND"):
            cell.add("locali", x1, min(y1, rail), x2, max(y2, rail))

    # VPWR strips through the rail
    for x, side in ((p1[0], 1), (p2[2], 2)):
        pads = [r for row in (0, 1) for r in strips[row][side].contact_li(cell, "VPWR")]
        cell.add("locali", x - CONTACT / 2, min(r[1] for r in pads), x + CONTACT / 2,
                 max(r[3] for r in pads))
        cell.vpwr_tap(x)

    # Outputs: nfet drain up to the nearer pfet drain, met1 across the spine to the other
    pins = {}
    for row, (n, pa, pb) in enumerate(strips):
        out = "Y_F" if row == 0 else "Y_R"
        (nx1, ny1, nx2, ny2), = n.contact_li(cell, out)
        near, far = (pb, pa) if row == 0 else (pa, pb)
        (px1, py1, px2, py2), = near.contact_li(cell, out)
        (fx1, fy1, fx2, fy2), = far.contact_li(cell, out)
        cell.add("locali", min(nx1, px1), min(ny1, py1), max(nx2, px2), max(ny2, py2))
        c_lo = (py1 + py2) / 2 - CONTACT / 2
        for x1 in (px1, fx1):
            cell.add("viali", x1, c_lo, x1 + CONTACT, c_lo + CONTACT)
        left, right = min(px1, fx1), max(px2, fx2)
        cell.add("metal1", left - 0.06, c_lo - 0.03, right + 0.06, c_lo + CONTACT + 0.03)
        gap = cell.span(row, n.hi, plans[row].p_lo)
        pins[out] = (min(nx1, px1), gap[0] + LI_ENCLOSE, max(nx2, px2), gap[1] - LI_ENCLOSE)

    cell.pin("A_F", "input", "locali", *pin_a_f)
    cell.pin("A_R", "input", "locali", *a_r)
    cell.pin("B_F", "input", "locali", *pin_b_f)
    cell.pin("B_R", "input", "locali", *b_r)
    cell.power_pins()
    cell.pin("Y_F", "output", "locali", *pins["Y_F"])
    cell.pin("Y_R", "output", "locali", *pins["Y_R"])
    return cell.finish()


def _side_pad(cell, row, x1, pad, gate_x):
    """A poly contact beside a row's nfet strip, tied to its gate line by a jog in the gap.

    The jog keeps poly.2 from the end of the _F line above the gap, so it sits low."""
    plan = cell.rows[row]
    c_lo = _contact_mid(plan.n_lo, plan.n_hi)
    pin = _polycont(cell, row, x1, c_lo, pad)

    # NPC from the contact out to the cell edge and up into the row's gap band
    edge = 0 if pad[0] < gate_x else cell.width
    near = x1 + CONTACT + NPC_ENCLOSE if edge == 0 else x1 - NPC_ENCLOSE
    cell.npc_band(row, min(edge, near), max(edge, near), c_lo - NPC_ENCLOSE, NPC_LO)

    # Jog as low as poly.4 allows
    jog_lo = plan.n_hi + POLY_TO_DIFF
    jog_hi = jog_lo + GATE_LENGTH
    limit = (plan.p_lo - POLY_ENDCAP) - POLY_SPACE
    if jog_hi > limit + 1e-9:
        raise FitError(f"gate jog at y = {jog_hi:.3f} um is within poly.2 of the _F line end")
    lo_x = min(pad[0], gate_x)
    hi_x = max(pad[1], gate_x)
    cell.rect("poly", lo_x, hi_x, row, jog_lo, jog_hi)
    cell.rect("poly", pad[0], pad[1], row, c_lo + CONTACT + LI_ENCLOSE, jog_hi)
    return pin
