"""GDI F1 family"""

from ..template import CONTACT, HEIGHT, POLY_ENDCAP, Cell, RowPlan, Strip
from .drawing import MET1_HALF, MET1_HALF_LONG, Drawing

PITCH = 0.215
ORIGIN = 0.3
SITES = 8
RIGHT_SHIFT = 0.11             # the output inverters sit a diffusion space right of the P buffer
GATE_WIDTH = 0.42
BUFFER_N = 0.65
BUFFER_P = 1.0

# Fixed track heights (um)
RAIL_MCON = 2.595              # bottom VPWR mcons under rail
BUFFER_TRACK = 2.2             # PB and NB on metal1 over the bottom pfets
PS_TRACK = 3.25                # PS on metal1 over the middle rail

# Pin squares off their contact's column
P_PIN_X = 1.15


def x(column):
    return round(ORIGIN + PITCH * column, 3)


def right(column):
    return round(x(column) + RIGHT_SHIFT, 3)


def draw(name):
    """Draw gdi_f1_1: Y = !G & P."""
    plans = [RowPlan("std", "hvt", BUFFER_N, BUFFER_P),
             RowPlan("std", "std", GATE_WIDTH, GATE_WIDTH)]
    cell = Cell(name, SITES, *plans)
    cell.frame(None)
    _Layout(cell).build()
    return cell.finish()


