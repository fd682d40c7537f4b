.. Written by ibsplitvt block (ibsplitvt/block/document.py); do not edit

============
CRC-16 block
============

The CRC-16 block folds one 16-bit word, or the first byte of one, into a CRC-16-CCITT each
cycle (polynomial 0x1021, initial value 0xFFFF, most significant bit first, no reflection
and no final XOR). It is built twice on the sky130hd platform of OpenROAD-flow-scripts,
with the same RTL, constraints and flow settings. The all-kit build uses sky130_fd_sc_hd
cells only and is routed first. Library cells are then judged in place on its routed
netlist and parasitics, and the library build is made with the swaps that made their own
paths faster at both corners.

Every figure below was made by ``ibsplitvt block crc16`` at commit 74ce91f. Timing is from
OpenSTA on the routed database with the parasitics that the flow extracted (6_final.spef,
read at both corners), with propagated clocks. The corners are tt (tt models, 1.80 V, 25
C) and ss (ss models, 1.60 V, 100 C), each with the kit's Liberty of that corner and the
library's own. The flow repairs timing at both corners (CORNERS = tt ss). Ports are
buffered with sky130_fd_sc_hd__buf_2 in both builds (BUFFER_PORTS_ARGS = -buffer_cell
sky130_fd_sc_hd__buf_2), because buffer_ports otherwise picks the smallest buffer of the
Liberty, the delay cell sky130_fd_sc_hd__clkdlybuf4s50_1.

Ports
=====

=====  =========  =====  ======================================================
Port   Direction  Width  Meaning
=====  =========  =====  ======================================================
clk    input      1      clock
rst_n  input      1      asynchronous reset, active low, sets the CRC to 0xFFFF
init   input      1      synchronous reload of 0xFFFF, ahead of valid
valid  input      1      fold data into the CRC this cycle
half   input      1      fold only data[15:8], for messages of odd length
data   input      16     the next word, first byte in [15:8]
crc    output     16     the current CRC
=====  =========  =====  ======================================================

The constraints are in block/crc16/constraint.sdc: a 5 ns clock with 0.1 ns of
uncertainty, 1 ns of input and 1 ns of output delay against the clock, inputs driven by
sky130_fd_sc_hd__buf_2 and 5 fF on each output.

Setup
=====

Path delay is the data arrival time at the endpoint of the worst setup path, counted from
the launching clock edge. It includes the 1 ns input delay where the path starts at an
input, and the clock network delay where it starts at a register.

=======  ======  ===============  ==========  =====================  =====================
Build    Corner  Path delay (ps)  Slack (ps)  Start                  End
=======  ======  ===============  ==========  =====================  =====================
all-kit  tt      2789.2           2324.8      data[8]                crc[12]$_DFFE_PN1P_/D
all-kit  ss      4997.4           269.7       crc[15]$_DFFE_PN1P_/Q  crc[12]$_DFFE_PN1P_/D
library  tt      2754.4           2322.5      data[12]               crc[12]$_DFFE_PN1P_/D
library  ss      4793.5           400.5       crc[15]$_DFFE_PN1P_/Q  crc[12]$_DFFE_PN1P_/D
=======  ======  ===============  ==========  =====================  =====================

The ratio below is the library build's worst path delay over the all-kit build's, so a
figure under 1 means that the library build is faster.

======  ============  ============  =================
Corner  All-kit (ps)  Library (ps)  Library / all-kit
======  ============  ============  =================
tt      2789.2        2754.4        0.988
ss      4997.4        4793.5        0.959
======  ============  ============  =================

Each stage of a critical path below runs from a cell's input pin on the path to the next
cell's input pin, so that it holds the cell and its output wire. The first row runs from
the clock edge, with the input delay and the port's wire, or with the register's clock
network delay and clock-to-Q, so that the stages add up to the path delay.

.. table:: Critical path of the all-kit build at tt

   ===================  ========  ==========
   Instance             Cell      Stage (ps)
   ===================  ========  ==========
   input15              buf_2     1119.1
   _136_                xnor2_1   265.0
   _138_                xnor3_2   427.6
   _139_                xor2_2    225.4
   _181_                xnor3_2   414.5
   _228_                mux2i_1   148.6
   _230_                a211oi_2  188.9
   crc[12]$_DFFE_PN1P_  dfstp_1   endpoint
   ===================  ========  ==========

