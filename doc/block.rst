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

Every figure below was made by ``ibsplitvt block crc16`` at commit f34851e. Timing is from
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
library  tt      2748.8           2323.6      data[12]               crc[12]$_DFFE_PN1P_/D
library  ss      4812.0           374.9       crc[15]$_DFFE_PN1P_/Q  crc[12]$_DFFE_PN1P_/D
=======  ======  ===============  ==========  =====================  =====================

The ratio below is the library build's worst path delay over the all-kit build's, so a
figure under 1 means that the library build is faster.

======  ============  ============  =================
Corner  All-kit (ps)  Library (ps)  Library / all-kit
======  ============  ============  =================
tt      2789.2        2748.8        0.986
ss      4997.4        4812.0        0.963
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
   input4               buf_2     1130.5
   _135_                xnor2_2   230.0
   _138_                xnor3_2   507.0
   _139_                xor2_2    211.1
   _181_                xnor3_2   326.3
   _228_                mux2i_1   149.7
   _230_                a211oi_2  194.3
   crc[12]$_DFFE_PN1P_  dfstp_1   endpoint
   ===================  ========  ==========

.. table:: Critical path of the library build at ss

   ===================  ========  ==========
   Instance             Cell      Stage (ps)
   ===================  ========  ==========
   crc[15]$_DFFE_PN1P_  dfstp_1   1656.1
   _137_                xnor3_1   906.6
   _138_                xnor3_2   568.4
   _139_                xor2_2    349.3
   _181_                xnor3_2   689.0
   _228_                mux2i_1   298.3
   _230_                a211oi_2  344.4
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

=======  ======  ============  ==========  =====================  =========================
Build    Corner  Arrival (ps)  Slack (ps)  Start                  End
=======  ======  ============  ==========  =====================  =========================
all-kit  tt      861.2         477.6       crc[11]$_DFFE_PN1P_/Q  crc[11]$_DFFE_PN1P_/D
all-kit  ss      1550.8        668.0       rst_n                  crc[3]$_DFFE_PN1P_/SET_B
library  tt      809.7         473.0       crc[2]$_DFFE_PN1P_/Q   crc[2]$_DFFE_PN1P_/D
library  ss      1581.2        788.5       rst_n                  crc[11]$_DFFE_PN1P_/SET_B
=======  ======  ============  ==========  =====================  =========================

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
mask3/_0_     nor2b_4   gdi_f1_1      swap      2933.5 > 2826.8  2033.0 > 1919.0  2355.5 > 2355.6  269.7 > 269.8  refused  A to G, B_N to P and Y to Y, slower in its own pin order
_128_         nor2b_1   gdi_f1_1      swap      3412.3 > 3320.1  2932.3 > 2838.4  2355.5 > 2355.5  269.7 > 269.7  refused  A to G, B_N to P and Y to Y, slower in its own pin order
_167_         nand2_1   sg1_nand2_1   coverage  3297.4 > 3334.3  2693.8 > 2813.8  2355.5 > 2355.5  269.7 > 269.7  kept     -
_213_         xor2_1    ptl_xor2_1    coverage  2896.2 > 2858.6  1516.9 > 1548.3  2355.5 > 2355.5  269.7 > 269.7  spare    placed only if every swap to ptl_xor2_1 is undone
_128_         nor2b_1   gdi_f1_1      coverage  3410.1 > 3317.8  2928.1 > 2834.7  2355.5 > 2355.5  269.7 > 269.7  kept     A to G, B_N to P and Y to Y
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
   1     _157_         ptl_xor2_1   xor2_1    210.2 / 276.8  385.3 / 527.9  kept
   1     _142_         ptl_xor2_1   xor2_1    224.1 / 258.6  395.3 / 498.5  kept
   1     _134_         ptl_xor2_1   xor2_1    321.7 / 479.2  540.0 / 863.3  kept
   1     _147_         ptl_xor2_1   xor2_1    233.8 / 364.0  444.8 / 644.9  kept
   1     _168_         ptl_xor2_1   xor2_1    227.2 / 257.6  427.3 / 512.9  kept
   1     select10/_0_  tgmux2_1     mux2_4    157.3 / 266.5  289.5 / 494.3  kept
   1     _167_         sg1_nand2_1  nand2_1   144.1 / 193.5  321.6 / 469.8  kept
   1     _128_         gdi_f1_1     nor2b_1   241.0 / 102.6  468.3 / 315.8  slower, coverage cell
   ====  ============  ===========  ========  =============  =============  =====================

