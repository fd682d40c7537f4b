.. Written by ibsplitvt char (ibsplitvt/char/datasheet.py); do not edit

===========
sg2_nand2_1
===========

sg2_nand2_1 is a two-input NAND built as an SG2 split gate, so its inputs and outputs are
pairs (``Y_F = Y_R = !(A & B)``). A fast-fall NAND2 in the bottom row drives Y_F and a
fast-rise NAND2 in the top row drives Y_R. A_F and B_F gate every pfet, and A_R and B_R
gate every nfet.

Every figure of sg2_nand2_1 below was made by ``ibsplitvt char sg1_nand2_1 sg2_nand2_1
ptl_xor2_1 tgmux2_1 gdi_f1_1 --corner tt --corner ss`` at commit 5083af7, on the netlist
that ``signoff extract`` writes, with the continuous models of the kit's combined library
(libs.tech/combined/continuous/sky130.lib.spice, the combined library without its discrete
devices). The kit cell sky130_fd_sc_hd__nand2_1 was characterised the same way by
``ibsplitvt char --reference`` at commit f473b02, whose results are committed in
doc/cells/reference/. Its inputs A and B stand beside A_F/A_R and B_F/B_R, in that order.
The corners are tt (tt models, 1.80 V, 25 C) and ss (ss models, 1.60 V, 100 C). Input and
output slews in every table are taken from 20% to 80% of the supply, as in the kit's
Liberty, so a 50 ps slew is a ramp of 66.7 ps from 10% to 90%. How to read each table is
in ibsplitvt design guide, section "Reading a datasheet".

Threshold mapping
=================

SKY130 has no high-Vt nfet, so the two thresholds of the split-gate method map onto the
kit's devices as below (ibsplitvt design guide, section "Threshold mapping").

=============  ===========================  ===========================
Threshold      nfet                         pfet
=============  ===========================  ===========================
high-Vt (HVT)  sky130_fd_pr__nfet_01v8      sky130_fd_pr__pfet_01v8_hvt
low-Vt (LVT)   sky130_fd_pr__nfet_01v8_lvt  sky130_fd_pr__pfet_01v8
=============  ===========================  ===========================

Schematic
=========

The cell has the devices of cells/sg2_nand2_1.cdl listed below. Widths and lengths are in
um.

======  ======  ====  ======  ====  ===========================  ===  ====  ====
Device  Drain   Gate  Source  Body  Model                        Vt   W     L
======  ======  ====  ======  ====  ===========================  ===  ====  ====
XMN0    Y_F     B_R   n_fall  VNB   sky130_fd_pr__nfet_01v8_lvt  LVT  0.42  0.15
XMN1    n_fall  A_R   VGND    VNB   sky130_fd_pr__nfet_01v8_lvt  LVT  0.42  0.15
XMP0    Y_F     A_F   VPWR    VPB   sky130_fd_pr__pfet_01v8_hvt  HVT  0.42  0.15
XMP1    Y_F     B_F   VPWR    VPB   sky130_fd_pr__pfet_01v8_hvt  HVT  0.42  0.15
XMN2    Y_R     A_R   n_rise  VNB   sky130_fd_pr__nfet_01v8      HVT  0.42  0.15
XMN3    n_rise  B_R   VGND    VNB   sky130_fd_pr__nfet_01v8      HVT  0.42  0.15
XMP2    Y_R     A_F   VPWR    VPB   sky130_fd_pr__pfet_01v8      LVT  0.42  0.15
XMP3    Y_R     B_F   VPWR    VPB   sky130_fd_pr__pfet_01v8      LVT  0.42  0.15
======  ======  ====  ======  ====  ===========================  ===  ====  ====

Area
====

sg2_nand2_1 covers 12.51 um2 and sky130_fd_sc_hd__nand2_1 3.75 um2, a ratio of 3.33. The
target is at most 2.1 times (ibsplitvt design guide, section "Sizing and comparison").

Pin capacitance
===============

