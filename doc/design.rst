======================
ibsplitvt design guide
======================

ibsplitvt is a small SKY130 standard-cell library for the critical paths of a
CRC-16-CCITT block, where its cells stand in for sky130_fd_sc_hd cells of the same
function. It offers split-gate dual-Vt NAND gates (SG1 and SG2, after Split-Gate Dual-Vt
Static CMOS Circuits, section II) and three pass-transistor cells for XOR trees, selects
and masks. Every cell is double height, abuts the kit's hd cells and shares their tap
cells. You take the views from the folders below.

==================  =============================================================
View                Where
==================  =============================================================
LEF                 lef/CELL.lef of each cell, and lef/ibsplitvt_site.lef for the site
Liberty             lib/tt/CELL.lib and lib/ss/CELL.lib, one whole library per cell
                    and corner (for example ``sg1_nand2_1__tt``)
Verilog model       cells/CELL.v
Schematic           cells/CELL.cdl
GDS                 build/gds/CELL.gds, written by ``ibsplitvt build --all``
Datasheet           doc/cells/CELL.rst
==================  =============================================================

The corners are tt (tt models, 1.80 V, 25 C) and ss (ss models, 1.60 V, 100 C).

Threshold mapping
=================

SKY130 offers no high-Vt nfet, so the two thresholds of the split-gate method are mapped
onto the kit's devices as below. The kit's own hd cells are built from the HVT pair, so an
all-HVT half of a library cell uses the same devices as the kit cell it replaces.

=============  ===========================  ===========================
Threshold      nfet                         pfet
=============  ===========================  ===========================
high-Vt (HVT)  sky130_fd_pr__nfet_01v8      sky130_fd_pr__pfet_01v8_hvt
low-Vt (LVT)   sky130_fd_pr__nfet_01v8_lvt  sky130_fd_pr__pfet_01v8
=============  ===========================  ===========================

At the same width the LVT nfet drives about a sixth more current than the HVT nfet, and
the LVT pfet about a third more than the HVT pfet, where the paper assumed about a quarter
for both.

In the kit's binned models the off current per um of a pfet depends strongly on its
width, while its drive per um hardly changes. A pfet_01v8 leaks several times less per um
as narrow fingers than as one wide device, and a pfet_01v8_hvt leaks least when it is
wide. Every pfet_01v8 in the library is therefore drawn as fingers of 0.42 um, and every
pfet_01v8_hvt as few fingers as its band allows, each as wide as possible. These are
properties of the models that the sign-off simulates. Whether silicon behaves the same
way at narrow width is not known.

The least width of every device is 0.42 um, because nfet_01v8_lvt has no model below it
(ngspice reports "could not find a valid modelname"). The template refuses a narrower
device of any flavour.

Every leakage figure of the library is taken at gmin = 1e-15. At ngspice's default of
1e-12 each reverse-biased junction carries 1.8 pA of solver current at 1.8 V, which is
more than most off states really leak, so the state picker would choose on an artefact.
The characteriser sets gmin again after every ``reset``, because ngspice restores the
deck's options there. Note that 1e-16 still moves the least-leakage state of some cells
by more than 2% at tt, and signoff/pending lists those cases (``release:test:gmin``).

Template and site
=================

Every cell spans two sky130_fd_sc_hd rows of 2.72 um, the lower one as drawn and the
upper one mirrored about y = 2.72 um. Each half of a split gate sits in one row.

============  ==================================================================
Item          Value
============  ==================================================================
Site          ``ibsplitvt_dbl``, CLASS CORE, SYMMETRY X Y, SIZE 0.46 BY 5.44
Height        5.44 um
Width         a whole number of 0.46 um sites
VGND          met1 rails 0.48 um wide at y = 0 and y = 5.44 um, on li1 rails
VPWR          one met1 rail 0.48 um wide at y = 2.72 um
N-well        one well across the middle, y = 1.305 to 4.135 um
Bodies        VPB and VNB ports as in the kit's cells, tied by the kit's tap cell
              sky130_fd_sc_hd__tapvpwrvgnd_1, because the cells are tapless
Devices       nfets next to each VGND rail, pfets next to VPWR
Pins          li1, on the hd routing grid (0.46 um pitch, 0.23 um offset in x)
============  ==================================================================