.. table:: Critical path of the all-kit build at ss

   ===================  ========  ==========
   Instance             Cell      Stage (ps)
   ===================  ========  ==========
   crc[15]$_DFFE_PN1P_  dfstp_1   1723.4
   _137_                xnor3_1   851.2
   _138_                xnor3_2   556.3
   _139_                xor2_2    373.2
   _181_                xnor3_2   862.6
   _228_                mux2i_1   295.4
   _230_                a211oi_2  335.3
   crc[12]$_DFFE_PN1P_  dfstp_1   endpoint
   ===================  ========  ==========

.. table:: Critical path of the library build at tt

   ===================  ========  ==========
   Instance             Cell      Stage (ps)
   ===================  ========  ==========
   input4               buf_2     1131.8
   _135_                xnor2_2   233.8
   _138_                xnor3_2   508.1
   _139_                xor2_2    213.6
   _181_                xnor3_2   325.8
   _228_                mux2i_1   152.8
   _230_                a211oi_2  188.4
   crc[12]$_DFFE_PN1P_  dfstp_1   endpoint
   ===================  ========  ==========

.. table:: Critical path of the library build at ss

   ===================  ========  ==========
   Instance             Cell      Stage (ps)
   ===================  ========  ==========
   crc[15]$_DFFE_PN1P_  dfstp_1   1648.4
   _137_                xnor3_1   898.0
   _138_                xnor3_2   566.9
   _139_                xor2_2    352.9
   _181_                xnor3_2   687.1
   _228_                mux2i_1   304.5
   _230_                a211oi_2  335.7
   crc[12]$_DFFE_PN1P_  dfstp_1   endpoint
   ===================  ========  ==========

Shortest period
===============

Each build was run again at other clock periods by ``make block-period`` at commit
74ce91f, with the same flow, judge and undo passes, to find the shortest period at which
its worst ss setup slack is not negative. A window of 400 ps is moved from 5 ns until its
top closes and its bottom does not, and is then bisected in 4 steps, to 25 ps.

=======  ====================  ====================================================================================================
Build    Shortest period (ns)  Periods tried (ns) and ss slack (ps)
=======  ====================  ====================================================================================================
all-kit  4.275                 4.200 (-75.5), 4.250 (-9.2), 4.275 (15.8), 4.300 (55.5), 4.400 (154.5), 4.600 (274.8), 5.000 (269.7)
library  4.225                 4.200 (-88.4), 4.225 (22.1), 4.250 (17.1), 4.300 (39.7), 4.400 (116.3), 4.600 (229.9), 5.000 (400.5)
=======  ====================  ====================================================================================================

Hold
====

Hold is reported on the routed database, after clock-tree synthesis, with propagated
clocks. The fast corner is not characterised yet, so hold at a fast corner is not checked.

=======  ======  ============  ==========  =====================  ========================
Build    Corner  Arrival (ps)  Slack (ps)  Start                  End
=======  ======  ============  ==========  =====================  ========================
all-kit  tt      861.2         477.6       crc[11]$_DFFE_PN1P_/Q  crc[11]$_DFFE_PN1P_/D
all-kit  ss      1550.8        668.0       rst_n                  crc[3]$_DFFE_PN1P_/SET_B
library  tt      818.0         473.8       crc[3]$_DFFE_PN1P_/Q   crc[3]$_DFFE_PN1P_/D
library  ss      1564.8        764.2       rst_n                  crc[7]$_DFFE_PN1P_/SET_B
=======  ======  ============  ==========  =====================  ========================

Swaps judged in place
=====================