Pin capacitance is charge over swing, the mean of the rising and the falling figure as in
the Liberty's capacitance attribute. Each member of a pair is given alone, and the pair is
the sum of its members, which is what a net that drives both members sees. The ratio is
taken on the pair. The sizing rule is that each logical input is within 10% of the kit
cell's pin.

======  =========  =========  =======  ========  =====
Corner  Pin        Cell (fF)  Kit pin  Kit (fF)  Ratio
======  =========  =========  =======  ========  =====
tt      A_F        1.36
tt      A_R        2.25
tt      A_F + A_R  3.61       A        2.48      1.45
tt      B_F        1.37
tt      B_R        2.23
tt      B_F + B_R  3.60       B        2.41      1.49
ss      A_F        1.34
ss      A_R        2.20
ss      A_F + A_R  3.53       A        2.43      1.45
ss      B_F        1.34
ss      B_R        2.18
ss      B_F + B_R  3.52       B        2.36      1.49
======  =========  =========  =======  ========  =====

These inputs are over the rule: A_F/A_R at tt (3.61 fF, 1.45 times A), B_F/B_R at tt (3.60
fF, 1.49 times B), A_F/A_R at ss (3.53 fF, 1.45 times A), B_F/B_R at ss (3.52 fF, 1.49
times B). The 0.42 um device floor and the double-height wiring put them there (ibsplitvt
design guide, section "What the floor costs").

Delay and output slew
=====================

The tables give delay and output slew at 50 ps input slew and loads of 1, 5 and 20 fF, and
at equal fan-out (fo4), where each cell drives four times its own input capacitance. The
Load column gives both fo4 loads. The last rows of each input are at the block point, 15
fF with a 150 ps input slew, which is the load and slew that the routed CRC-16 block gives
its XOR and mux outputs. Every input is driven by an ideal ramp, as in the Liberty tables.
Edges are those of the output, and the ratio is this cell's figure over the kit cell's.
These tables assume that the members of a pair switch together, as the Liberty does. For
each edge the Slower column gives the later of the outputs Y_F and Y_R, which is the delay
that STA uses, and the Larger column gives the larger output slew. The ratio is taken on
them.

tt (tt models, 1.80 V, 25 C)
----------------------------

.. table:: Delay at tt (ps)

   =======  ===========================  ====  =====  =====  ======  =====  =====
   Input    Load                         Edge  Y_F    Y_R    Slower  Kit    Ratio
   =======  ===========================  ====  =====  =====  ======  =====  =====
   A_F/A_R  1 fF                         rise  83.1   58.0   83.1    49.6   1.67
   A_F/A_R  1 fF                         fall  35.9   43.4   43.4    37.8   1.15
   A_F/A_R  5 fF                         rise  154.5  111.9  154.5   80.5   1.92
   A_F/A_R  5 fF                         fall  64.9   78.7   78.7    60.5   1.30
   A_F/A_R  20 fF                        rise  418.2  308.5  418.2   192.8  2.17
   A_F/A_R  20 fF                        fall  170.6  208.9  208.9   141.5  1.48
   A_F/A_R  fo4 (14.45 fF, kit 9.93 fF)  rise  320.8  236.0  320.8   117.8  2.72
   A_F/A_R  fo4 (14.45 fF, kit 9.93 fF)  fall  131.5  160.7  160.7   87.3   1.84
   A_F/A_R  15 fF at 150 ps              rise  377.2  284.9  377.2   200.9  1.88
   A_F/A_R  15 fF at 150 ps              fall  159.0  200.9  200.9   149.7  1.34
   B_F/B_R  1 fF                         rise  71.2   67.9   71.2    58.9   1.21
   B_F/B_R  1 fF                         fall  35.6   45.5   45.5    40.9   1.11
   B_F/B_R  5 fF                         rise  143.8  121.2  143.8   89.5   1.61
   B_F/B_R  5 fF                         fall  64.8   80.7   80.7    63.2   1.28
   B_F/B_R  20 fF                        rise  408.9  317.1  408.9   201.0  2.03
   B_F/B_R  20 fF                        fall  170.5  210.8  210.8   144.1  1.46
   B_F/B_R  fo4 (14.41 fF, kit 9.65 fF)  rise  310.6  244.3  310.6   124.3  2.50
   B_F/B_R  fo4 (14.41 fF, kit 9.65 fF)  fall  131.2  162.4  162.4   88.5   1.84
   B_F/B_R  15 fF at 150 ps              rise  366.5  294.4  366.5   210.1  1.74
   B_F/B_R  15 fF at 150 ps              fall  166.5  197.1  197.1   146.9  1.34
   =======  ===========================  ====  =====  =====  ======  =====  =====