A cell abuts kit cells on both sides. You must place it on an even row of a
sky130_fd_sc_hd floorplan, as N or FS, because on an odd row its outer rails would meet
VPWR. In OpenROAD-flow-scripts you give the site in ADDITIONAL_SITES and use the
library's two PDN hooks (ibsplitvt/block/pdn_before.tcl and pdn_after.tcl), which set the
double-height rows aside while pdngen lays its followpins. Both VGND rails belong to one
port. In the NAND2 cells an li1 spine joins them inside the cell. ptl_xor2_1, tgmux2_1
and gdi_f1_1 have no room for one, so each rail is a pin of the one VGND port, and the
power grid of the block joins them.

Magic grows LVTN and HVTP only 0.18 um around each gate, which would leave the implants
short of the cell edge and break hvtp.2, lvtn.2 and psdm.1 against a neighbour. The
generator therefore writes HVTP, NSDM, PSDM and NPC as mask hints (the ``MASKHINTS_``
properties), in bands from the left edge to the right edge of the cell, as the kit draws
them. LVTN stays inside the cell instead. An LVT gate keeps a computed distance from the
left and right edges, so that its LVTN clears a flipped copy of the cell (lvtn.2) and the
corner of a kit neighbour's HVTP band at y = 1.25 um (lvtn.9). The LVT nfet band starts at
0.37 um, not at the hd value of 0.235 um, so that LVTN keeps 0.19 um from the top and
bottom edges and clears a mirrored neighbour across VGND. The rules below shape the rest.

=================  =====================================  =================================================
Rule               Spacing (um)                           Where it binds
=================  =====================================  =================================================
lvtn.9             0.74 between an LVT device and an      an LVT nfet and an HVT pfet in one row, which
                   HVT pfet                               is the fast-fall half of an SG2 cell
lvtn.3a, lvtn.3b   0.36, and 0.415 across source and      an LVT nfet and a plain pfet in one row, and LVT
                   drain, between an LVT device and any   devices near a side edge against a neighbour's
                   other device                           plain devices
hvtp.4             0.18 from HVTP to a plain pfet gate,   the two rows' pfets across VPWR, and a plain pfet
                   so 0.36 from an HVT pfet               near a side edge, which keeps 0.18 from it
=================  =====================================  =================================================

The hd device bands (nfet 0.235 to 0.885 um, pfet 1.485 to 2.485 um) leave 0.60 um between
an nfet and a pfet, less than lvtn.9 asks. A row that holds an LVT nfet and an HVT pfet
therefore gets the fast-fall band, with the pfet's lower edge at the larger of 1.485 um
and the nfet's upper edge plus 0.74 um. The template (ibsplitvt/template.py) computes
every band from these rules and refuses a device that does not fit, with a message that
names the rule.

=====================  ==============  ===============================================
Device                 Widest finger   Limit
=====================  ==============  ===============================================
nfet_01v8              0.73 um         from 0.235 um to 0.34 um short of the N-well
nfet_01v8_lvt          0.595 um        from 0.37 um to 0.34 um short of the N-well
pfet_01v8_hvt          1.00 um         from 1.485 um to 2.485 um, less in the fast-fall band
pfet_01v8              0.675 um        from 1.485 um to 2.16 um, leaving room for HVTP
                                       of least width (hvtp.1) under VPWR
=====================  ==============  ===============================================

Two further limits come from the kit's own drawing. li1 keeps 0.17 um from a side edge
between y = 2.465 and 2.975 um, where a kit neighbour's li1 VPWR rail ends (li.3), and
poly contacts between the bands sit in the kit's NPC band (y = 0.975 to 1.345 um in a
row). signoff's abutment check proves the template against the kit's nand2_1, xor2_1,
mux2_1, and2b_1 and dfrtp_1, against the tap cell and against flipped copies of every
library cell.

Cell families
=============

Pins follow the kit's names, and every cell has the supply pins VPWR, VGND, VPB and VNB.
Each cell of the first release that is not built yet has a ``release:cell:`` row in
signoff/pending, as have the SG2 XOR and mux of the later release.