The judge reads the all-kit build's routed database with its parasitics at both corners
and the Liberty of kit and library. Each candidate is put in place of its kit cell on the
same nets and wires, with the library cell's own pin capacitance and tables. Where a swap
renames pins or exchanges them, OpenSTA drops the parasitics of the nets that it
reconnects, so the judge reads a copy of the SPEF in which those pins are renamed
(ibsplitvt/block/spef.py). Each NAND2 candidate (sky130_fd_sc_hd__nand2_1) is tried as
sg1_nand2_1, in order of the ss slack through it, worst first, in its own pin order and
then with A and B exchanged. Each xor2_1 is then tried as ptl_xor2_1 in the same way. Each
mux2 (sky130_fd_sc_hd__mux2_1, mux2_2 and mux2_4) is then tried as tgmux2_1 in its own pin
order only, because exchanging A0 and A1 would invert the select. Each kit cell of !A & B
(sky130_fd_sc_hd__and2b_1, and2b_2, and2b_4, nor2b_1, nor2b_2 and nor2b_4) is then tried
as gdi_f1_1 in one pin order only, because G and P are not interchangeable. Its nets move
to the pins of gdi_f1_1 by name, A_N to G, B to P and X to Y from an and2b, and A to G,
B_N to P and Y to Y from a nor2b. A swap is kept only where the worst setup slack of the
block at tt and at ss gets no worse and the slack through the swapped instance improves at
both corners.

A library cell that no swap keeps is placed once as a coverage cell, so that every library
cell is routed in the block. It goes to the candidate with the most ss slack where the
slack through it stays at least 10% of the clock period above the all-kit build's worst ss
slack, that is at or above 769.7 ps. The SG2 island of four sg2_nand2_1 follows the same
rule at an xor2_1, with kit nets driving both members of each input pair and the output
member that leaves the more slack driving the XOR's net. Its pins go on the XOR's routed
nodes, and each of its own nets is given 1 fF of wire, a short net between cells placed
side by side.

The RTL keeps the half-word select of bit 10 in a module of its own (crc16_mux2, instance
select10), because synthesis would otherwise fold every select into the CRC logic and
leave no mux2 for tgmux2_1. Its cell is named after the instance (select10/...).

The RTL also keeps bit 3 of the data, masked while half is asserted, in a module of its
own (crc16_mask, instance mask3), so that gdi_f1_1 has a candidate off the critical path.
The mask leaves the CRC unchanged, because the low byte is not used while half is
asserted. The all-kit build maps it to nor2b_4.

The columns give the slack through the instance and the worst slack of the block (ps),
before and after each candidate, on the all-kit build's routes.