.. table:: Output slew at tt (ps)

   =======  ===========================  ====  =====  =====  ======  =====  =====
   Input    Load                         Edge  Y_F    Y_R    Larger  Kit    Ratio
   =======  ===========================  ====  =====  =====  ======  =====  =====
   A_F/A_R  1 fF                         rise  68.3   45.3   68.3    30.3   2.26
   A_F/A_R  1 fF                         fall  25.5   30.4   30.4    24.4   1.24
   A_F/A_R  5 fF                         rise  168.2  122.2  168.2   71.1   2.36
   A_F/A_R  5 fF                         fall  61.6   74.3   74.3    49.8   1.49
   A_F/A_R  20 fF                        rise  542.4  411.9  542.4   228.5  2.37
   A_F/A_R  20 fF                        fall  205.4  248.1  248.1   156.8  1.58
   A_F/A_R  fo4 (14.45 fF, kit 9.93 fF)  rise  403.9  304.7  403.9   122.9  3.29
   A_F/A_R  fo4 (14.45 fF, kit 9.93 fF)  fall  152.1  183.7  183.7   84.8   2.17
   A_F/A_R  15 fF at 150 ps              rise  417.7  315.3  417.7   176.1  2.37
   A_F/A_R  15 fF at 150 ps              fall  160.0  190.7  190.7   125.9  1.52
   B_F/B_R  1 fF                         rise  56.5   53.7   56.5    37.0   1.53
   B_F/B_R  1 fF                         fall  27.4   29.2   29.2    22.5   1.30
   B_F/B_R  5 fF                         rise  156.2  131.2  156.2   79.0   1.98
   B_F/B_R  5 fF                         fall  61.6   74.3   74.3    49.6   1.50
   B_F/B_R  20 fF                        rise  529.9  421.2  529.9   236.6  2.24
   B_F/B_R  20 fF                        fall  205.4  248.1  248.1   156.8  1.58
   B_F/B_R  fo4 (14.41 fF, kit 9.65 fF)  rise  390.7  313.2  390.7   127.9  3.05
   B_F/B_R  fo4 (14.41 fF, kit 9.65 fF)  fall  151.7  183.3  183.3   82.8   2.21
   B_F/B_R  15 fF at 150 ps              rise  405.3  324.6  405.3   184.1  2.20
   B_F/B_R  15 fF at 150 ps              fall  161.0  190.8  190.8   123.9  1.54
   =======  ===========================  ====  =====  =====  ======  =====  =====

ss (ss models, 1.60 V, 100 C)
-----------------------------

