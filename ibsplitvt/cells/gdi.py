"""GDI F1 family"""

from ..template import CONTACT, HEIGHT, POLY_ENDCAP, Cell, RowPlan, Strip
from .drawing import TRACK_Y, Drawing, on_grid

PITCH = 0.215
ORIGIN = 0.33
SITES = 9
WIDTH = 0.42

# Fixed track heights (um)
RAIL_MCON = 2.595              # bottom VPWR mcons under rail
P_TRACK = 3.23                 # P strap between rows
G_RAISE = 0.09                 # lifts G's pad level with its bar on the pfet side


def x(column):
    return round(ORIGIN + PITCH * column, 3)


def draw(name):
    """Draw gdi_f1_1: Y = !G & P."""
    plans = [RowPlan("std", "std", WIDTH, WIDTH), RowPlan("std", "std", WIDTH, WIDTH)]
    cell = Cell(name, SITES, *plans)
    cell.frame(None)
    _Layout(cell).build()
    return cell.finish()


class _Layout(Drawing):
    """One gdi_f1_1 drawn on the double-height template.

    The top row holds the GDI pair (an nfet to VGND and five LVT pfet fingers to P) and
    the half-keeper, the bottom row the first inverter (four LVT pfet fingers over four
    stacked nfets) and the second inverter. N comes down to the first inverter's gates in
    li1 on the left, and NB goes up to the keeper's gate beside it."""

    def build(self):
        self.strips()
        self.supplies()
        self.first_inverter()
        self.second_inverter()
        self.gdi_pair()
        self.pins()

    def strips(self):
        cell = self.cell
        bottom, top = 0, 1

        # Draw both inverters
        Strip("p", bottom, [(x(2), "c", "VPWR"), (x(3), "g", "N"), (x(4), "c", "NB"),
                            (x(5), "g", "N"), (x(6), "c", "VPWR"), (x(7), "g", "N"),
                            (x(8), "c", "NB"), (x(9), "g", "N"), (x(10), "c", "VPWR"),
                            (x(11), "g", "NB"), (x(12), "c", "Y"), (x(13), "g", "NB"),
                            (x(14), "c", "VPWR")]).draw(cell)
        Strip("n", bottom, [(x(2), "c", "NB"), (x(3), "g", "N"), (x(4), "s", "I1"),
                            (x(5), "g", "N"), (x(6), "s", "I2"), (x(7), "g", "N"),
                            (x(8), "s", "I3"), (x(9), "g", "N"), (x(10), "c", "VGND"),
                            (x(11), "g", "NB"), (x(12), "c", "Y"), (x(13), "g", "NB"),
                            (x(14), "c", "VGND")]).draw(cell)

        # Draw keeper and GDI pair
        Strip("n", top, [(x(4), "c", "VGND"), (x(5), "g", "NB"), (x(6), "c", "N"),
                         (x(7), "g", "G"), (x(8), "c", "VGND")]).draw(cell)
        Strip("p", top, [(x(6), "c", "N"), (x(7), "g", "G"), (x(8), "c", "P"),
                         (x(9), "g", "G"), (x(10), "c", "N"), (x(11), "g", "G"),
                         (x(12), "c", "P"), (x(13), "g", "G"), (x(14), "c", "N"),
                         (x(15), "g", "G"), (x(16), "c", "P")]).draw(cell)

    def supplies(self):
        """VGND contacts out to their rail, VPWR contacts to an mcon under the middle rail."""
        half = CONTACT / 2
        for column in (10, 14):
            self.li(x(column) - half, 0, x(column) + half, self.n_pad(0))
        for column in (4, 8):
            self.li(x(column) - half, self.n_pad(1), x(column) + half, HEIGHT)
        for column in (2, 6, 10, 14):
            self.li_v(x(column), self.p_pad(0), RAIL_MCON)
            self.mcon(x(column), RAIL_MCON)

    def first_inverter(self):
        """N lines joined in the bottom gap, NB drains joined along metal1."""
        gap = self.gap_contact(0)
        n_end = self.n_edge(0, "rail") - POLY_ENDCAP
        p_end = self.p_edge(0, "rail") + POLY_ENDCAP
        for column in (3, 5, 7, 9):
            self.line(x(column), n_end, p_end)
        self.bar(x(0), x(9), gap)
        self.polycont(x(0), gap, gap_row=0)

        # Bring N down left edge
        self.li_v(x(0), gap, self.p_pad(1))

        # Join NB drains and keeper
        self.li_v(x(2), self.n_pad(0), gap)
        self.mcon(x(2), gap)
        self.m1_v(x(2), gap, self.p_pad(0))
        self.li_v(x(4), self.p_pad(0), self.gap_contact(1))
        for column in (4, 8):
            self.mcon(x(column), self.p_pad(0))
        self.m1_h(x(2), x(14), self.p_pad(0))

    def second_inverter(self):
        gap = self.gap_contact(0)
        n_end = self.n_edge(0, "rail") - POLY_ENDCAP
        p_end = self.p_edge(0, "rail") + POLY_ENDCAP
        for column in (11, 13):
            self.line(x(column), n_end, p_end)
        self.bar(x(11), x(13), gap)
        self.polycont(x(14), gap, line_x=x(13), gap_row=0)
        self.mcon(x(14), gap)
        self.m1_v(x(14), gap, self.p_pad(0))

        # Join the Y drains
        self.li_v(x(12), self.n_pad(0), self.p_pad(0))
        self.y_pin = (x(12), gap)

    def gdi_pair(self):
        """Keeper gate from NB, G lines joined in the top gap, N and P straps."""
        top = 1
        gap = self.gap_contact(top)
        n_end = self.n_edge(top, "rail") + POLY_ENDCAP
        p_end = self.p_edge(top, "rail") - POLY_ENDCAP

        # Draw the keeper gate
        self.line(x(5), n_end, gap)
        self.polycont(x(4), gap, line_x=x(5), gap_row=top)

        # Run the first G line through both bands, because it also gates the GDI nfet, and
        # the other four over the pfets only
        self.line(x(7), p_end, n_end)
        for column in (9, 11, 13, 15):
            self.line(x(column), p_end, gap)

        # Stand G's contact on the far side of the bar from the pfets, to avoid a poly.2
        # notch between its pad and the lines beside it
        self.bar(x(7), x(15), gap)
        contact = round(gap + G_RAISE, 3)
        self.polycont(x(12), contact, gap_row=top)
        self.g_pin = (x(12), on_grid(contact, *TRACK_Y))

        # Join N along metal1
        self.li_v(x(6), self.n_pad(top), self.p_pad(top))
        for column in (0, 6, 10, 14):
            self.mcon(x(column), self.p_pad(top))
        self.m1_h(x(0), x(14), self.p_pad(top))

        # Strap the P contacts
        for column in (8, 12, 16):
            self.li_v(x(column), self.p_pad(top), P_TRACK)
        self.li_h(x(8), x(16), P_TRACK)
        self.p_pin = (x(8), P_TRACK)

    def pins(self):
        self.covered_pin("G", "input", *self.g_pin)
        self.covered_pin("P", "input", *self.p_pin)
        self.cell.power_pins()
        self.covered_pin("Y", "output", *self.y_pin)

    def covered_pin(self, name, kind, column_x, y_mid):
        """A pin with its own li1 square, because G's stands beside its contact on the track."""
        half = CONTACT / 2
        self.li(column_x - half, y_mid - half, column_x + half, y_mid + half)
        self.pin(name, kind, column_x, y_mid)
