"""Pass-transistor XOR family"""

from ..template import CONTACT, HEIGHT, NPC_ENCLOSE, NPC_HI, POLY_ENDCAP, Cell, RowPlan, Strip
from .drawing import Drawing

PITCH = 0.215
ORIGIN = 0.30
SITES = 14
N_WIDTH = 0.42
P_WIDTH = 0.63

# Fixed track heights (um)
RAIL_MCON = {"both": 2.72, "bottom": 2.595, "top": 2.845}   # VPWR mcons under rail
BN_BAR = 2.5                   # invB2 gate bar and contact
A_TRACK = 3.22                 # A to the pass lines
XO_GATE = 2.94                 # XN keeper's gate contact
AN_TRACK = 3.75                # AN to its line
XO_TRACK = 4.12                # XO to the keepers
BT_TRACK = 4.49                # BT up to XO pair
BOTTOM_GAP = 1.16              # XN to output stage


def x(column):
    return round(ORIGIN + PITCH * column, 3)


def draw(name):
    """Draw ptl_xor2_1: X = A ^ B."""
    plans = [RowPlan("lvt", "hvt", N_WIDTH, P_WIDTH), RowPlan("lvt", "hvt", N_WIDTH, P_WIDTH)]
    cell = Cell(name, SITES, *plans)
    cell.frame(None)
    _Layout(cell).build()
    return cell.finish()


