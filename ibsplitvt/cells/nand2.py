"""NAND2 family"""

from ..template import (CONTACT, GATE_LENGTH, HEIGHT, LI_ENCLOSE, NPC_ENCLOSE, NPC_HI, NPC_LO,
                        POLY_ENDCAP, POLY_SPACE, POLY_TO_DIFF, POLYCONT_TO_DIFF, Cell, FitError,
                        RowPlan, Strip, snap_up)

STYLES = ("hvt", "lvt", "sg1", "sg2")

# Bottom and top row flavours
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

    # Hold the VGND spine's li1 0.175 um in from the edge, because a kit neighbour's li1
    # VPWR rail ends at the cell edge and li.3 needs 0.17 um from it
    spine = 0.26
    left, gate_a, middle, gate_b, right = 0.68, 0.895, 1.11, 1.325, 1.54
    cell.frame(spine)

    strips = []
    for row in (0, 1):
        n_strip = Strip("n", row, [(left, "c", "VGND"), (gate_a, "g", "A"), (middle, "s", None),
                                   (gate_b, "g", "B"), (right, "c", "Y")]).draw(cell)
        p_strip = Strip("p", row, [(left, "c", "VPWR"), (gate_a, "g", "A"), (middle, "c", "Y"),
                                   (gate_b, "g", "B"), (right, "c", "VPWR")]).draw(cell)
        strips.append((n_strip, p_strip))

    # Draw A and B lines
    lo = plans[0].n_lo - POLY_ENDCAP
    hi = HEIGHT - plans[1].n_lo + POLY_ENDCAP
    for x in (gate_a, gate_b):
        cell.add("poly", x - GATE_LENGTH / 2, lo, x + GATE_LENGTH / 2, hi)

    # Place the input pads
    c_lo = _gap_contact(cell, 0)
    pin_a = _polycont(cell, 0, 0.60, c_lo, (0.52, gate_a + GATE_LENGTH / 2))
    pin_b = _polycont(cell, 0, 1.46, c_lo, (gate_b - GATE_LENGTH / 2, 1.71))

    # Tie VGND contacts to rails
    for row, (n_strip, p_strip) in enumerate(strips):
        for x1, y1, x2, y2 in n_strip.contact_li(cell, "VGND"):
            rail = 0 if row == 0 else HEIGHT
            cell.add("locali", x1, min(y1, rail), x2, max(y2, rail))

    # Run VPWR strips through rail
    for x in (left, right):
        bottom = strips[0][1].contact_li(cell, "VPWR")
        top = strips[1][1].contact_li(cell, "VPWR")
        y1 = min(r[1] for r in bottom + top)
        y2 = max(r[3] for r in bottom + top)
        cell.add("locali", x - CONTACT / 2, y1, x + CONTACT / 2, y2)
        cell.vpwr_tap(x)

    # Route Y through middle column
    ys = []
    for n_strip, p_strip in strips:
        (x1, y1, x2, y2), = n_strip.contact_li(cell, "Y")
        cell.add("locali", middle - CONTACT / 2, y1, x2, y2)
        ys += [y1, y2]
    cell.add("locali", middle - CONTACT / 2, min(ys), middle + CONTACT / 2, max(ys))

    # Add the pins
    cell.pin("A", "input", "locali", *pin_a)
    cell.pin("B", "input", "locali", *pin_b)
    cell.power_pins()
    cell.pin("Y", "output", "locali", middle - CONTACT / 2, pin_a[1], middle + CONTACT / 2,
             pin_a[3])
    return cell.finish()