class _Layout(Drawing):
    """One gdi_f1_1 drawn on the double-height template.

    The bottom row holds four inverters on HVT pfets: P to PB and PB to PS (two fingers) on
    the left, N to NB and NB to Y (two fingers) on the right. The top row holds the GDI pair
    (an nfet to VGND and two LVT pfet fingers to PS) and the restore nfet gated by PB. N's
    gate line runs up from the bottom row to a contact in the top gap."""

    def build(self):
        self.strips()
        self.supplies()
        self.buffer_gates()
        self.buffer_outputs()
        self.gdi_pair()
        self.pins()

    def strips(self):
        cell = self.cell
        bottom, top = 0, 1

        # Draw the four inverters
        for kind, supply in (("n", "VGND"), ("p", "VPWR")):
            Strip(kind, bottom, [(x(0), "c", supply), (x(1), "g", "PB"), (x(2), "c", "PS"),
                                 (x(3), "g", "PB"), (x(4), "c", supply), (x(5), "g", "P"),
                                 (x(6), "c", "PB")]).draw(cell)
            Strip(kind, bottom, [(right(8), "c", supply), (right(9), "g", "NB"),
                                 (right(10), "c", "Y"), (right(11), "g", "NB"),
                                 (right(12), "c", supply), (right(13), "g", "N"),
                                 (right(14), "c", "NB")]).draw(cell)

        # Draw restore and GDI pair
        Strip("n", top, [(x(6), "c", "VGND"), (x(7), "g", "PB"), (x(8), "c", "N"),
                         (x(9), "g", "G"), (x(10), "c", "VGND")]).draw(cell)
        Strip("p", top, [(x(8), "c", "N"), (x(9), "g", "G"), (x(10), "c", "PS"),
                         (x(11), "g", "G"), (x(12), "c", "N")]).draw(cell)

    def supplies(self):
        """VGND contacts out to their rail, bottom VPWR contacts to an mcon under the middle rail."""
        half = CONTACT / 2
        for column_x in (x(0), x(4), right(8), right(12)):
            self.li(column_x - half, 0, column_x + half, self.n_pad(0))
            self.li_v(column_x, self.p_pad(0), RAIL_MCON)
            self.mcon(column_x, RAIL_MCON)
        for column in (6, 10):
            self.li(x(column) - half, self.n_pad(1), x(column) + half, HEIGHT)

    def buffer_gates(self):
        """Gate lines of the bottom row, each pair joined by a bar in the bottom gap."""
        gap = self.gap_contact(0)
        n_end = self.n_edge(0, "rail") - POLY_ENDCAP
        p_end = self.p_edge(0, "rail") + POLY_ENDCAP
        for column_x in (x(1), x(3), x(5), right(9), right(11)):
            self.line(column_x, n_end, p_end)

        # PB and NB contacts stand over a supply contact at the end of their bar
        self.bar(x(0), x(3), gap)
        self.polycont(x(0), gap, line_x=x(1), gap_row=0)
        self.bar(right(8), right(11), gap)
        self.polycont(right(8), gap, line_x=right(9), gap_row=0)
        self.polycont(x(5), gap, gap_row=0)

        # Run N's line up through the middle to a contact in the top gap
        top_gap = self.gap_contact(1)
        self.line(right(13), n_end, top_gap)
        self.polycont(right(13), top_gap, gap_row=1)

    def buffer_outputs(self):
        """PS and Y drains joined in li1; PB and NB drains joined on metal1, because their
        neighbours' gate contacts take the gap."""
        gap = self.gap_contact(0)
        self.li_v(x(2), self.n_pad(0), PS_TRACK)
        self.li_v(right(10), self.n_pad(0), self.p_pad(0))
        for drain, contact in ((x(6), x(0)), (right(14), right(8))):
            self.mcon(drain, self.n_pad(0))
            self.mcon(drain, self.p_pad(0))
            self.mcon(contact, gap)
            self.metal1(drain - MET1_HALF, self.n_pad(0) - MET1_HALF_LONG,
                        drain + MET1_HALF, BUFFER_TRACK + MET1_HALF)
            self.m1_h(contact, drain, BUFFER_TRACK)
            self.metal1(contact - MET1_HALF, gap - MET1_HALF_LONG,
                        contact + MET1_HALF, BUFFER_TRACK)

        # Take PS over the middle rail to the GDI pfets' sources
        self.mcon(x(2), PS_TRACK)
        self.m1_h(x(2), x(10), PS_TRACK)
        self.mcon(x(10), PS_TRACK)
        self.li_v(x(10), PS_TRACK, self.p_pad(1))

    def gdi_pair(self):
        """Restore gate from PB, G lines joined in the top gap, N joined on metal1."""
        top = 1
        gap = self.gap_contact(top)
        n_end = self.n_edge(top, "rail") + POLY_ENDCAP
        p_end = self.p_edge(top, "rail") - POLY_ENDCAP

        # Bring PB up from the bottom row to the restore gate
        self.line(x(7), n_end, gap)
        self.li_v(x(6), self.p_pad(0), gap)
        self.polycont(x(6), gap, line_x=x(7), gap_row=top)

        # Run the first G line through both bands, because it also gates the GDI nfet
        self.line(x(9), p_end, n_end)
        self.line(x(11), p_end, gap)
        self.bar(x(9), x(11), gap)
        self.polycont(x(10), gap, flat=True, gap_row=top)

        # Join N: nfet to pfet in li1, the pfets and N's gate contact on metal1
        self.li_v(x(8), self.n_pad(top), self.p_pad(top))
        for column in (8, 12):
            self.mcon(x(column), self.p_pad(top))
        self.m1_h(x(8), right(13), self.p_pad(top))
        self.mcon(right(13), gap)
        self.metal1(right(13) - MET1_HALF, self.p_pad(top), right(13) + MET1_HALF,
                    gap + MET1_HALF_LONG)

    def pins(self):
        gap = self.gap_contact(0)
        self.li_h(P_PIN_X, x(5), gap)
        self.covered_pin("G", "input", x(10), self.gap_contact(1))
        self.covered_pin("P", "input", P_PIN_X, gap)
        self.cell.power_pins()
        self.covered_pin("Y", "output", right(10), gap)

    def metal1(self, x1, y1, x2, y2):
        self.cell.add("metal1", x1, y1, x2, y2)

    def covered_pin(self, name, kind, column_x, y_mid):
        """A pin with its own li1 square, because P's stands beside its contact on the track."""
        half = CONTACT / 2
        self.li(column_x - half, y_mid - half, column_x + half, y_mid + half)
        self.pin(name, kind, column_x, y_mid)