===========  ========================  =======================  ====================  =============
Cell         Function                  Pins                     Replaces              State
===========  ========================  =======================  ====================  =============
sg1_nand2_1  Y = !(A & B)              A B Y                    nand2_1               built
sg1_nand2_2  Y = !(A & B)              A B Y                    nand2_2               not built yet
sg1_nor2_1   Y = !(A | B)              A B Y                    nor2_1                not built yet
sg2_nand2_1  Y_F = Y_R = !(A & B)      A_F A_R B_F B_R Y_F Y_R  nand2_1               built
sg2_inv_1    Y_F = Y_R = !A            A Y_F Y_R                a kit net, see below  not built yet
ptl_xor2_1   X = A ^ B                 A B X                    xor2_1                built
ptl_xnor2_1  Y = !(A ^ B)              A B Y                    xnor2_1               not built yet
tgmux2_1     X = S ? A1 : A0           A0 A1 S X                mux2_1                built
tgmux2_2     X = S ? A1 : A0           A0 A1 S X                mux2_2                not built yet
gdi_f1_1     Y = !G & P                G P Y                    and2b or nor2b        built
===========  ========================  =======================  ====================  =============

Every input pin drives gates only, so a Liberty table taken behind an ideal ramp stays
true behind a real driver. gdi_f1_1 buffers P for that reason (see `GDI F1`_).

SG1
---

sg1_nand2_1 is an all-LVT NAND2 (nfet_01v8_lvt stack, pfet_01v8 pull-ups) in the bottom
row and an all-HVT NAND2 (nfet_01v8 stack, pfet_01v8_hvt pull-ups) in the top row, with
the two outputs joined as Y. Every device is 0.42 um wide. Note that A drives the nfet
next to VGND, where nand2_1 has B, so the two cells' A inputs are not in the same place
in the stack. sg1_nand2_2 (not built yet) is the same circuit at twice the width, at the
drawable P/N nearest 1.4 (see `What the floor costs`_). sg1_nor2_1 (not built yet) is an
all-LVT NOR2 and an all-HVT NOR2, one per row.

SG2
---

An SG2 signal is a pair. X_F comes from a fast-fall half (LVT nfets, HVT pfets) and drives
only pfets, and X_R comes from a fast-rise half (HVT nfets, LVT pfets) and drives only
nfets. Both members carry the same logic value. You connect Y_F of one SG2 cell to the _F
inputs of the next and Y_R to its _R inputs, and a kit net may drive both members of a
pair at once.

sg2_nand2_1 has a fast-fall NAND2 in the bottom row, whose output is Y_F, and a fast-rise
NAND2 in the top row, whose output is Y_R. A_F and B_F gate every pfet, and A_R and B_R
gate every nfet. Every device is 0.42 um wide, and SG2 cells stay at that floor.

The members of a pair are meant to switch together. signoff declares the legal input
states of sg2_nand2_1 as ``!(A_F ^ A_R) & !(B_F ^ B_R)``, and the Liberty is taken with
each pair switching together. Every output has a rising and a falling arc from both
members of every input pair, so STA waits for the later member, and it gives a stage the
delay of its slower output. In a real chain the fast-fall output falls first and the
fast-rise output rises first. The edge-order bench checks that order, and the edge-skew
bench checks that the arc from the lagging member bounds the real edge of a skewed pair
(see `Faults that guard each cell`_).

sg2_inv_1 (not built yet) is a fast-fall and a fast-rise inverter, both driven by A. It
turns a kit net into a pair at the front of an SG2 island.

Pass-transistor XOR
-------------------

In ptl_xor2_1 three inverters make AN, BN and a buffered B (BT), so that the pass devices
take their data from the cell's own inverters and never straight from a pin. Four LVT pass
nfets make the XOR node (XO = A ? BN : BT) and the XNOR node (XN = A ? BT : BN), and two
cross-coupled HVT pfets pull whichever node is high to VPWR. A split-Vt inverter (LVT
nfets, HVT pfets) restores X from XN. nfets are 0.42 um and HVT pfets 0.63 um. A row has
one nfet flavour, so the input inverters share the pass devices' LVT nfets. The cell
replaces xor2_1, and its inputs are sized against xor2_1's. Its sizes come from a sweep
on the schematic and are not yet revisited on the extracted netlist
(``release:sizing:ptl_xor2_1``). ptl_xnor2_1 (not built yet) takes its restoring stage
from the other node and replaces xnor2_1.

Transmission-gate mux
---------------------