============  ========  ============  ========  ===============  ===============  ===============  =============  =======  ========================================================
Instance      Kit cell  Library cell  Kind      tt slack         ss slack         tt worst         ss worst       Outcome  Note
============  ========  ============  ========  ===============  ===============  ===============  =============  =======  ========================================================
_162_         xor2_1    sg2_nand2_1   island    3009.3 > 2751.4  1554.9 > 1283.2  2324.8 > 2324.8  269.7 > 269.7  kept     output from Y_F
_227_         nand2_1   sg1_nand2_1   swap      2533.2 > 2530.7  956.4 > 979.4    2324.8 > 2324.8  269.7 > 269.5  refused  slower in either pin order
_177_         nand2_1   sg1_nand2_1   swap      2770.8 > 2760.2  1169.4 > 1219.0  2324.8 > 2324.8  269.7 > 269.7  refused  slower in either pin order
_167_         nand2_1   sg1_nand2_1   swap      3288.9 > 3327.0  2675.8 > 2799.5  2324.8 > 2324.8  269.7 > 269.7  refused  slower in either pin order
_157_         xor2_1    ptl_xor2_1    swap      2397.6 > 2473.5  508.2 > 745.0    2324.8 > 2324.8  269.7 > 269.7  kept     -
_175_         xor2_1    ptl_xor2_1    swap      2454.2 > 2411.5  607.1 > 585.9    2324.8 > 2324.8  269.7 > 269.7  refused  slower in either pin order
_206_         xor2_1    ptl_xor2_1    swap      2554.8 > 2461.7  825.1 > 761.1    2324.8 > 2324.8  269.7 > 269.7  refused  slower in either pin order
_142_         xor2_1    ptl_xor2_1    swap      2721.0 > 2779.2  1055.4 > 1244.7  2324.8 > 2324.8  269.7 > 269.7  kept     -
_120_         xor2_1    ptl_xor2_1    swap      2618.7 > 2636.8  1063.4 > 1042.7  2324.8 > 2324.8  269.7 > 269.7  refused  slower in either pin order
_134_         xor2_1    ptl_xor2_1    swap      2744.9 > 2962.3  1157.0 > 1655.7  2324.8 > 2324.8  269.7 > 269.7  kept     -
_153_         xor2_1    ptl_xor2_1    swap      2785.3 > 2741.0  1189.0 > 1161.6  2324.8 > 2324.8  269.7 > 269.7  refused  slower in either pin order
_147_         xor2_1    ptl_xor2_1    swap      2786.8 > 2943.1  1236.4 > 1613.8  2324.8 > 2355.5  269.7 > 269.7  kept     -
_168_         xor2_1    ptl_xor2_1    swap      2805.2 > 2837.0  1322.2 > 1437.8  2355.5 > 2355.5  269.7 > 269.7  kept     -
_213_         xor2_1    ptl_xor2_1    swap      2896.2 > 2858.6  1516.2 > 1548.4  2355.5 > 2355.5  269.7 > 269.7  refused  slower in either pin order
_207_         xor2_1    ptl_xor2_1    swap      2903.3 > 2848.7  1508.7 > 1494.3  2355.5 > 2355.5  269.7 > 269.7  refused  slower in either pin order
select10/_0_  mux2_4    tgmux2_1      swap      2622.5 > 2738.0  945.1 > 1163.1   2355.5 > 2355.5  269.7 > 269.7  kept     -
mask3/_0_     nor2b_4   gdi_f1_1      swap      2933.5 > 2732.3  2033.0 > 1719.7  2355.5 > 2355.5  269.7 > 269.8  refused  A to G, B_N to P and Y to Y, slower in its own pin order
_128_         nor2b_1   gdi_f1_1      swap      3412.3 > 3287.0  2932.3 > 2154.0  2355.5 > 2355.5  269.7 > 269.7  refused  A to G, B_N to P and Y to Y, slower in its own pin order
_167_         nand2_1   sg1_nand2_1   coverage  3297.4 > 3334.3  2693.8 > 2813.8  2355.5 > 2355.5  269.7 > 269.7  kept     -
_213_         xor2_1    ptl_xor2_1    coverage  2896.2 > 2858.6  1516.9 > 1548.3  2355.5 > 2355.5  269.7 > 269.7  spare    placed only if every swap to ptl_xor2_1 is undone
_128_         nor2b_1   gdi_f1_1      coverage  3410.1 > 3284.5  2928.1 > 2154.0  2355.5 > 2355.5  269.7 > 269.7  kept     A to G, B_N to P and Y to Y
============  ========  ============  ========  ===============  ===============  ===============  =============  =======  ========================================================

Judged and kept: _162_ (sg2_nand2_1, island), _157_ (ptl_xor2_1, swap), _142_ (ptl_xor2_1,
swap), _134_ (ptl_xor2_1, swap), _147_ (ptl_xor2_1, swap), _168_ (ptl_xor2_1, swap),
select10/_0_ (tgmux2_1, swap), _167_ (sg1_nand2_1, coverage), _128_ (gdi_f1_1, coverage).
The kept swaps are then put into the synthesised netlist of the library build, each
library input on the net with the same logic source, and marked dont_touch.

Undo after routing
==================

After the library build is routed, each kept cell is timed again on its own parasitics at
both corners, and then with its kit cell in its place on the same nets and wires. A stage
runs from the cell's input pin on its worst path through the next pin after its output. A
swap whose stage is slower than the kit cell's at either corner is undone and the library
build is routed again, at most 2 times. Coverage cells and the island are never undone. A
losing swap that is the last instance of its cell stays as a coverage cell where it kept
the coverage margin on the all-kit routes, and otherwise the judge's spare coverage cell
of that cell takes its place.