.. table:: Delay at ss (ps)

   =======  ===========================  ====  =====  =====  ======  =====  =====
   Input    Load                         Edge  Y_F    Y_R    Slower  Kit    Ratio
   =======  ===========================  ====  =====  =====  ======  =====  =====
   A_F/A_R  1 fF                         rise  124.0  75.9   124.0   63.5   1.95
   A_F/A_R  1 fF                         fall  58.9   67.7   67.7    54.5   1.24
   A_F/A_R  5 fF                         rise  238.3  150.8  238.3   106.4  2.24
   A_F/A_R  5 fF                         fall  108.9  131.7  131.7   91.4   1.44
   A_F/A_R  20 fF                        rise  660.7  424.4  660.7   260.9  2.53
   A_F/A_R  20 fF                        fall  295.1  367.5  367.5   225.4  1.63
   A_F/A_R  fo4 (14.12 fF, kit 9.73 fF)  rise  495.5  317.5  495.5   155.5  3.19
   A_F/A_R  fo4 (14.12 fF, kit 9.73 fF)  fall  222.2  275.3  275.3   133.9  2.06
   A_F/A_R  15 fF at 150 ps              rise  571.1  377.0  571.1   258.4  2.21
   A_F/A_R  15 fF at 150 ps              fall  263.5  329.1  329.1   219.6  1.50
   B_F/B_R  1 fF                         rise  105.8  88.6   105.8   75.9   1.39
   B_F/B_R  1 fF                         fall  55.2   74.5   74.5    61.4   1.21
   B_F/B_R  5 fF                         rise  221.8  162.9  221.8   118.3  1.88
   B_F/B_R  5 fF                         fall  105.5  138.1  138.1   98.0   1.41
   B_F/B_R  20 fF                        rise  645.2  436.4  645.2   272.4  2.37
   B_F/B_R  20 fF                        fall  291.7  373.7  373.7   231.6  1.61
   B_F/B_R  fo4 (14.08 fF, kit 9.46 fF)  rise  478.8  328.8  478.8   164.3  2.91
   B_F/B_R  fo4 (14.08 fF, kit 9.46 fF)  fall  218.3  280.9  280.9   137.8  2.04
   B_F/B_R  15 fF at 150 ps              rise  554.4  389.5  554.4   270.7  2.05
   B_F/B_R  15 fF at 150 ps              fall  266.1  331.7  331.7   221.1  1.50
   =======  ===========================  ====  =====  =====  ======  =====  =====

.. table:: Output slew at ss (ps)

   =======  ===========================  ====  =====  =====  ======  =====  =====
   Input    Load                         Edge  Y_F    Y_R    Larger  Kit    Ratio
   =======  ===========================  ====  =====  =====  ======  =====  =====
   A_F/A_R  1 fF                         rise  108.3  64.1   108.3   41.4   2.62
   A_F/A_R  1 fF                         fall  41.9   51.6   51.6    35.9   1.44
   A_F/A_R  5 fF                         rise  265.7  170.6  265.7   98.7   2.69
   A_F/A_R  5 fF                         fall  109.7  135.2  135.2   83.2   1.63
   A_F/A_R  20 fF                        rise  854.7  570.0  854.7   313.5  2.73
   A_F/A_R  20 fF                        fall  365.1  448.6  448.6   261.2  1.72
   A_F/A_R  fo4 (14.12 fF, kit 9.73 fF)  rise  624.1  413.5  624.1   166.4  3.75
   A_F/A_R  fo4 (14.12 fF, kit 9.73 fF)  fall  265.0  325.8  325.8   139.4  2.34
   A_F/A_R  15 fF at 150 ps              rise  658.5  436.9  658.5   241.9  2.72
   A_F/A_R  15 fF at 150 ps              fall  279.9  344.1  344.1   201.9  1.70
   B_F/B_R  1 fF                         rise  91.3   75.0   91.3    51.4   1.78
   B_F/B_R  1 fF                         fall  42.1   51.7   51.7    35.8   1.45
   B_F/B_R  5 fF                         rise  248.2  181.8  248.2   108.9  2.28
   B_F/B_R  5 fF                         fall  109.7  135.2  135.2   83.2   1.63
   B_F/B_R  20 fF                        rise  836.2  581.7  836.2   324.2  2.58
   B_F/B_R  20 fF                        fall  365.1  448.6  448.6   261.2  1.72
   B_F/B_R  fo4 (14.08 fF, kit 9.46 fF)  rise  604.3  424.0  604.3   172.9  3.50
   B_F/B_R  fo4 (14.08 fF, kit 9.46 fF)  fall  264.4  325.0  325.0   136.1  2.39
   B_F/B_R  15 fF at 150 ps              rise  640.2  448.4  640.2   252.5  2.54
   B_F/B_R  15 fF at 150 ps              fall  280.0  344.1  344.1   201.9  1.70
   =======  ===========================  ====  =====  =====  ======  =====  =====

Driven delay
============