In tgmux2_1 three inverters of the HVT pair (0.42 um nfet_01v8, 0.63 um pfet_01v8_hvt)
make A0N, A1N and SN. Two transmission gates, each a 0.42 um LVT nfet beside a 0.42 um HVT
pfet, pass A0N to the node M while S is low and A1N while S is high. An output inverter of
two LVT nfets and two HVT pfets restores X from M. The input inverters have a row of their
own with standard nfets, because they would only leak with LVT ones. The threshold of
each device group comes from the threshold study (``python3 -m
ibsplitvt.char.thresholds``), which the datasheet's Threshold choices table gives. The
cell replaces mux2_1, and its inputs are sized against mux2_1's. tgmux2_2 (not built
yet) doubles the output stage and is set against mux2_2.

GDI F1
------

gdi_f1_1 is a modified gate-diffusion-input F1 cell. Two inverters buffer P (P to PB, then
PB to PS), so that P drives gates only. G gates one nfet_01v8 whose source is on VGND and
two 0.42 um pfet_01v8 fingers whose sources are on PS, and every body is tied to its rail.
While G is high the nfet pulls the node N to VGND, and while G is low the pfets pass PS to
N. A pfet passes a low only down to a degraded level near its threshold, raised further by
its body on VPWR, so an nfet gated by PB restores the low of N. Two inverters (N to NB,
then NB to Y) buffer N onto Y. The Schematic section of the datasheet gives every device
and its size.

The restore is gated by P's complement, not by a node after N, so it is no keeper. It
conducts only while P is low, when N must be low in any case, and it never fights PS or
the driver of P. It also makes the low of N static, so the node no longer creeps down
through the pfets' subthreshold current.

P was a diffusion input in the first version of the cell. Its driver fed the GDI pfets
directly, and an nfet half-keeper gated by NB pulled N the rest of the way to VGND. With G
low the half-keeper fought the driver of P. Behind the kit's inv_2 it held P at 1.41 V at
tt and 1.30 V at ss, and Y never rose. In the routed CRC-16 block one instance took P from
the Q of a dfstp_1 and did not switch, while its Liberty, signoff's logic check and the
CRC testbench all passed, because each of them drives P from an ideal source. Without a
keeper, an unbuffered P would still have to supply the charge of N and of the first
inverter's gates when G falls, which Liberty's ideal source on P does not see. A
schematic sketch at ss and the block point took 312 ps from G with P ideal, 367 ps with P
held by dfstp_1's Q and 501 ps behind a2111oi_0, with P dipping from 1.60 V to 1.03 V,
against 391 ps for and2b_1. Buffered, P costs its driver no more than any other gate
input.

The cell must switch at every corner and from every input state behind the weakest rising
output that the flow may place. That output is sky130_fd_sc_hd__a2111oi_0's Y, at about
46 kohm by the slope of its tt Liberty table against load, the greatest of the kit's
rising outputs outside the platform's DONT_USE_CELLS. The project's Liberty reader
(ibsplitvt/char/weakest.py) finds it, and the drive bench (benches/gdi_drive.py) drives the
cell from it at each corner.

======================  ==========================  ================
Row                     Figure behind a2111oi_0     Limit
======================  ==========================  ================
gdi_f1_1_drive_p_high   P, settled high             above 90% of VDD
gdi_f1_1_drive_y_high   Y, settled high             above 90% of VDD
gdi_f1_1_drive_current  settled supply current      under 1 nA
======================  ==========================  ================

gdi_f1_1 is compared with nand2_1 for size and drive and with and2b_1, the kit cell of its
function, for its targets. In a block it replaces an and2b (A_N to G, B to P) or a nor2b (A
to G, B_N to P), and G and P are never exchanged.

Sizing and comparison
=====================

Each logical input of a cell must be within 10% of the input capacitance of the kit cell
of the same drive, as below. For an SG2 cell the logical input is the pair (A_F with A_R),
because a net that drives both members sees their sum. The datasheet gives each member
alone as well.

====================================  ==================================
Cells                                 Kit cell for the 10% rule
====================================  ==================================
NAND, NOR and inverter cells          nand2_1, or nand2_2 for _2 cells
ptl_xor2_1, ptl_xnor2_1               xor2_1, xnor2_1
tgmux2_1, tgmux2_2                    mux2_1, mux2_2
gdi_f1_1                              nand2_1
====================================  ==================================

Where the 0.42 um floor alone puts an input over the rule, no device is widened for speed.
The datasheet gives the figure and its reason below its Pin capacitance table, and
signoff/pending holds it (``release:target:pin_capacitance``).