def _split(name, plans):
    """SG2: fast-fall half in the bottom row (Y_F), fast-rise half in the top row (Y_R).

    A_F and B_F gate every pfet and run as poly lines through both pfet rows. A_R and B_R
    gate every nfet and run straight through the cell between the two pfet strips."""
    cell = Cell(name, 5, *plans)

    # Centre spine between _R lines
    spine = 1.145
    left_vpwr, gate_a_f, left_y = 0.26, 0.475, 0.69
    right_y, gate_b_f, right_vpwr = 1.60, 1.815, 2.03
    gate_a_r, gate_b_r = 0.965, 1.325
    n_left, n_right = 0.75, 1.54
    cell.frame(spine)

    bottom, top = plans
    strips = []
    for row in (0, 1):
        left, right = ("VGND", "Y_F") if row == 0 else ("Y_R", "VGND")
        out = "Y_F" if row == 0 else "Y_R"
        n_strip = Strip("n", row, [(n_left, "c", left), (gate_a_r, "g", "A_R"),
                                   (gate_b_r, "g", "B_R"), (n_right, "c", right)]).draw(cell)
        p_left = Strip("p", row, [(left_vpwr, "c", "VPWR"), (gate_a_f, "g", "A_F"),
                                  (left_y, "c", out)]).draw(cell)
        p_right = Strip("p", row, [(right_y, "c", out), (gate_b_f, "g", "B_F"),
                                   (right_vpwr, "c", "VPWR")]).draw(cell)
        strips.append((n_strip, p_left, p_right))

    # Draw the _R lines
    r_lo = bottom.n_lo - POLY_ENDCAP
    r_hi = HEIGHT - top.n_lo + POLY_ENDCAP
    for x in (gate_a_r, gate_b_r):
        cell.add("poly", x - GATE_LENGTH / 2, r_lo, x + GATE_LENGTH / 2, r_hi)

    # Find the _F line ends
    f_lo = bottom.p_lo - POLY_ENDCAP
    f_hi = HEIGHT - top.p_lo + POLY_ENDCAP
    half = GATE_LENGTH / 2

    # Place A_F in top gap
    a_f_lo = _gap_contact(cell, 1)
    pin_a_f = _polycont(cell, 1, 0.155, a_f_lo, (0.105, gate_a_f + half))
    cell.add("poly", gate_a_f - half, f_lo, gate_a_f + half, cell.y(1, a_f_lo - LI_ENCLOSE))

    # Place B_F in bottom gap
    b_f_lo = _gap_contact(cell, 0)
    pin_b_f = _polycont(cell, 0, 1.905, b_f_lo, (gate_b_f - half, 2.155))
    cell.add("poly", gate_b_f - half, b_f_lo - LI_ENCLOSE, gate_b_f + half, f_hi)

    # Place A_R beside bottom nfets
    a_r = _side_pad(cell, 0, 0.155, (0.105, 0.375), gate_a_r)

    # Place B_R beside top nfets
    b_r = _side_pad(cell, 1, 1.935, (1.885, 2.155), gate_b_r)

    # Tie VGND contacts to rails
    for row, (n_strip, _, _) in enumerate(strips):
        rail = 0 if row == 0 else HEIGHT
        for x1, y1, x2, y2 in n_strip.contact_li(cell, "VGND"):
            cell.add("locali", x1, min(y1, rail), x2, max(y2, rail))

    # Run VPWR strips through rail
    for x, side in ((left_vpwr, 1), (right_vpwr, 2)):
        pads = [r for row in (0, 1) for r in strips[row][side].contact_li(cell, "VPWR")]
        cell.add("locali", x - CONTACT / 2, min(r[1] for r in pads), x + CONTACT / 2,
                 max(r[3] for r in pads))
        cell.vpwr_tap(x)

    # Join each output's nfet drain to the nearer pfet drain in li1, and to the far one
    # in metal1, which crosses the VGND spine
    pins = {}
    for row, (n_strip, p_left, p_right) in enumerate(strips):
        out = "Y_F" if row == 0 else "Y_R"
        (nx1, ny1, nx2, ny2), = n_strip.contact_li(cell, out)
        near, far = (p_right, p_left) if row == 0 else (p_left, p_right)
        (px1, py1, px2, py2), = near.contact_li(cell, out)
        (fx1, fy1, fx2, fy2), = far.contact_li(cell, out)
        cell.add("locali", min(nx1, px1), min(ny1, py1), max(nx2, px2), max(ny2, py2))
        c_lo = (py1 + py2) / 2 - CONTACT / 2
        for x1 in (px1, fx1):
            cell.add("viali", x1, c_lo, x1 + CONTACT, c_lo + CONTACT)
        left, right = min(px1, fx1), max(px2, fx2)
        cell.add("metal1", left - 0.06, c_lo - 0.03, right + 0.06, c_lo + CONTACT + 0.03)
        gap = cell.span(row, n_strip.hi, plans[row].p_lo)
        pins[out] = (min(nx1, px1), gap[0] + LI_ENCLOSE, max(nx2, px2), gap[1] - LI_ENCLOSE)

    # Add the pins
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

    # Carry NPC out to the cell edge and up into the gap band, because NPC that stops
    # short breaks npc.2 against the band of a kit neighbour
    edge = 0 if pad[0] < gate_x else cell.width
    near = x1 + CONTACT + NPC_ENCLOSE if edge == 0 else x1 - NPC_ENCLOSE
    cell.npc_band(row, min(edge, near), max(edge, near), c_lo - NPC_ENCLOSE, NPC_LO)

    # Set the jog at poly.4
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