In the tables above an ideal ramp drives each input, so a heavier input costs its driver
nothing. Here each input of sg2_nand2_1 and of sky130_fd_sc_hd__nand2_1 is driven by the
same kit cell, one driver at a time, which is fed by an ideal ramp, and the delay is taken
from the driver's input to the cell's output. A heavier input slows the driver's edge, and
that time is part of the figure, so the cells are compared as a block sees them at equal
drive. The points are 5 fF with a 50 ps ramp into the driver, and the block point, 15 fF
with a 150 ps ramp. The other inputs sit behind drivers of their own, held at the levels
of each sensitising state. Each driver has a supply of its own, so that the cell's figures
stay its own. The first driver is sky130_fd_sc_hd__inv_2, a small inverter of the kit. The
second driver is sky130_fd_sc_hd__a2111oi_0's Y, switched from B1 with A1 = 0, A2 = 0, C1
= 0 and D1 = 0. It is the weakest rising output that the flow may place. Its tt Liberty
gives it the greatest slope of a cell_rise table against load, 45.2 kohm, of every kit
cell outside the sky130hd platform's DONT_USE_CELLS, so a cell must switch behind it
wherever it is placed. Its other inputs are held on its own supply. Both members of a pair
are on the one driver's output, and the Slower column gives the later output. The last
table gives, for each input and driver, each cell's slowest state and output edge at each
point, which is the figure that setup timing depends on.

tt (tt models, 1.80 V, 25 C)
----------------------------

.. table:: Driven delay behind inv_2 at tt (ps)

   =======  =============  ====  =====  =====  ======  =====  =====
   Input    Point          Edge  Y_F    Y_R    Slower  Kit    Ratio
   =======  =============  ====  =====  =====  ======  =====  =====
   A_F/A_R  5 fF, 50 ps    rise  168.8  128.1  168.8   91.6   1.84
   A_F/A_R  5 fF, 50 ps    fall  109.6  123.7  123.7   98.1   1.26
   A_F/A_R  15 fF, 150 ps  rise  364.2  277.7  364.2   182.2  2.00
   A_F/A_R  15 fF, 150 ps  fall  221.6  253.4  253.4   192.4  1.32
   B_F/B_R  5 fF, 50 ps    rise  159.5  136.5  159.5   99.7   1.60
   B_F/B_R  5 fF, 50 ps    fall  109.9  124.6  124.6   102.1  1.22
   B_F/B_R  15 fF, 150 ps  rise  355.0  286.2  355.0   190.3  1.87
   B_F/B_R  15 fF, 150 ps  fall  222.8  253.7  253.7   196.0  1.29
   =======  =============  ====  =====  =====  ======  =====  =====

.. table:: Driven delay behind a2111oi_0 at tt (ps)

   =======  =============  ====  =====  =====  ======  =====  =====
   Input    Point          Edge  Y_F    Y_R    Slower  Kit    Ratio
   =======  =============  ====  =====  =====  ======  =====  =====
   A_F/A_R  5 fF, 50 ps    rise  214.6  171.5  214.6   129.5  1.66
   A_F/A_R  5 fF, 50 ps    fall  431.3  488.0  488.0   393.9  1.24
   A_F/A_R  15 fF, 150 ps  rise  428.5  340.4  428.5   241.1  1.78
   A_F/A_R  15 fF, 150 ps  fall  561.0  645.9  645.9   510.6  1.27
   B_F/B_R  5 fF, 50 ps    rise  204.5  180.4  204.5   137.7  1.48
   B_F/B_R  5 fF, 50 ps    fall  443.1  478.2  478.2   397.3  1.20
   B_F/B_R  15 fF, 150 ps  rise  419.1  348.9  419.1   249.1  1.68
   B_F/B_R  15 fF, 150 ps  fall  587.2  619.8  619.8   506.4  1.22
   =======  =============  ====  =====  =====  ======  =====  =====

ss (ss models, 1.60 V, 100 C)
-----------------------------