class _Layout(Drawing):
    """One ptl_xor2_1 drawn on the double-height template.

    The top row holds invA, invB1 and the pass devices of the XOR node (XO), the bottom
    row invB2, the pass devices of the XNOR node (XN) and the output stage. The A and
    AN lines run through both rows, so each gates one pass device in each row."""

    def build(self):
        self.strips()
        self.supplies()
        self.inputs()
        self.pass_gates()
        self.b_nets()
        self.x_nets()
        self.pins()

    def strips(self):
        cell = self.cell
        top, bottom = 1, 0

        # Draw invA, invB1, XO pair
        left = [(x(0), "c", "S"), (x(1), "g", "A"), (x(2), "c", "AN"), (x(3), "g", "A"),
                (x(4), "c", "S"), (x(5), "g", "B"), (x(6), "c", "BN"), (x(7), "g", "B"),
                (x(8), "c", "S")]
        self.top_n = Strip("n", top, [(column_x, kind, "VGND" if net == "S" else net)
                                      for column_x, kind, net in left]).draw(cell)
        self.top_p = Strip("p", top, [(column_x, kind, "VPWR" if net == "S" else net)
                                      for column_x, kind, net in left]).draw(cell)
        self.xo_pair = Strip("n", top, [(x(11), "c", "BN"), (x(12), "g", "A"), (x(13), "c", "XO"),
                                        (x(14), "g", "AN"), (x(15), "c", "BT")]).draw(cell)

        # Draw the XO keeper
        self.xo_keeper = Strip("p", top, [(x(23), "c", "VPWR"), (x(24), "g", "XN"),
                                          (x(25), "c", "XO")]).draw(cell)

        # Draw the bottom row
        self.b2_n = Strip("n", bottom, [(x(4), "c", "VGND"), (x(5), "g", "BN"), (x(6), "c", "BT"),
                                        (x(7), "g", "BN"), (x(8), "c", "VGND")]).draw(cell)
        self.b2_p = Strip("p", bottom, [(x(4), "c", "VPWR"), (x(5), "g", "BN"), (x(6), "c", "BT"),
                                        (x(7), "g", "BN"), (x(8), "c", "VPWR")]).draw(cell)
        self.xn_pair = Strip("n", bottom, [(x(11), "c", "BT"), (x(12), "g", "A"), (x(13), "c", "XN"),
                                           (x(14), "g", "AN"), (x(15), "c", "BN")]).draw(cell)
        self.out_n = Strip("n", bottom, [(x(21), "c", "VGND"), (x(22), "g", "XN"), (x(23), "c", "X"),
                                         (x(24), "g", "XN"), (x(25), "c", "VGND")]).draw(cell)
        self.out_p = Strip("p", bottom, [(x(21), "c", "VPWR"), (x(22), "g", "XN"), (x(23), "c", "X"),
                                         (x(24), "g", "XN"), (x(25), "c", "VPWR"),
                                         (x(26), "g", "XO"), (x(27), "c", "XN")]).draw(cell)

    def supplies(self):
        """VGND contacts down or up to their rail, VPWR contacts to an mcon under the rail."""
        half = CONTACT / 2
        for strip, row in ((self.top_n, 1), (self.b2_n, 0), (self.out_n, 0)):
            rail = 0 if row == 0 else HEIGHT
            for x1, y1, x2, y2 in strip.contact_li(self.cell, "VGND"):
                self.li(x1, min(y1, rail), x2, max(y2, rail))
        pads = {}
        for strip, row in ((self.top_p, 1), (self.xo_keeper, 1), (self.b2_p, 0), (self.out_p, 0)):
            for x1, y1, x2, y2 in strip.contact_li(self.cell, "VPWR"):
                pads.setdefault(round(x1 + half, 3), []).append((row, y1, y2))
        for column_x, found in sorted(pads.items()):
            rows = {row for row, _, _ in found}
            mcon = RAIL_MCON["both" if len(rows) == 2 else ("top" if 1 in rows else "bottom")]
            low = min([y1 for _, y1, _ in found] + [mcon - half])
            high = max([y2 for _, _, y2 in found] + [mcon + half])
            self.li(column_x - half, low, column_x + half, high)
            self.mcon(column_x, mcon)

    def inputs(self):
        """A and B pads in the top gap, each beside the outer line of its inverter."""
        top = 1
        gap = self.gap_contact(top)

        # Draw invA and invB1 lines
        n_end = self.n_edge(top, "rail") + POLY_ENDCAP
        p_end = self.p_edge(top, "rail") - POLY_ENDCAP
        for column in (1, 3, 5, 7):
            self.line(x(column), p_end, n_end)

        # Join lines and place pads
        self.bar(x(1), x(3), gap)
        self.bar(x(5), x(7), gap)
        self.polycont(x(0), gap, line_x=x(1), gap_row=top)
        self.polycont(x(8), gap, line_x=x(7), gap_row=top)

        # Join the inverter drains
        for column in (2, 6):
            self.li_v(x(column), self.n_pad(top), self.p_pad(top))
        self.a_pin = (x(0), gap)
        self.b_pin = (x(8), gap)

    def pass_gates(self):
        """A and AN lines through both rows, each reached along metal1 over the top pfets."""
        bottom_end = self.n_edge(0, "rail") - POLY_ENDCAP
        top_end = self.n_edge(1, "rail") + POLY_ENDCAP
        self.line(x(12), bottom_end, top_end)
        self.line(x(14), bottom_end, top_end)

        # Route A to its line
        ax, ay = self.a_pin
        self.mcon(ax, ay)
        self.m1_v(ax, ay, A_TRACK)
        self.m1_h(ax, x(12), A_TRACK)
        self.polycont(x(12), A_TRACK, npc=False)
        self.mcon(x(12), A_TRACK)

        # Route AN to its line
        self.mcon(x(2), AN_TRACK)
        self.m1_h(x(2), x(14), AN_TRACK)
        self.polycont(x(14), AN_TRACK, npc=False)
        self.mcon(x(14), AN_TRACK)

        # Cover both contacts with one NPC box run up into the top gap's band, because
        # two boxes would sit too close to each other (npc.2)
        grow = CONTACT / 2 + NPC_ENCLOSE
        band = self.cell.y(1, NPC_HI)
        self.cell.npc.append((round(x(12) - grow, 3), round(A_TRACK - grow, 3),
                              round(x(14) + grow, 3), round(band, 3)))

    def b_nets(self):
        """BN and BT: inverter drains to both pass pairs, crossing at two straps."""
        top_n, bottom_n = self.n_pad(1), self.n_pad(0)

        # Route BN over top nfets
        for column in (6, 11, 17):
            self.mcon(x(column), top_n)
        self.m1_h(x(6), x(17), top_n)

        # Bring BN to invB2's gate
        self.li_v(x(6), self.p_pad(1), BN_BAR)
        self.line(x(5), self.n_edge(0, "rail") - POLY_ENDCAP, BN_BAR)
        self.line(x(7), self.n_edge(0, "rail") - POLY_ENDCAP, BN_BAR)
        self.bar(x(5), x(7), BN_BAR)
        self.polycont(x(6), BN_BAR, flat=True)

        # Bring BN to XN pair
        low = self.gap_contact(0) + 0.17
        self.li_v(x(17), top_n, low)
        self.li_h(x(15), x(17), low)
        self.li_v(x(15), bottom_n, low)

        # Route BT over bottom nfets
        self.li_v(x(6), bottom_n, self.p_pad(0))
        for column in (6, 11, 19):
            self.mcon(x(column), bottom_n)
        self.m1_h(x(6), x(19), bottom_n)

        # Bring BT to XO pair
        self.li_v(x(19), bottom_n, BT_TRACK)
        self.mcon(x(19), BT_TRACK)
        self.m1_h(x(15), x(19), BT_TRACK)
        self.mcon(x(15), BT_TRACK)
        self.li_v(x(15), top_n, BT_TRACK)

    def x_nets(self):
        """XO and XN to the keepers and the output stage."""
        top_p, bottom_p = self.p_pad(1), self.p_pad(0)
        gap = self.gap_contact(0)

        # Route XO to its keeper
        self.li_v(x(13), self.n_pad(1), XO_TRACK)
        self.mcon(x(13), XO_TRACK)
        self.m1_h(x(13), x(25), XO_TRACK)
        self.m1_v(x(25), top_p, XO_TRACK)
        self.mcon(x(25), top_p)

        # Bring XO to XN keeper
        self.li_v(x(25), top_p, XO_GATE)
        self.li_h(x(25), x(26), XO_GATE)
        self.line(x(26), self.p_edge(0, "gap") - POLY_ENDCAP, XO_GATE)
        self.polycont(x(26), XO_GATE)

        # Route XN along metal1
        self.li_v(x(13), self.n_pad(0), BOTTOM_GAP)
        self.mcon(x(13), BOTTOM_GAP)
        self.m1_h(x(13), x(27), BOTTOM_GAP)
        self.mcon(x(21), BOTTOM_GAP)
        self.li_v(x(27), bottom_p, BOTTOM_GAP)
        self.mcon(x(27), BOTTOM_GAP)

        # Run the second output line on into the top row, where it also gates the XO keeper
        bottom_end = self.n_edge(0, "rail") - POLY_ENDCAP
        self.line(x(22), bottom_end, self.p_edge(0, "rail") + POLY_ENDCAP)
        self.line(x(24), bottom_end, self.p_edge(1, "gap") + POLY_ENDCAP)
        self.bar(x(22), x(24), gap)
        self.polycont(x(21), gap, line_x=x(22), gap_row=0)

        # Join the X drains
        self.li_v(x(23), self.n_pad(0), bottom_p)
        self.x_pin = x(23)

    def pins(self):
        cell = self.cell
        half = CONTACT / 2
        ax, ay = self.a_pin
        bx, by = self.b_pin
        cell.pin("A", "input", "locali", ax - half, ay - half, ax + half, ay + half)
        cell.pin("B", "input", "locali", bx - half, by - half, bx + half, by + half)
        cell.power_pins()
        gap = self.gap_contact(0)
        cell.pin("X", "output", "locali", self.x_pin - half, gap - half, self.x_pin + half,
                 gap + half)