Every figure is measured on the netlist that ``signoff extract`` writes, and the kit cells
are extracted and characterised the same way, so that wiring counts on both sides. Input
and output slews are 20% to 80% everywhere, as in the kit's Liberty. The input is a
straight ramp over the full swing in slew / 0.6, so a 50 ps slew takes 66.7 ps from 10% to
90%. Delays are taken at 50%.

Cells are compared at two points. The block point stands for the load and input slew that
the routed CRC-16 block gives its XOR and mux outputs, which are heavier than the 5 fF and
50 ps at which the kit's cells are usually compared.

===========  ======  ==========
Point        Load    Input slew
===========  ======  ==========
Cell point   5 fF    50 ps
Block point  15 fF   150 ps
===========  ======  ==========

The targets are set at tt. Every delay target must hold at both points, and each compares
the cell's slower sensitising state and slower output edge with the kit cell's, from the
ideal-ramp figures that STA uses.

===========================  ========  ===============================================================
Cell                         Kit cell  Target at tt
===========================  ========  ===============================================================
sg1_nand2_1                  nand2_1   falling delay at most 0.85 times, rising at most 1.0 times
sg2_nand2_1                  nand2_1   slower output, pair switching together, at most 1.0 times
ptl_xor2_1 (ptl_xnor2_1)     xor2_1    slower edge at most 0.7 times (against xnor2_1)
tgmux2_1 (tgmux2_2)          mux2_1    slower edge from A0 and from S at most 0.55 times (mux2_2)
gdi_f1_1                     and2b_1   slower edge from G at most 0.85 times, from P at most 1.3 times,
                                       behind the ideal ramp and in the driven table behind inv_2
every cell                   its own   energy per two edges at most 1.3 times, area at most 2.1 times
pass-transistor cells        its own   worst-state leakage at most 5 times
===========================  ========  ===============================================================

For gdi_f1_1 the kit cell of every target but area is and2b_1, so its energy and its
worst-state leakage at tt are held to 1.3 and 5 times and2b_1's. Its delay targets hold in
the driven table too, because a cell whose pins drive gates only must keep its place
behind a real driver.

The node of gdi_f1_1 must also reach a clean low. With G low and P falling, the first
inverter's switching point must lie at least 0.2 V above the node's level at every corner,
measured by the gdi_levels bench with every keeper cut (see `Faults that guard each
cell`_). The Node levels section of the datasheet gives the figures.

A target that a cell misses is an open item. signoff/pending keeps a ``release:target:``
row with the measured figure, and CI prints the list on every run.

What the floor costs
--------------------

An SG1 or SG2 NAND2 with every device at 0.42 um has 1.68 um of gate per input, against
1.65 um in nand2_1. Its input lines still run through both rows of a double-height cell,
and that wiring alone puts both cells over the 10% rule at the floor. The Pin capacitance
tables of the sg1_nand2_1 and sg2_nand2_1 datasheets give the extracted figures.

SG2 cells stay at the floor because widening does not help the figure that STA sees. In a
chain the leading member of a pair turns the next stage's devices on, and the lagging
member turns the opposite devices off, so each half fights its own slow network until the
lagging member arrives. At the floor the fast-rise half's single LVT pfet loses to the
still-conducting HVT nfet stack and waits for the lagging member. Wider fast-rise pfets
speed up that leading edge, but STA takes the pair switching together and the slower
output. The wider pfets hang on A_F, which slows the rise of the Y_F that drives it, so the
slower output gets slower. A wider device is taken up only where the slower-output delay
falls and the pair's capacitance stays within the rule or below the floor's figure. The
ring study that records this against width is not built yet (``release:study:ring``).

An LVT nfet finger ends at 0.595 um and two fingers need at least 0.84 um, so a row's LVT
nfet between those widths cannot be drawn. For sg1_nand2_2 that rules out P/N between
about 1.16 and 1.5, and the cell takes the drawable P/N nearest 1.4 within 10% of
nand2_2's input capacitance.

Faults that guard each cell
===========================

Each fault is a patch in tests/faults/ that ``signoff run`` plants in a copy of the
project, and the named check must fail on that copy. A patch begins by saying that it is
a deliberate test bug, and the product has no switch that plants one. A layout fault is
built with ``python3 -m ibsplitvt build --layout CELL``, which writes the layout without
extracting it. A fault in the schematic alone has no build.