.. table:: Driven delay behind inv_2 at ss (ps)

   =======  =============  ====  =====  =====  ======  =====  =====
   Input    Point          Edge  Y_F    Y_R    Slower  Kit    Ratio
   =======  =============  ====  =====  =====  ======  =====  =====
   A_F/A_R  5 fF, 50 ps    rise  265.5  179.8  265.5   129.0  2.06
   A_F/A_R  5 fF, 50 ps    fall  168.8  194.6  194.6   143.8  1.35
   A_F/A_R  15 fF, 150 ps  rise  580.8  394.5  580.8   261.8  2.22
   A_F/A_R  15 fF, 150 ps  fall  341.8  400.7  400.7   280.7  1.43
   B_F/B_R  5 fF, 50 ps    rise  250.3  191.1  250.3   140.1  1.79
   B_F/B_R  5 fF, 50 ps    fall  167.5  198.5  198.5   151.1  1.31
   B_F/B_R  15 fF, 150 ps  rise  565.6  406.2  565.6   273.1  2.07
   B_F/B_R  15 fF, 150 ps  fall  340.5  404.7  404.7   288.1  1.40
   =======  =============  ====  =====  =====  ======  =====  =====

.. table:: Driven delay behind a2111oi_0 at ss (ps)

   =======  =============  ====  =====  ======  ======  =====  =====
   Input    Point          Edge  Y_F    Y_R     Slower  Kit    Ratio
   =======  =============  ====  =====  ======  ======  =====  =====
   A_F/A_R  5 fF, 50 ps    rise  349.2  256.0   349.2   196.1  1.78
   A_F/A_R  5 fF, 50 ps    fall  711.5  802.7   802.7   630.1  1.27
   A_F/A_R  15 fF, 150 ps  rise  676.2  484.0   676.2   344.9  1.96
   A_F/A_R  15 fF, 150 ps  fall  906.6  1049.0  1049.0  798.1  1.31
   B_F/B_R  5 fF, 50 ps    rise  332.4  268.1   332.4   207.8  1.60
   B_F/B_R  5 fF, 50 ps    fall  729.5  788.5   788.5   634.1  1.24
   B_F/B_R  15 fF, 150 ps  rise  660.4  495.9   660.4   356.2  1.85
   B_F/B_R  15 fF, 150 ps  fall  946.3  1012.2  1012.2  790.7  1.28
   =======  =============  ====  =====  ======  ======  =====  =====

Each cell's slowest state and output edge at each point are these.

======  =========  =======  =============  =========  ========  =====
Corner  Driver     Input    Point          Cell (ps)  Kit (ps)  Ratio
======  =========  =======  =============  =========  ========  =====
tt      inv_2      A_F/A_R  5 fF, 50 ps    168.8      98.1      1.721
tt      inv_2      A_F/A_R  15 fF, 150 ps  364.2      192.4     1.893
tt      inv_2      B_F/B_R  5 fF, 50 ps    159.5      102.1     1.562
tt      inv_2      B_F/B_R  15 fF, 150 ps  355.0      196.0     1.811
tt      a2111oi_0  A_F/A_R  5 fF, 50 ps    488.0      393.9     1.239
tt      a2111oi_0  A_F/A_R  15 fF, 150 ps  645.9      510.6     1.265
tt      a2111oi_0  B_F/B_R  5 fF, 50 ps    478.2      397.3     1.204
tt      a2111oi_0  B_F/B_R  15 fF, 150 ps  619.8      506.4     1.224
ss      inv_2      A_F/A_R  5 fF, 50 ps    265.5      143.8     1.846
ss      inv_2      A_F/A_R  15 fF, 150 ps  580.8      280.7     2.069
ss      inv_2      B_F/B_R  5 fF, 50 ps    250.3      151.1     1.657
ss      inv_2      B_F/B_R  15 fF, 150 ps  565.6      288.1     1.963
ss      a2111oi_0  A_F/A_R  5 fF, 50 ps    802.7      630.1     1.274
ss      a2111oi_0  A_F/A_R  15 fF, 150 ps  1049.0     798.1     1.314
ss      a2111oi_0  B_F/B_R  5 fF, 50 ps    788.5      634.1     1.243
ss      a2111oi_0  B_F/B_R  15 fF, 150 ps  1012.2     790.7     1.280
======  =========  =======  =============  =========  ========  =====

Switching energy
================

