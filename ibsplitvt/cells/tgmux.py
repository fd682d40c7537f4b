"""Transmission-gate mux family"""

from ..template import CONTACT, HEIGHT, POLY_ENDCAP, Cell, RowPlan, Strip
from .drawing import Drawing

PITCH = 0.215
ORIGIN = 0.15
SITES = 9
A0_SHIFT = 0.11                # A0's inverter sits nearer the others than a whole column
N_WIDTH = 0.42
P_INPUT = 0.63                 # input inverters, for the slower edge from A0 and S
P_GATE = 0.42                  # transmission gates and output stage

# Fixed track heights (um)
RAIL_MCON = {"both": 2.72, "bottom": 2.595, "top": 2.845}   # VPWR mcons under rail
SN_CONTACT = 2.45              # SN line contact
M_TRACK = 3.25                 # M to output stage
A0N_TRACK = 4.28               # A0N in top gap
A1N_TRACK = 4.86               # A1N over top nfets


def x(column):
    return round(ORIGIN + PITCH * column, 3)


def a0(column):
    return round(x(column) + A0_SHIFT, 3)


def draw(name):
    """Draw tgmux2_1: X = S ? A1 : A0."""
    plans = [RowPlan("std", "hvt", N_WIDTH, P_INPUT), RowPlan("lvt", "hvt", N_WIDTH, P_GATE)]
    cell = Cell(name, SITES, *plans)
    cell.frame(None)
    _Layout(cell).build()
    return cell.finish()