.. table:: Library / kit stage delay of each kept cell

   ====  ============  ===========  ========  =============  =============  =====================
   Pass  Instance      Cell         Kit cell  tt stage (ps)  ss stage (ps)  Outcome
   ====  ============  ===========  ========  =============  =============  =====================
   1     _157_         ptl_xor2_1   xor2_1    211.0 / 277.6  387.1 / 530.3  kept
   1     _142_         ptl_xor2_1   xor2_1    223.0 / 254.9  394.3 / 493.6  kept
   1     _134_         ptl_xor2_1   xor2_1    322.2 / 481.8  496.1 / 817.2  kept
   1     _147_         ptl_xor2_1   xor2_1    278.3 / 387.2  464.0 / 688.2  kept
   1     _168_         ptl_xor2_1   xor2_1    246.1 / 275.1  425.7 / 536.7  kept
   1     select10/_0_  tgmux2_1     mux2_4    151.1 / 263.6  281.2 / 490.0  kept
   1     _167_         sg1_nand2_1  nand2_1   156.0 / 202.0  336.0 / 486.3  kept
   1     _128_         gdi_f1_1     nor2b_1   267.0 / 101.9  966.2 / 277.8  slower, coverage cell
   ====  ============  ===========  ========  =============  =============  =====================

No swap was undone.

Coverage cells and their cost: the island at _162_ takes 271.6 ps of ss slack through it
on the all-kit routes, _167_ (sg1_nand2_1) is 150.4 ps faster than nand2_1 at ss in the
library build and _128_ (gdi_f1_1) is 688.4 ps slower than nor2b_1 at ss in the library
build.

The flow removed none of them. Every kept instance is in the routed netlist.

Area
====

Cell area counts every placed cell but fill and decap cells, taps included. Both builds
are floorplanned at 40% utilisation. The cell area from the database was summed again from
each cell's LEF size and count by ibsplitvt/block/area.py, and the two agree within 0.1%.

=======  ===============  ===============  ==============
Build    Cell area (um2)  Core area (um2)  Die area (um2)
=======  ===============  ===============  ==============
all-kit  1627.8           3153.0           3647.0
library  1859.3           3716.1           4170.6
=======  ===============  ===============  ==============

Liberty cross-check
===================

The worst tt path through the first kept sg1_nand2_1 of the synthesised netlist, with the
swaps in and without wires, was taken from OpenSTA with each pin's slew and load. Each
cell arc was then looked up again in the Liberty tables by ibsplitvt/block/pathcheck.py,
bilinear in input slew and load, from the timing groups whose sense fits the arc's input
and output edges (the larger where several fit). The sums are compared below.

========  ===========  =======  ======  ===============  =========  ============  ============
Instance  Cell         Arc      Output  Input slew (ps)  Load (fF)  OpenSTA (ps)  Liberty (ps)
========  ===========  =======  ======  ===============  =========  ============  ============
_126_     clkbuf_1     A to X   rise    24.9             26.48      260.4         260.4
_167_     sg1_nand2_1  B to Y   fall    316.3            4.64       83.0          82.9
_184_     o22a_1       B1 to X  fall    86.0             2.21       181.5         181.5
_185_     nor2_1       B to Y   rise    39.0             2.48       75.2          75.2
_186_     a21oi_1      B1 to Y  fall    76.9             2.23       41.8          41.8
========  ===========  =======  ======  ===============  =========  ============  ============

The cell delays sum to 641.8 ps in OpenSTA and 641.8 ps from the tables, a difference of
+0.00% against a limit of 1%.

Gate-level simulation
=====================

The CRC testbench (block/crc16/tb/crc16_tb.v) ran on the routed netlist of the library
build with the kit's functional Verilog models and the library's own (cells/*.v). It
checked the catalogue value 0x29B1 and 1000 random messages, and passed. ``ibsplitvt
block`` fails on any mismatch.

Stage times
===========

Wall-clock seconds of each stage on 2 cores. The builds run in series, the library build
after the judge (11 s), and the library column gives its last pass of 1.

=========  ===========  ===========
Stage      All-kit (s)  Library (s)
=========  ===========  ===========
synth      12           13
swap       -            4
floorplan  19           19
place      26           24
cts        30           12
route      97           87
finish     26           19
report     2            2
stage      -            3
gatesim    -            2
=========  ===========  ===========