===========  =======================  ===============================================================  ===============================
Cell         Fault                    What the patch plants                                            Check that must fail
===========  =======================  ===============================================================  ===============================
sg1_nand2_1  move_sg1_pin             pin A moved by 20 nm in the generator, lef/ not recommitted      rebuilt
sg2_nand2_1  swap_sg2_outputs         Y_F and Y_R labels exchanged in the generator                    lvs
sg2_nand2_1  sg2_lvt_to_standard      one nfet_01v8_lvt made nfet_01v8 in the schematic                lvs
sg2_nand2_1  swap_sg2_halves          the two rows' device flavours exchanged in generator and         spec:sg2_nand2_1_fall_lead
                                      schematic together, so LVS passes
ptl_xor2_1   ptl_xnor_output          BN and BT exchanged at the XNOR pass pair in generator and       logic
                                      schematic, so X computes XNOR and LVS passes
ptl_xor2_1   ptl_pass_to_standard     one LVT pass nfet made nfet_01v8 in the schematic                lvs
tgmux2_1     tgmux2_swap_inputs       A0 and A1 exchanged on the pin labels and the input inverters    logic
                                      together, so LVS passes
tgmux2_1     tgmux2_gate_to_standard  one LVT transmission-gate nfet made nfet_01v8 in the schematic   lvs
gdi_f1_1     gdi_swap_inputs          G and P exchanged on the pin labels and the GDI pair together,   logic
                                      so the cell computes !P & G and LVS passes
gdi_f1_1     gdi_half_keeper          the nfet half-keeper gated by NB put back on N                   spec:gdi_f1_1_drive_y_high
===========  =======================  ===============================================================  ===============================

A further patch, judge_renamed_pins_unmoved.patch, guards the block's swap judge rather
than a cell. tests/test_block_judge.py applies it to a copy of the block scripts.

The benches below measure what LVS and the logic check cannot see. The first three limits
are locked in signoff/ibsplitvt.limits.toml and hold at every corner. The others are the
project's own rows in signoff/ibsplitvt.toml.

==========  ===========  ======================================================  ==============
Bench       Cell         Figure                                                  Limit
==========  ===========  ======================================================  ==============
edge_order  sg2_nand2_1  fall_lead_ps, Y_F falling ahead of Y_R                  at least 2 ps
edge_order  sg2_nand2_1  rise_lead_ps, Y_R rising ahead of Y_F                   at least 2 ps
gdi_levels  gdi_f1_1     low_margin_v, switching point above the degraded low    at least 0.2 V
edge_skew   sg2_nand2_1  late_fall_margin_ps and late_rise_margin_ps, the        at least 0 ps
                         lagging member's arc against the real edge
gdi_levels  gdi_f1_1     node_low_v, node of the complete cell 10 ns after P     at most 0.1 V
                         falls
gdi_levels  gdi_f1_1     static_current_pa, supply current in that state         reported only
==========  ===========  ======================================================  ==============

The edge-order deck (benches/edge_order.sp) drives both members of A from one ramp into an
sg2_nand2_1 loaded by a second one. The drive bench's rows are given in `GDI F1`_.

gdi_levels (benches/gdi_levels.py) is a command bench, because it must cut keepers from its
own copy of the extracted netlist. It finds the GDI node, the first inverter and every
keeper from the netlist's structure, because Magic may rename internal nets. A keeper is
any device gated from a net after the GDI node (NB, Y or a net between them) with the node
on one of its diffusion terminals, in either order, because Magic may swap drain and
source. A device gated from an input or from an input's own buffer is no keeper and stays
in, as does gdi_f1_1's restore, which is gated by PB.

The bench cuts every keeper it finds, and its log names each one, or says that it found
none and cut nothing. It fails when a keeper of the schematic (cells/gdi_f1_1.cdl, found by
the same rule) has no keeper of the same model and connections in the extracted netlist,
and when the copy it has written still holds a keeper. It samples N 1 ns after P crosses
50%, because a node without its keeper or restore keeps falling slowly through the pfets'
subthreshold current.

Stage check of the block
========================

Liberty, signoff's logic check and the CRC testbench all drive a cell from ideal sources,
so none of them can see a library instance that its real driver fails to switch. The stage
check (ibsplitvt/block/stagecheck.py) simulates every library instance of the routed CRC-16
block at transistor level, with its real drivers from the routed netlist.

