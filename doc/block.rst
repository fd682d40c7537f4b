.. Written by ibsplitvt block (ibsplitvt/block/document.py); do not edit

============
CRC-16 block
============

The CRC-16 block folds one 16-bit word, or the first byte of one, into a CRC-16-CCITT each
cycle (polynomial 0x1021, initial value 0xFFFF, most significant bit first, no reflection
and no final XOR). It is built twice on the sky130hd platform of OpenROAD-flow-scripts,
with the same RTL, constraints and flow settings. The all-kit build uses sky130_fd_sc_hd
cells only. The library build also runs the swap step, which puts library cells in place
of kit cells where the worst setup path at tt and at ss gets no slower.

Every figure below was made by ``ibsplitvt block crc16`` at commit 0ad1334. Timing is from
OpenSTA on the routed database with the parasitics that the flow extracted (6_final.spef,
read at both corners), with propagated clocks. The corners are tt (tt models, 1.80 V, 25
C) and ss (ss models, 1.60 V, 100 C), each with the kit's Liberty of that corner and the
library's own.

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
input.

=======  ======  ===============  ==========  ========  =====================
Build    Corner  Path delay (ps)  Slack (ps)  Start     End
=======  ======  ===============  ==========  ========  =====================
all-kit  tt      3284.4           1829.6      data[12]  crc[12]$_DFFE_PN1P_/D
all-kit  ss      5266.2           0.9         data[12]  crc[12]$_DFFE_PN1P_/D
library  tt      3365.1           1714.3      data[13]  crc[6]$_DFFE_PN1P_/D
library  ss      5328.7           -131.8      data[13]  crc[6]$_DFFE_PN1P_/D
=======  ======  ===============  ==========  ========  =====================

The ratio below is the library build's worst path delay over the all-kit build's, so a
figure under 1 means that the library build is faster.

======  ============  ============  =================
Corner  All-kit (ps)  Library (ps)  Library / all-kit
======  ============  ============  =================
tt      3284.4        3365.1        1.025
ss      5266.2        5328.7        1.012
======  ============  ============  =================

Critical path of the all-kit build at tt: input4 (sky130_fd_sc_hd__clkdlybuf4s50_1) >
_135_ (sky130_fd_sc_hd__xnor2_2) > _138_ (sky130_fd_sc_hd__xnor3_2) > _139_
(sky130_fd_sc_hd__xor2_2) > _181_ (sky130_fd_sc_hd__xnor3_2) > _228_
(sky130_fd_sc_hd__mux2i_1) > _230_ (sky130_fd_sc_hd__a211oi_2) > crc[12]$_DFFE_PN1P_
(sky130_fd_sc_hd__dfstp_1).

Critical path of the all-kit build at ss: input4 (sky130_fd_sc_hd__clkdlybuf4s50_1) >
_135_ (sky130_fd_sc_hd__xnor2_2) > _138_ (sky130_fd_sc_hd__xnor3_2) > _139_
(sky130_fd_sc_hd__xor2_2) > _181_ (sky130_fd_sc_hd__xnor3_2) > _228_
(sky130_fd_sc_hd__mux2i_1) > _230_ (sky130_fd_sc_hd__a211oi_2) > crc[12]$_DFFE_PN1P_
(sky130_fd_sc_hd__dfstp_1).

Critical path of the library build at tt: input4 (sky130_fd_sc_hd__clkdlybuf4s50_1) >
_117_ (sky130_fd_sc_hd__xnor2_2) > _124_ (sky130_fd_sc_hd__xnor3_1) > _174_
(sky130_fd_sc_hd__xnor3_1) > sg2_175_n1 (sg2_nand2_1) > sg2_175_n3 (sg2_nand2_1) >
sg2_175_x (sg2_nand2_1) > _178_ (sky130_fd_sc_hd__o21ai_1) > _180_
(sky130_fd_sc_hd__o21ai_1) > crc[6]$_DFFE_PN1P_ (sky130_fd_sc_hd__dfstp_1).

Critical path of the library build at ss: input4 (sky130_fd_sc_hd__clkdlybuf4s50_1) >
_117_ (sky130_fd_sc_hd__xnor2_2) > _124_ (sky130_fd_sc_hd__xnor3_1) > _174_
(sky130_fd_sc_hd__xnor3_1) > sg2_175_n1 (sg2_nand2_1) > sg2_175_n3 (sg2_nand2_1) >
sg2_175_x (sg2_nand2_1) > _178_ (sky130_fd_sc_hd__o21ai_1) > _180_
(sky130_fd_sc_hd__o21ai_1) > crc[6]$_DFFE_PN1P_ (sky130_fd_sc_hd__dfstp_1).

Hold
====