No swap was undone.

Coverage cells and their cost: the island at _162_ takes 271.6 ps of ss slack through it
on the all-kit routes, _167_ (sg1_nand2_1) is 148.2 ps faster than nand2_1 at ss in the
library build and _128_ (gdi_f1_1) is 152.5 ps slower than nor2b_1 at ss in the library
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
library  1849.3           3716.1           4164.1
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
_126_     clkbuf_1     A to X   rise    24.9             24.79      247.1         247.1
_167_     sg1_nand2_1  B to Y   fall    297.1            4.64       82.5          82.5
_184_     o22a_1       B1 to X  fall    83.5             2.21       180.5         180.5
_185_     nor2_1       B to Y   rise    39.0             2.48       75.2          75.2
_186_     a21oi_1      B1 to Y  fall    76.9             2.23       41.8          41.8
========  ===========  =======  ======  ===============  =========  ============  ============

The cell delays sum to 627.1 ps in OpenSTA and 627.1 ps from the tables, a difference of
+0.00% against a limit of 1%.

Gate-level simulation
=====================

The CRC testbench (block/crc16/tb/crc16_tb.v) ran on the routed netlist of the library
build with the kit's functional Verilog models and the library's own (cells/*.v). It
checked the catalogue value 0x29B1 and 1000 random messages, and passed. ``ibsplitvt
block`` fails on any mismatch.

Transistor-level stage check
============================

Every library instance of the routed library build is simulated in ngspice behind the real
driver of each arc that its worst setup path takes at tt or ss
(ibsplitvt/block/stagecheck.py). Each arc runs at both corners, with a rising and a
falling edge at the instance's input. The deck holds the extracted netlist of the instance
and of its driver, and each of their output nets is a capacitor of the net's total from
6_final.spef plus the Liberty pin capacitance of every other load on it. The driver's
input is an ideal ramp with OpenSTA's slew there, and a register driver is clocked twice
with its reset or set held inactive. The instance's other inputs are held at the state of
the slowest timing group that OpenSTA would take. OpenSTA gives an input port only the
part of its driving cell's delay that the load adds, so the delay of an unloaded copy of
the driving cell is taken off the simulated stage of a port.

The instance's output must end within 10% of VDD of each rail, or ``ibsplitvt block``
stops. The stage runs from the driver's input (50%) to the instance's output (50%), and a
simulated stage more than 15% away from OpenSTA's arrival difference is listed as a miss.
The check ran 76 simulations on 8 cores in 57 s. The driver column names the driver's
input on the path. Swing gives the low and high ends of the output in percent of VDD, and
an asterisk marks the edge of the worst path at that corner.

============  ===========  ================================  ======  ====================  ==============  ============  =====  =========  =======
Instance      Cell         Driver                            Corner  Edge                  Simulated (ps)  OpenSTA (ps)  Ratio  Swing (%)  Verdict
============  ===========  ================================  ======  ====================  ==============  ============  =====  =========  =======
_128_         gdi_f1_1     _126_/A (clkbuf_1)                tt      G rise, Y fall *      802.0           710.8         1.128  0 / 100    pass
_128_         gdi_f1_1     _126_/A (clkbuf_1)                tt      G fall, Y rise        526.9           516.5         1.020  0 / 100    pass
_134_         ptl_xor2_1   _122_/B (xnor2_1)                 tt      B rise, X rise *      562.4           551.7         1.019  0 / 100    pass
_134_         ptl_xor2_1   _122_/B (xnor2_1)                 tt      B fall, X rise        511.8           506.4         1.011  0 / 100    pass
_134_         ptl_xor2_1   _122_/A (xnor2_1)                 tt      B rise, X rise        483.7           500.5         0.966  0 / 100    pass
_134_         ptl_xor2_1   _122_/A (xnor2_1)                 tt      B fall, X rise        484.1           478.8         1.011  0 / 100    pass
_142_         ptl_xor2_1   _135_/B (xnor2_2)                 tt      B rise, X rise *      437.4           453.5         0.965  0 / 100    pass
_142_         ptl_xor2_1   _135_/B (xnor2_2)                 tt      B fall, X rise        405.4           425.3         0.953  0 / 100    pass
_142_         ptl_xor2_1   _135_/A (xnor2_2)                 tt      B rise, X rise        382.9           401.3         0.954  0 / 100    pass
_142_         ptl_xor2_1   _135_/A (xnor2_2)                 tt      B fall, X rise        388.3           394.1         0.985  0 / 100    pass
_147_         ptl_xor2_1   _136_/A (xnor2_1)                 tt      B rise, X fall *      485.7           478.2         1.016  0 / 100    pass
_147_         ptl_xor2_1   _136_/A (xnor2_1)                 tt      B fall, X rise        462.5           456.6         1.013  0 / 100    pass
_147_         ptl_xor2_1   _135_/A (xnor2_2)                 tt      A rise, X fall        364.2           402.2         0.905  0 / 100    pass
_147_         ptl_xor2_1   _135_/A (xnor2_2)                 tt      A fall, X rise        380.5           391.9         0.971  0 / 100    pass
_157_         ptl_xor2_1   _156_/A (xnor2_1)                 tt      B rise, X fall *      396.0           406.3         0.975  0 / 100    pass
_157_         ptl_xor2_1   _156_/A (xnor2_1)                 tt      B fall, X rise        429.9           428.7         1.003  0 / 100    pass
sg2_162_n1    sg2_nand2_1  port data[6] (buf_2)              tt      B_F rise, Y_R fall    140.6           133.6         1.052  0 / 100    pass
sg2_162_n1    sg2_nand2_1  port data[6] (buf_2)              tt      B_F fall, Y_R rise *  173.9           169.5         1.026  0 / 100    pass
sg2_162_n1    sg2_nand2_1  crc[6]$_DFFE_PN1P_/CLK (dfstp_1)  tt      A_F rise, Y_R fall    819.8           777.9         1.054  0 / 100    pass
sg2_162_n1    sg2_nand2_1  crc[6]$_DFFE_PN1P_/CLK (dfstp_1)  tt      A_F fall, Y_R rise    617.4           590.9         1.045  0 / 100    pass
_167_         sg1_nand2_1  _126_/A (clkbuf_1)                tt      B rise, Y fall *      699.0           616.0         1.135  0 / 100    pass
_167_         sg1_nand2_1  _126_/A (clkbuf_1)                tt      B fall, Y rise        524.5           508.1         1.032  0 / 100    pass
_168_         ptl_xor2_1   _121_/A (xnor2_2)                 tt      A rise, X fall *      569.4           592.8         0.961  0 / 100    pass
_168_         ptl_xor2_1   _121_/A (xnor2_2)                 tt      A fall, X rise        416.4           429.5         0.969  0 / 100    pass
select10/_0_  tgmux2_1     _125_/B (xnor2_1)                 tt      A0 rise, X rise       328.6           323.2         1.017  0 / 100    pass
select10/_0_  tgmux2_1     _125_/B (xnor2_1)                 tt      A0 fall, X fall *     314.6           313.8         1.003  0 / 100    pass
sg2_162_n2    sg2_nand2_1  sg2_162_n1/B_F (sg2_nand2_1)      tt      B_R rise, Y_R fall *  232.7           233.3         0.997  0 / 100    pass
sg2_162_n2    sg2_nand2_1  sg2_162_n1/B_F (sg2_nand2_1)      tt      B_R fall, Y_R rise    168.4           223.8         0.752  0 / 100    miss
sg2_162_n2    sg2_nand2_1  sg2_162_n1/A_F (sg2_nand2_1)      tt      B_R rise, Y_F fall    225.4           227.6         0.990  0 / 100    pass
sg2_162_n2    sg2_nand2_1  sg2_162_n1/A_F (sg2_nand2_1)      tt      B_R fall, Y_F rise    212.1           275.5         0.770  0 / 100    miss
sg2_162_n3    sg2_nand2_1  sg2_162_n1/B_F (sg2_nand2_1)      tt      B_R rise, Y_R fall *  238.1           237.9         1.001  0 / 100    pass
sg2_162_n3    sg2_nand2_1  sg2_162_n1/B_F (sg2_nand2_1)      tt      B_R fall, Y_R rise    174.6           229.8         0.760  0 / 100    miss
sg2_162_n3    sg2_nand2_1  sg2_162_n1/A_F (sg2_nand2_1)      tt      B_R rise, Y_R fall    259.8           260.4         0.998  0 / 100    pass
sg2_162_n3    sg2_nand2_1  sg2_162_n1/A_F (sg2_nand2_1)      tt      B_R fall, Y_R rise    213.1           280.7         0.759  0 / 100    miss
sg2_162_x     sg2_nand2_1  sg2_162_n2/B_R (sg2_nand2_1)      tt      A_R rise, Y_F fall    233.5           233.7         0.999  0 / 100    pass
sg2_162_x     sg2_nand2_1  sg2_162_n2/B_R (sg2_nand2_1)      tt      A_R fall, Y_F rise *  315.0           348.8         0.903  0 / 100    pass
sg2_162_x     sg2_nand2_1  sg2_162_n2/B_R (sg2_nand2_1)      tt      A_F rise, Y_F fall    233.5           235.3         0.992  0 / 100    pass
sg2_162_x     sg2_nand2_1  sg2_162_n2/B_R (sg2_nand2_1)      tt      A_F fall, Y_F rise    315.0           310.2         1.015  0 / 100    pass
_128_         gdi_f1_1     _126_/A (clkbuf_1)                ss      G rise, Y fall *      1262.2          1252.0        1.008  0 / 100    pass
_128_         gdi_f1_1     _126_/A (clkbuf_1)                ss      G fall, Y rise        819.4           921.8         0.889  0 / 100    pass
_134_         ptl_xor2_1   _122_/B (xnor2_1)                 ss      B rise, X rise        889.7           925.3         0.962  0 / 100    pass
_134_         ptl_xor2_1   _122_/B (xnor2_1)                 ss      B fall, X rise        813.1           856.0         0.950  0 / 100    pass
_134_         ptl_xor2_1   _122_/A (xnor2_1)                 ss      B rise, X rise *      769.9           857.4         0.898  0 / 100    pass
_134_         ptl_xor2_1   _122_/A (xnor2_1)                 ss      B fall, X rise        781.7           840.3         0.930  0 / 100    pass
_142_         ptl_xor2_1   _135_/B (xnor2_2)                 ss      B rise, X rise        706.9           768.9         0.919  0 / 100    pass
_142_         ptl_xor2_1   _135_/B (xnor2_2)                 ss      B fall, X rise        658.8           753.4         0.874  0 / 100    pass
_142_         ptl_xor2_1   _135_/A (xnor2_2)                 ss      B rise, X rise *      628.8           733.9         0.857  0 / 100    pass
_142_         ptl_xor2_1   _135_/A (xnor2_2)                 ss      B fall, X rise        643.7           723.0         0.890  0 / 100    pass
_147_         ptl_xor2_1   _136_/A (xnor2_1)                 ss      B rise, X fall        793.6           834.8         0.951  0 / 100    pass
_147_         ptl_xor2_1   _136_/A (xnor2_1)                 ss      B fall, X rise        740.4           792.0         0.935  0 / 100    pass
_147_         ptl_xor2_1   _135_/A (xnor2_2)                 ss      A rise, X rise *      649.3           783.4         0.829  0 / 100    miss
_147_         ptl_xor2_1   _135_/A (xnor2_2)                 ss      A fall, X rise        623.6           710.1         0.878  0 / 100    pass
_157_         ptl_xor2_1   _156_/A (xnor2_1)                 ss      B rise, X fall *      680.9           781.5         0.871  0 / 100    pass
_157_         ptl_xor2_1   _156_/A (xnor2_1)                 ss      B fall, X fall        695.2           770.5         0.902  0 / 100    pass
sg2_162_n1    sg2_nand2_1  port data[6] (buf_2)              ss      B_F rise, Y_R fall    237.5           238.3         0.997  0 / 100    pass
sg2_162_n1    sg2_nand2_1  port data[6] (buf_2)              ss      B_F fall, Y_R rise    246.9           254.8         0.969  0 / 100    pass
sg2_162_n1    sg2_nand2_1  crc[6]$_DFFE_PN1P_/CLK (dfstp_1)  ss      A_F rise, Y_R fall *  1396.5          1558.3        0.896  0 / 100    pass
sg2_162_n1    sg2_nand2_1  crc[6]$_DFFE_PN1P_/CLK (dfstp_1)  ss      A_F fall, Y_R rise    988.9           1108.6        0.892  0 / 100    pass
_167_         sg1_nand2_1  _126_/A (clkbuf_1)                ss      B rise, Y fall *      1113.1          1107.4        1.005  0 / 100    pass
_167_         sg1_nand2_1  _126_/A (clkbuf_1)                ss      B fall, Y rise        827.8           935.0         0.885  0 / 100    pass
_168_         ptl_xor2_1   _121_/A (xnor2_2)                 ss      A rise, X fall *      710.6           897.4         0.792  0 / 100    miss
_168_         ptl_xor2_1   _121_/A (xnor2_2)                 ss      A fall, X fall        689.2           815.2         0.845  0 / 100    miss
select10/_0_  tgmux2_1     _125_/B (xnor2_1)                 ss      A0 rise, X rise       557.0           569.2         0.978  0 / 100    pass
select10/_0_  tgmux2_1     _125_/B (xnor2_1)                 ss      A0 fall, X fall *     557.1           569.9         0.978  0 / 100    pass
sg2_162_n2    sg2_nand2_1  sg2_162_n1/B_F (sg2_nand2_1)      ss      B_R rise, Y_R fall    374.5           371.5         1.008  0 / 100    pass
sg2_162_n2    sg2_nand2_1  sg2_162_n1/B_F (sg2_nand2_1)      ss      B_R fall, Y_R rise    271.2           370.3         0.732  0 / 100    miss
sg2_162_n2    sg2_nand2_1  sg2_162_n1/A_F (sg2_nand2_1)      ss      B_R rise, Y_F fall    376.5           378.0         0.996  0 / 100    pass
sg2_162_n2    sg2_nand2_1  sg2_162_n1/A_F (sg2_nand2_1)      ss      B_R fall, Y_F rise *  374.9           488.3         0.768  0 / 100    miss
sg2_162_n3    sg2_nand2_1  sg2_162_n1/B_F (sg2_nand2_1)      ss      B_R rise, Y_R fall    383.6           379.2         1.012  0 / 100    pass
sg2_162_n3    sg2_nand2_1  sg2_162_n1/B_F (sg2_nand2_1)      ss      B_R fall, Y_R rise    280.0           378.8         0.739  0 / 100    miss
sg2_162_n3    sg2_nand2_1  sg2_162_n1/A_F (sg2_nand2_1)      ss      B_R rise, Y_R fall    434.5           431.3         1.007  0 / 100    pass
sg2_162_n3    sg2_nand2_1  sg2_162_n1/A_F (sg2_nand2_1)      ss      B_R fall, Y_R rise *  357.5           472.8         0.756  0 / 100    miss
sg2_162_x     sg2_nand2_1  sg2_162_n2/B_R (sg2_nand2_1)      ss      A_R rise, Y_F fall    386.1           385.3         1.002  0 / 100    pass
sg2_162_x     sg2_nand2_1  sg2_162_n2/B_R (sg2_nand2_1)      ss      A_R fall, Y_F rise    532.1           589.3         0.903  0 / 100    pass
sg2_162_x     sg2_nand2_1  sg2_162_n2/B_R (sg2_nand2_1)      ss      A_F rise, Y_F fall *  386.1           415.6         0.929  0 / 100    pass
sg2_162_x     sg2_nand2_1  sg2_162_n2/B_R (sg2_nand2_1)      ss      A_F fall, Y_F rise    532.1           524.4         1.015  0 / 100    pass
============  ===========  ================================  ======  ====================  ==============  ============  =====  =========  =======

11 of 76 stages are misses.

Stage times
===========

Wall-clock seconds of each stage on 8 cores. The builds run in series, the library build
after the judge (8 s), and the library column gives its last pass of 1.

==========  ===========  ===========
Stage       All-kit (s)  Library (s)
==========  ===========  ===========
synth       10           9
swap        -            3
floorplan   14           14
place       17           20
cts         17           16
route       41           57
finish      16           18
report      2            2
stage       -            2
stagecheck  -            57
gatesim     -            2
==========  ===========  ===========