class _Layout(Drawing):
    """One tgmux2_1 drawn on the double-height template.

    The bottom row holds the input inverters of A0, S and A1, the top row the two
    transmission gates and the output stage. The gates share one S line and one SN line,
    so the nfets pass A1N and A0N from one side and the pfets from the other, and the two
    nets cross over the gates on metal1. The S line runs on down through the bottom row as
    the gate of S's inverter."""

    def build(self):
        self.strips()
        self.supplies()
        self.inputs()
        self.select()
        self.data_nets()
        self.middle()
        self.pins()

    def strips(self):
        cell = self.cell
        bottom, top = 0, 1

        # Draw the input inverters
        for kind, supply in (("n", "VGND"), ("p", "VPWR")):
            Strip(kind, bottom, [(a0(0), "c", supply), (a0(1), "g", "A0"),
                                 (a0(2), "c", "A0N")]).draw(cell)
            Strip(kind, bottom, [(x(5), "c", supply), (x(6), "g", "S"),
                                 (x(7), "c", "SN")]).draw(cell)
            Strip(kind, bottom, [(x(11), "c", "A1N"), (x(12), "g", "A1"),
                                 (x(13), "c", supply)]).draw(cell)
        self.bottom_n = [a0(0), x(5), x(13)]
        self.bottom_p = [a0(0), x(5), x(13)]

        # Put A1N left of M on the nfets and right of it on the pfets, because the two
        # gates share the S and SN lines
        Strip("n", top, [(x(5), "c", "A1N"), (x(6), "g", "S"), (x(7), "c", "M"),
                         (x(8), "g", "SN"), (x(9), "c", "A0N")]).draw(cell)
        Strip("p", top, [(x(5), "c", "A0N"), (x(6), "g", "S"), (x(7), "c", "M"),
                         (x(8), "g", "SN"), (x(9), "c", "A1N")]).draw(cell)

        # Draw the output stage
        for kind, supply in (("n", "VGND"), ("p", "VPWR")):
            Strip(kind, top, [(x(13), "c", supply), (x(14), "g", "M"), (x(15), "c", "X"),
                              (x(16), "g", "M"), (x(17), "c", supply)]).draw(cell)
        self.top_n = [x(13), x(17)]
        self.top_p = [x(13), x(17)]

    def supplies(self):
        """VGND contacts out to their rail, VPWR contacts to an mcon under the middle rail."""
        half = CONTACT / 2
        for column_x in self.bottom_n:
            self.li(column_x - half, 0, column_x + half, self.n_pad(0))
        for column_x in self.top_n:
            self.li(column_x - half, self.n_pad(1), column_x + half, HEIGHT)
        rows = {}
        for column_x in self.bottom_p:
            rows.setdefault(column_x, set()).add(0)
        for column_x in self.top_p:
            rows.setdefault(column_x, set()).add(1)
        for column_x, found in sorted(rows.items()):
            mcon = RAIL_MCON["both" if len(found) == 2 else ("top" if 1 in found else "bottom")]
            low = min([self.p_pad(row) for row in found] + [mcon])
            high = max([self.p_pad(row) for row in found] + [mcon])
            self.li_v(column_x, low, high)
            self.mcon(column_x, mcon)

    def inputs(self):
        """A0 and A1 pads in the bottom gap beside their lines."""
        bottom = 0
        gap = self.gap_contact(bottom)
        n_end = self.n_edge(bottom, "rail") - POLY_ENDCAP
        p_end = self.p_edge(bottom, "rail") + POLY_ENDCAP
        for column_x in (a0(1), x(12)):
            self.line(column_x, n_end, p_end)
        self.polycont(a0(0), gap, line_x=a0(1), gap_row=bottom)
        self.polycont(x(13), gap, line_x=x(12), gap_row=bottom)
        self.a0_pin = (a0(0), gap)
        self.a1_pin = (x(13), gap)

    def select(self):
        """The S line through both rows, and SN from its inverter up to the SN line."""
        gap = self.gap_contact(0)
        bottom_end = self.n_edge(0, "rail") - POLY_ENDCAP
        top_end = self.n_edge(1, "rail") + POLY_ENDCAP
        self.line(x(6), bottom_end, top_end)
        self.polycont(x(5), gap, line_x=x(6), gap_row=0)
        self.s_pin = (x(5), gap)

        # Bring SN to its line
        self.li_v(x(7), self.n_pad(0), SN_CONTACT)
        self.li_h(x(7), x(8), SN_CONTACT)
        self.line(x(8), SN_CONTACT, top_end)
        self.polycont(x(8), SN_CONTACT)

    def data_nets(self):
        """A0N and A1N up from the inverters, crossing over the gates on metal1."""
        top_n, top_p = self.n_pad(1), self.p_pad(1)

        # Cross A0N over the gates
        self.li_v(a0(2), self.n_pad(0), A0N_TRACK)
        self.li_h(a0(2), x(5), top_p)
        self.mcon(a0(2), A0N_TRACK)
        self.m1_h(a0(2), x(9), A0N_TRACK)
        self.mcon(x(9), A0N_TRACK)
        self.li_v(x(9), A0N_TRACK, top_n)

        # Cross A1N over the gates
        self.li_v(x(11), self.n_pad(0), A1N_TRACK)
        self.li_h(x(9), x(11), top_p)
        self.mcon(x(11), A1N_TRACK)
        self.m1_h(x(5), x(11), A1N_TRACK)
        self.mcon(x(5), A1N_TRACK)

    def middle(self):
        """M from the gates to the output stage, and the output drain."""
        top = 1
        gap = self.gap_contact(top)

        # Route M to output stage
        self.li_v(x(7), self.n_pad(top), M_TRACK)
        self.mcon(x(7), M_TRACK)
        self.m1_h(x(7), x(13), M_TRACK)
        self.m1_v(x(13), gap, M_TRACK)
        self.mcon(x(13), gap)

        # Draw and join output lines
        n_end = self.n_edge(top, "rail") + POLY_ENDCAP
        p_end = self.p_edge(top, "rail") - POLY_ENDCAP
        for column in (14, 16):
            self.line(x(column), p_end, n_end)
        self.bar(x(14), x(16), gap)
        self.polycont(x(13), gap, line_x=x(14), gap_row=top)

        # Join the X drains
        self.li_v(x(15), self.n_pad(top), self.p_pad(top))
        self.x_pin = (x(15), gap)

    def pins(self):
        cell = self.cell
        for name, (column_x, y_mid) in (("A0", self.a0_pin), ("A1", self.a1_pin),
                                        ("S", self.s_pin)):
            self.pin(name, "input", column_x, y_mid)
        cell.power_pins()
        self.pin("X", "output", *self.x_pin)