Hold is reported on the routed database, after clock-tree synthesis, with propagated
clocks. The fast corner is not characterised yet, so hold at a fast corner is not checked.

=======  ======  ============  ==========  ====================  ====================
Build    Corner  Arrival (ps)  Slack (ps)  Start                 End
=======  ======  ============  ==========  ====================  ====================
all-kit  tt      867.4         482.6       crc[2]$_DFFE_PN1P_/Q  crc[2]$_DFFE_PN1P_/D
all-kit  ss      1669.1        1040.7      crc[2]$_DFFE_PN1P_/Q  crc[2]$_DFFE_PN1P_/D
library  tt      828.4         487.8       crc[2]$_DFFE_PN1P_/Q  crc[2]$_DFFE_PN1P_/D
library  ss      1592.0        1048.6      crc[2]$_DFFE_PN1P_/Q  crc[2]$_DFFE_PN1P_/D
=======  ======  ============  ==========  ====================  ====================

Swap step
=========

The swap step reads the synthesised netlist with the Liberty of both corners, without
parasitics, and first keeps a report of the worst tt paths
(build/block/crc16/lib/swap/worst_tt.rpt). Each NAND2 candidate (sky130_fd_sc_hd__nand2_1)
becomes sg1_nand2_1, tried once, in order of the worst tt slack through it, in its own pin
order and then with A and B exchanged. The XOR with the worst tt slack
(sky130_fd_sc_hd__xor2_1) becomes an island of four sg2_nand2_1, with kit nets driving
both members of each input pair, and either output member driving the kit net. Each
remaining xor2_1 is then tried as ptl_xor2_1 in the same way as the NAND2s. Each mux2
(sky130_fd_sc_hd__mux2_1, mux2_2 and mux2_4) is then tried as tgmux2_1 in its own pin
order only, because exchanging A0 and A1 would invert the select. Each kit cell of !A & B
(sky130_fd_sc_hd__and2b_1, and2b_2, and2b_4, nor2b_1, nor2b_2 and nor2b_4) is then tried
as gdi_f1_1 in one pin order only, because G and P are not interchangeable. Its nets move
to the pins of gdi_f1_1 by name, A_N to G, B to P and X to Y from an and2b, and A to G,
B_N to P and Y to Y from a nor2b. A swap is kept only where the worst setup path at tt and
at ss gets no slower. A library cell that no swap keeps is placed once, at the candidate
with the most slack where its own path keeps positive slack, and the island is placed
before the XOR swaps so that an xor2_1 is left for it. Kept instances are marked
dont_touch.

The RTL keeps the half-word select of bit 10 in a module of its own (crc16_mux2, instance
select10), because synthesis would otherwise fold every select into the CRC logic and
leave no mux2 for tgmux2_1. Its cell is named after the instance (select10/...).

The RTL also keeps bit 3 of the data, masked while half is asserted, in a module of its
own (crc16_mask, instance mask3), so that gdi_f1_1 has a candidate off the critical path.
The mask leaves the CRC unchanged, because the low byte is not used while half is
asserted. Synthesis maps it to nor2b_4.

The columns give the worst path delay (ps) of the whole block before and after each
candidate.

============  ========  ============  ======  =================  =================  ========  ===========================
Instance      Kit cell  Library cell  Kind    tt before > after  ss before > after  Outcome   Note
============  ========  ============  ======  =================  =================  ========  ===========================
_227_         nand2_1   sg1_nand2_1   swap    2698.2 > 2698.2    4338.4 > 4338.5    reverted  slower in either pin order
_177_         nand2_1   sg1_nand2_1   swap    2698.2 > 2698.2    4338.4 > 4338.4    kept      -
_167_         nand2_1   sg1_nand2_1   swap    2698.2 > 2698.2    4338.4 > 4338.4    kept      -
_175_         xor2_1    sg2_nand2_1   island  2698.2 > 2698.2    4338.4 > 4338.4    kept      output from Y_R
_157_         xor2_1    ptl_xor2_1    swap    2698.2 > 2698.2    4338.4 > 4338.4    kept      -
_142_         xor2_1    ptl_xor2_1    swap    2698.2 > 2681.9    4338.4 > 4320.2    kept      -
_206_         xor2_1    ptl_xor2_1    swap    2681.9 > 2681.9    4320.2 > 4320.2    kept      -
_120_         xor2_1    ptl_xor2_1    swap    2681.9 > 2681.9    4320.2 > 4320.2    kept      -
_153_         xor2_1    ptl_xor2_1    swap    2681.9 > 2681.9    4320.2 > 4320.2    kept      -
_168_         xor2_1    ptl_xor2_1    swap    2681.9 > 2681.9    4320.2 > 4320.2    kept      -
_134_         xor2_1    ptl_xor2_1    swap    2681.9 > 2681.9    4320.2 > 4320.2    kept      A and B exchanged
_147_         xor2_1    ptl_xor2_1    swap    2681.9 > 2665.0    4320.2 > 4309.4    kept      A and B exchanged
_213_         xor2_1    ptl_xor2_1    swap    2665.0 > 2665.0    4309.4 > 4309.4    kept      -
_207_         xor2_1    ptl_xor2_1    swap    2665.0 > 2665.0    4309.4 > 4309.4    kept      -
_162_         xor2_1    ptl_xor2_1    swap    2665.0 > 2665.0    4309.4 > 4309.4    kept      -
select10/_0_  mux2_4    tgmux2_1      swap    2665.0 > 2665.0    4309.4 > 4309.4    kept      -
mask3/_0_     nor2b_4   gdi_f1_1      swap    2665.0 > 2665.0    4309.4 > 4309.4    kept      A to G, B_N to P and Y to Y
_128_         nor2b_1   gdi_f1_1      swap    2665.0 > 2665.0    4309.4 > 4309.4    kept      A to G, B_N to P and Y to Y
============  ========  ============  ======  =================  =================  ========  ===========================

