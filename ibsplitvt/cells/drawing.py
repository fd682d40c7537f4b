"""Hand-placed cell drawing"""

from ..template import CONTACT, GATE_LENGTH, LI_ENCLOSE, NPC_ENCLOSE, NPC_HI, NPC_LO, FitError

# Pad half-widths around contacts
POLY_PAD = 0.135
POLY_PAD_LONG = 0.165
MET1_HALF = 0.115
MET1_HALF_LONG = 0.145

# hd routing tracks (origin, pitch)
TRACK_X = (0.23, 0.46)
TRACK_Y = (0.17, 0.34)


def on_grid(centre, origin, pitch):
    """The routing track nearest to a coordinate."""
    return round(origin + pitch * round((centre - origin) / pitch), 3)


class Drawing:
    """Wires, contacts and band heights of one cell on the double-height template."""

    def __init__(self, cell):
        self.cell = cell

    # Wires and contacts
    def li(self, x1, y1, x2, y2):
        self.cell.add("locali", min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def li_v(self, column_x, y1, y2):
        self.li(column_x - CONTACT / 2, y1, column_x + CONTACT / 2, y2)

    def li_h(self, x1, x2, y_mid):
        half = CONTACT / 2
        self.li(min(x1, x2) - half, y_mid - half, max(x1, x2) + half, y_mid + half)

    def m1_h(self, x1, x2, y_mid):
        self.cell.add("metal1", min(x1, x2) - MET1_HALF_LONG, y_mid - MET1_HALF,
                      max(x1, x2) + MET1_HALF_LONG, y_mid + MET1_HALF)

    def m1_v(self, x_mid, y1, y2, end=MET1_HALF_LONG, join=MET1_HALF):
        """A vertical metal1 wire from an mcon at y1 to a horizontal wire at y2."""
        low, high = (end, join) if y1 < y2 else (join, end)
        self.cell.add("metal1", x_mid - MET1_HALF, min(y1, y2) - low,
                      x_mid + MET1_HALF, max(y1, y2) + high)

    def mcon(self, x_mid, y_mid):
        half = CONTACT / 2
        self.cell.add("viali", x_mid - half, y_mid - half, x_mid + half, y_mid + half)
        self.li(x_mid - half, y_mid - half, x_mid + half, y_mid + half)

    def line(self, column_x, y1, y2):
        self.cell.add("poly", column_x - GATE_LENGTH / 2, min(y1, y2),
                      column_x + GATE_LENGTH / 2, max(y1, y2))

    def bar(self, x1, x2, y_mid):
        self.cell.add("poly", min(x1, x2) - GATE_LENGTH / 2, y_mid - GATE_LENGTH / 2,
                      max(x1, x2) + GATE_LENGTH / 2, y_mid + GATE_LENGTH / 2)

    def polycont(self, x_mid, y_mid, line_x=None, flat=False, gap_row=None, npc=True):
        """A poly contact with its poly pad, li1 pad and NPC, centred on a point.

        The pad reaches over to line_x where a gate line runs beside it, and lies flat
        (long side across) where poly above or below is near. A contact in a row's gap
        takes the kit's NPC band across the cell, so that it runs on into a neighbour's."""
        half = CONTACT / 2
        self.cell.add("polycont", x_mid - half, y_mid - half, x_mid + half, y_mid + half)
        across, along = (POLY_PAD_LONG, POLY_PAD) if flat else (POLY_PAD, POLY_PAD_LONG)
        x1, x2 = x_mid - across, x_mid + across
        if line_x is not None:
            x1, x2 = min(x1, line_x), max(x2, line_x)
        self.cell.add("poly", x1, y_mid - along, x2, y_mid + along)
        self.li(x_mid - half - LI_ENCLOSE, y_mid - half, x_mid + half + LI_ENCLOSE, y_mid + half)
        if gap_row is not None:
            if gap_row not in self.cell.npc_rows:
                self.cell.npc_rows[gap_row] = [(NPC_LO, NPC_HI)]
                self.cell.npc_band(gap_row, 0, self.cell.width, NPC_LO, NPC_HI)
        elif npc:
            grow = half + NPC_ENCLOSE
            self.cell.npc.append((round(x_mid - grow, 3), round(y_mid - grow, 3),
                                  round(x_mid + grow, 3), round(y_mid + grow, 3)))

    # Band heights
    def n_pad(self, row):
        plan = self.cell.rows[row]
        mid = plan.n_lo + plan.n_width / 2
        return self.cell.y(row, mid)

    def p_pad(self, row):
        plan = self.cell.rows[row]
        mid = plan.p_lo + plan.p_width / 2
        return self.cell.y(row, mid)

    def n_edge(self, row, side):
        """The nfet band edge towards the gap ("gap") or the rail ("rail")."""
        plan = self.cell.rows[row]
        return self.cell.y(row, plan.n_hi if side == "gap" else plan.n_lo)

    def p_edge(self, row, side):
        plan = self.cell.rows[row]
        return self.cell.y(row, plan.p_lo if side == "gap" else plan.p_hi)

    def gap_contact(self, row):
        """Centre of a poly contact in a row's gap, in the kit's NPC band."""
        return self.cell.y(row, NPC_LO + NPC_ENCLOSE + CONTACT / 2)

    # Pin squares
    def pin(self, name, kind, column_x, y_mid):
        """An li1 pin on a contact's square, which must hold an hd routing track each way."""
        half = CONTACT / 2
        for centre, (origin, pitch) in ((column_x, TRACK_X), (y_mid, TRACK_Y)):
            track = on_grid(centre, origin, pitch)
            if abs(track - centre) > half + 1e-9:
                raise FitError(f"pin {name} at {centre} um is {abs(track - centre):.3f} um "
                               f"from the track at {track} um, over {half} um")
        self.cell.pin(name, kind, "locali", column_x - half, y_mid - half, column_x + half,
                      y_mid + half)