The switching energy of an input is the energy of one rising and one falling edge, summed
over the outputs, at 5 fF and 50 ps. As in the Liberty tables it is the supply charge
times VDD, less leakage and less the charge that the load took, times VDD, on the edge
that charges it. The target is at most 1.3 times the kit cell's (ibsplitvt design guide,
section "Sizing and comparison").

======  =======  =========  ========  =====
Corner  Input    Cell (fJ)  Kit (fJ)  Ratio
======  =======  =========  ========  =====
tt      A_F/A_R  12.15      7.61      1.60
tt      B_F/B_R  12.25      10.19     1.20
ss      A_F/A_R  10.09      6.50      1.55
ss      B_F/B_R  10.17      8.47      1.20
======  =======  =========  ========  =====

Leakage
=======

Leakage is the DC operating point in every input state at gmin = 1e-15. Each state stands
beside the state of sky130_fd_sc_hd__nand2_1 with the same logical inputs.

======  =======  =======  =========  ========  ======
Corner  A_F/A_R  B_F/B_R  Cell (pW)  Kit (pW)  Ratio
======  =======  =======  =========  ========  ======
tt      0        0        0.212      0.0210    10.09
tt      0        1        1.31       0.208     6.28
tt      1        0        1.55       0.166     9.35
tt      1        1        53.6       5.42      9.88
ss      0        0        5.40       3.42      1.58
ss      0        1        11.2       6.55      1.72
ss      1        0        12.5       6.84      1.83
ss      1        1        392        3.15      124.47
======  =======  =======  =========  ========  ======

The worst and the least state of each cell are these.

======  ========================  ========================  ==========  ========================  ==========
Corner  Cell                      Worst state               Worst (pW)  Least state               Least (pW)
======  ========================  ========================  ==========  ========================  ==========
tt      sg2_nand2_1               A_F/A_R = 1, B_F/B_R = 1  53.6        A_F/A_R = 0, B_F/B_R = 0  0.212
tt      sky130_fd_sc_hd__nand2_1  A = 1, B = 1              5.42        A = 0, B = 0              0.0210
ss      sg2_nand2_1               A_F/A_R = 1, B_F/B_R = 1  392         A_F/A_R = 0, B_F/B_R = 0  5.40
ss      sky130_fd_sc_hd__nand2_1  A = 1, B = 0              6.84        A = 1, B = 1              3.15
======  ========================  ========================  ==========  ========================  ==========

Targets
=======

The targets are set at tt (ibsplitvt design guide, section "Sizing and comparison").
Delays are taken from A_F/A_R against sky130_fd_sc_hd__nand2_1 from A, with an ideal ramp
as in the Liberty tables, which is the figure that STA uses. Each delay target holds at
both points, 5 fF with a 50 ps input slew and the block point, 15 fF with 150 ps. Where an
input has more than one sensitising state, each cell's slower state is taken, as STA takes
it for setup. The energy of each input is that of the Switching energy section, one rising
and one falling edge at 5 fF, and must be at most 1.3 times the kit cell's.

=====================================  =============  ========  ========  =====  ============  ======
Figure                                 Point          Cell      Kit       Ratio  Target        Result
=====================================  =============  ========  ========  =====  ============  ======
Slower-output fall delay from A_F/A_R  5 fF, 50 ps    78.7 ps   60.5 ps   1.301  at most 1.00  missed
Slower-output fall delay from A_F/A_R  15 fF, 150 ps  200.9 ps  149.7 ps  1.342  at most 1.00  missed
Slower-output rise delay from A_F/A_R  5 fF, 50 ps    154.5 ps  80.5 ps   1.918  at most 1.00  missed
Slower-output rise delay from A_F/A_R  15 fF, 150 ps  377.2 ps  200.9 ps  1.878  at most 1.00  missed
Energy of A_F/A_R                      5 fF, 50 ps    12.15 fJ  7.61 fJ   1.596  at most 1.30  missed
Energy of B_F/B_R                      5 fF, 50 ps    12.25 fJ  10.19 fJ  1.202  at most 1.30  met
=====================================  =============  ========  ========  =====  ============  ======