==========================  ====================================================================
Item                        In the deck
==========================  ====================================================================
Drivers                     every cell that drives an input of the instance, from the routed
                            netlist
Driver loads                each driver's whole output net, as its SPEF capacitance plus the
                            pins of its other loads
Stimulus                    ideal ramps at the drivers' inputs, with OpenSTA's slews
Flops                       clocked
Models                      the whole combined library where a kit flop is in the deck
==========================  ====================================================================

A driver loaded only with the instance under test would be timed too fast, so its whole net
goes into the deck. The continuous part of the combined library lacks the flops' special
devices, so a deck with a kit sequential cell reads the whole library.

The block step stops when an instance's output does not come within 10% of VDD of each
rail. Each stage's delay must lie within 15% of OpenSTA's, or be a listed miss.

Reading a datasheet
===================

``ibsplitvt char`` writes doc/cells/CELL.rst for each cell. The sections follow in this
order.

======================  ==========================================================================
Section                 Contents
======================  ==========================================================================
(opening)               the circuit in words, then the provenance paragraph, which names the
                        command and commit that made every figure, the extracted netlist and
                        models, and the ``ibsplitvt char --reference`` run and commit of the kit
                        cells (committed in doc/cells/reference/), with the pins set side by side
Threshold mapping       the table of this guide's section of that name
Schematic               every device of cells/CELL.cdl with its nets, model, threshold, W and L
Threshold choices       tgmux2_1 only, each device group's threshold from the schematic study
Node levels             gdi_f1_1 only, the gdi_levels margin and static current at each corner
Area                    the cell's area beside the kit cell's, against 2.1 times
Pin capacitance         charge over swing, the mean of rise and fall as in Liberty, with SG2
                        members alone and pairs summed, and the reason for any input over 10%
Delay and output slew   ideal 20% to 80% ramp of 50 ps, loads of 1, 5 and 20 fF and fo4 (four
                        times each cell's own input capacitance), and the block point, one row
                        per sensitising state and output edge, at tt and ss, with a Slower
                        column for SG2 cells
Driven delay            each input behind the same sky130_fd_sc_hd__inv_2, and in a second row
                        behind the weakest rising kit output (a2111oi_0's Y), at 5 fF with
                        50 ps and at 15 fF with 150 ps, every sensitising state, tt and ss,
                        then each cell's slowest state and edge at each point
Switching energy        one rising plus one falling edge at 5 fF and 50 ps, as supply charge
                        times VDD, less leakage and less the load's charge times VDD
Leakage                 every input state at gmin = 1e-15 beside the kit's state with the same
                        logical inputs, then the worst and least states
Targets                 each target of `Sizing and comparison`_ with its figure and result
======================  ==========================================================================

The Delay and output slew tables are taken as the Liberty tables are, behind an ideal
ramp. Edges are those of the output, and each ratio is the cell's figure over the kit
cell's. For an SG2 cell the pairs switch together, the Y_F and Y_R columns give each
member, and the Slower column gives the later output, which is the delay that STA uses. The fo4 rows compare the cells at
equal fan-out, so that a heavier input is not flattered by a fixed load.

In the Driven delay table each input of the cell and of its kit cell is driven by the same
sky130_fd_sc_hd__inv_2, fed by the ideal ramp, and the delay runs from the driver's input
to the cell's output. A heavier input then pays in its driver's delay, as it does in a
block, which the ideal-ramp tables never charge. This table is therefore the comparison
at equal input capacitance. The other inputs sit behind drivers of their own. Where the
table says "no edge", the cell did not switch behind the driver at all, and a further
table gives the pin's and the outputs' levels in each such run.

Targets gives each delay target at both points from the ideal-ramp figures, with each
cell's slower state and edge, and a second table names the state and edge of every
figure. The leakage target's Point column reads DC, because leakage is an operating
point. The driven table shows the same comparison with the driver charged.

Time a block with the Liberty in lib/tt and lib/ss, whose figures the ideal-ramp tables
and the Targets section repeat. To choose by hand between a library cell and its kit cell
on a path, use the Driven delay table. The
specify delays of cells/CELL.v are the tt entries nearest 50 ps and 5 fF, and serve
gate-level simulation only.