Library instances kept: _177_ (sg1_nand2_1), _167_ (sg1_nand2_1), sg2_175_n1
(sg2_nand2_1), sg2_175_n2 (sg2_nand2_1), sg2_175_n3 (sg2_nand2_1), sg2_175_x
(sg2_nand2_1), _157_ (ptl_xor2_1), _142_ (ptl_xor2_1), _206_ (ptl_xor2_1), _120_
(ptl_xor2_1), _153_ (ptl_xor2_1), _168_ (ptl_xor2_1), _134_ (ptl_xor2_1), _147_
(ptl_xor2_1), _213_ (ptl_xor2_1), _207_ (ptl_xor2_1), _162_ (ptl_xor2_1), select10/_0_
(tgmux2_1), mask3/_0_ (gdi_f1_1), _128_ (gdi_f1_1).

The flow removed none of them. Every kept instance is in the routed netlist.

Area
====

Cell area counts every placed cell but fill and decap cells, taps included. Both builds
are floorplanned at 40% utilisation. The cell area from the database was summed again from
each cell's LEF size and count by ibsplitvt/block/area.py, and the two agree within 0.1%.

=======  ===============  ===============  ==============
Build    Cell area (um2)  Core area (um2)  Die area (um2)
=======  ===============  ===============  ==============
all-kit  1793.0           3153.0           3647.0
library  2159.6           4086.4           4615.8
=======  ===============  ===============  ==============

Liberty cross-check
===================

The worst tt path through the first kept sg1_nand2_1 of the swapped netlist was taken from
OpenSTA with each pin's slew and load. Each cell arc was then looked up again in the
Liberty tables by ibsplitvt/block/pathcheck.py, bilinear in input slew and load, from the
timing groups whose sense fits the arc's input and output edges (the larger where several
fit). The sums are compared below.

========  ===========  =======  ======  ===============  =========  ============  ============
Instance  Cell         Arc      Output  Input slew (ps)  Load (fF)  OpenSTA (ps)  Liberty (ps)
========  ===========  =======  ======  ===============  =========  ============  ============
_122_     xnor2_1      B to Y   rise    28.3             11.30      248.8         248.8
_134_     ptl_xor2_1   A to X   rise    290.9            16.30      269.7         269.7
_176_     xnor2_1      B to Y   rise    150.7            6.13       158.5         158.5
_177_     sg1_nand2_1  B to Y   fall    186.0            1.98       51.6          51.6
_178_     o21ai_1      B1 to Y  rise    59.6             2.62       73.0          73.0
_180_     o21ai_1      A2 to Y  fall    100.2            2.23       62.2          62.2
========  ===========  =======  ======  ===============  =========  ============  ============

The cell delays sum to 863.8 ps in OpenSTA and 863.8 ps from the tables, a difference of
+0.00% against a limit of 1%.

Gate-level simulation
=====================

The CRC testbench (block/crc16/tb/crc16_tb.v) ran on the routed netlist of the library
build with the kit's functional Verilog models and the library's own (cells/*.v). It
checked the catalogue value 0x29B1 and 1000 random messages, and passed. ``ibsplitvt
block`` fails on any mismatch.

Stage times
===========

Wall-clock seconds of each stage, with both builds running side by side on 2 cores.

=========  ===========  ===========
Stage      All-kit (s)  Library (s)
=========  ===========  ===========
synth      11           11
swap       -            4
floorplan  13           13
place      17           17
cts        18           11
route      115          113
finish     16           16
report     2            2
gatesim    -            3
=========  ===========  ===========
