.. Written by ibsplitvt char (ibsplitvt/char/datasheet.py); do not edit

===========
sg1_nand2_1
===========

sg1_nand2_1 is a two-input NAND (``Y = !(A & B)``) built as an SG1 split gate. An all-LVT
NAND2 in the bottom row and an all-HVT NAND2 in the top row drive the one output Y
together.

Every figure of sg1_nand2_1 below was made by ``ibsplitvt char sg1_nand2_1 sg2_nand2_1
ptl_xor2_1 tgmux2_1 gdi_f1_1 --corner tt --corner ss`` at commit 5083af7, on the netlist
that ``signoff extract`` writes, with the continuous models of the kit's combined library
(libs.tech/combined/continuous/sky130.lib.spice, the combined library without its discrete
devices). The kit cell sky130_fd_sc_hd__nand2_1 was characterised the same way by
``ibsplitvt char --reference`` at commit f473b02, whose results are committed in
doc/cells/reference/. Its inputs stand beside the cell's inputs of the same names. The
corners are tt (tt models, 1.80 V, 25 C) and ss (ss models, 1.60 V, 100 C). Input and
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

The cell has the devices of cells/sg1_nand2_1.cdl listed below. Widths and lengths are in
um.

======  =====  ====  ======  ====  ===========================  ===  ====  ====
Device  Drain  Gate  Source  Body  Model                        Vt   W     L
======  =====  ====  ======  ====  ===========================  ===  ====  ====
XMN0    Y      B     n_lvt   VNB   sky130_fd_pr__nfet_01v8_lvt  LVT  0.42  0.15
XMN1    n_lvt  A     VGND    VNB   sky130_fd_pr__nfet_01v8_lvt  LVT  0.42  0.15
XMP0    Y      A     VPWR    VPB   sky130_fd_pr__pfet_01v8      LVT  0.42  0.15
XMP1    Y      B     VPWR    VPB   sky130_fd_pr__pfet_01v8      LVT  0.42  0.15
XMN2    Y      B     n_hvt   VNB   sky130_fd_pr__nfet_01v8      HVT  0.42  0.15
XMN3    n_hvt  A     VGND    VNB   sky130_fd_pr__nfet_01v8      HVT  0.42  0.15
XMP2    Y      A     VPWR    VPB   sky130_fd_pr__pfet_01v8_hvt  HVT  0.42  0.15
XMP3    Y      B     VPWR    VPB   sky130_fd_pr__pfet_01v8_hvt  HVT  0.42  0.15
======  =====  ====  ======  ====  ===========================  ===  ====  ====

Area
====

sg1_nand2_1 covers 10.01 um2 and sky130_fd_sc_hd__nand2_1 3.75 um2, a ratio of 2.67. The
target is at most 2.1 times (ibsplitvt design guide, section "Sizing and comparison").

Pin capacitance
===============

Pin capacitance is charge over swing, the mean of the rising and the falling figure as in
the Liberty's capacitance attribute. The sizing rule is that each logical input is within
10% of the kit cell's pin.

======  ===  =========  =======  ========  =====
Corner  Pin  Cell (fF)  Kit pin  Kit (fF)  Ratio
======  ===  =========  =======  ========  =====
tt      A    2.96       A        2.48      1.19
tt      B    3.02       B        2.41      1.25
ss      A    2.88       A        2.43      1.18
ss      B    2.94       B        2.36      1.24
======  ===  =========  =======  ========  =====

These inputs are over the rule: A at tt (2.96 fF, 1.19 times A), B at tt (3.02 fF, 1.25
times B), A at ss (2.88 fF, 1.18 times A), B at ss (2.94 fF, 1.24 times B). The 0.42 um
device floor and the double-height wiring put them there (ibsplitvt design guide, section
"What the floor costs").

Delay and output slew
=====================

The tables give delay and output slew at 50 ps input slew and loads of 1, 5 and 20 fF, and
at equal fan-out (fo4), where each cell drives four times its own input capacitance. The
Load column gives both fo4 loads. The last rows of each input are at the block point, 15
fF with a 150 ps input slew, which is the load and slew that the routed CRC-16 block gives
its XOR and mux outputs. Every input is driven by an ideal ramp, as in the Liberty tables.
Edges are those of the output, and the ratio is this cell's figure over the kit cell's.

tt (tt models, 1.80 V, 25 C)
----------------------------

.. table:: Delay at tt (ps)

   =====  ===========================  ====  =====  =====  =====
   Input  Load                         Edge  Cell   Kit    Ratio
   =====  ===========================  ====  =====  =====  =====
   A      1 fF                         rise  64.2   49.6   1.29
   A      1 fF                         fall  34.2   37.8   0.90
   A      5 fF                         rise  95.1   80.5   1.18
   A      5 fF                         fall  51.1   60.5   0.84
   A      20 fF                        rise  208.4  192.8  1.08
   A      20 fF                        fall  109.6  141.5  0.77
   A      fo4 (11.83 fF, kit 9.93 fF)  rise  146.9  117.8  1.25
   A      fo4 (11.83 fF, kit 9.93 fF)  fall  77.8   87.3   0.89
   A      15 fF at 150 ps              rise  214.9  200.9  1.07
   A      15 fF at 150 ps              fall  115.8  149.7  0.77
   B      1 fF                         rise  52.4   58.9   0.89
   B      1 fF                         fall  32.0   40.9   0.78
   B      5 fF                         rise  83.7   89.5   0.94
   B      5 fF                         fall  49.4   63.2   0.78
   B      20 fF                        rise  198.0  201.0  0.98
   B      20 fF                        fall  108.1  144.1  0.75
   B      fo4 (12.08 fF, kit 9.65 fF)  rise  138.0  124.3  1.11
   B      fo4 (12.08 fF, kit 9.65 fF)  fall  77.2   88.5   0.87
   B      15 fF at 150 ps              rise  203.3  210.1  0.97
   B      15 fF at 150 ps              fall  121.7  146.9  0.83
   =====  ===========================  ====  =====  =====  =====

.. table:: Output slew at tt (ps)

   =====  ===========================  ====  =====  =====  =====
   Input  Load                         Edge  Cell   Kit    Ratio
   =====  ===========================  ====  =====  =====  =====
   A      1 fF                         rise  44.8   30.3   1.48
   A      1 fF                         fall  20.6   24.4   0.84
   A      5 fF                         rise  88.4   71.1   1.24
   A      5 fF                         fall  39.6   49.8   0.80
   A      20 fF                        rise  251.9  228.5  1.10
   A      20 fF                        fall  117.5  156.8  0.75
   A      fo4 (11.83 fF, kit 9.93 fF)  rise  162.9  122.9  1.33
   A      fo4 (11.83 fF, kit 9.93 fF)  fall  74.6   84.8   0.88
   A      15 fF at 150 ps              rise  197.4  176.1  1.12
   A      15 fF at 150 ps              fall  97.8   125.9  0.78
   B      1 fF                         rise  35.3   37.0   0.95
   B      1 fF                         fall  23.1   22.5   1.03
   B      5 fF                         rise  78.0   79.0   0.99
   B      5 fF                         fall  40.3   49.6   0.81
   B      20 fF                        rise  241.1  236.6  1.02
   B      20 fF                        fall  117.5  156.8  0.75
   B      fo4 (12.08 fF, kit 9.65 fF)  rise  155.0  127.9  1.21
   B      fo4 (12.08 fF, kit 9.65 fF)  fall  75.9   82.8   0.92
   B      15 fF at 150 ps              rise  186.8  184.1  1.01
   B      15 fF at 150 ps              fall  102.0  123.9  0.82
   =====  ===========================  ====  =====  =====  =====

ss (ss models, 1.60 V, 100 C)
-----------------------------

.. table:: Delay at ss (ps)

   =====  ===========================  ====  =====  =====  =====
   Input  Load                         Edge  Cell   Kit    Ratio
   =====  ===========================  ====  =====  =====  =====
   A      1 fF                         rise  87.2   63.5   1.37
   A      1 fF                         fall  55.9   54.5   1.03
   A      5 fF                         rise  133.0  106.4  1.25
   A      5 fF                         fall  84.3   91.4   0.92
   A      20 fF                        rise  300.1  260.9  1.15
   A      20 fF                        fall  188.7  225.4  0.84
   A      fo4 (11.50 fF, kit 9.73 fF)  rise  205.8  155.5  1.32
   A      fo4 (11.50 fF, kit 9.73 fF)  fall  129.7  133.9  0.97
   A      15 fF at 150 ps              rise  291.0  258.4  1.13
   A      15 fF at 150 ps              fall  186.8  219.6  0.85
   B      1 fF                         rise  70.4   75.9   0.93
   B      1 fF                         fall  49.6   61.4   0.81
   B      5 fF                         rise  117.0  118.3  0.99
   B      5 fF                         fall  78.3   98.0   0.80
   B      20 fF                        rise  284.8  272.4  1.05
   B      20 fF                        fall  182.8  231.6  0.79
   B      fo4 (11.75 fF, kit 9.46 fF)  rise  193.1  164.3  1.18
   B      fo4 (11.75 fF, kit 9.46 fF)  fall  125.5  137.8  0.91
   B      15 fF at 150 ps              rise  274.6  270.7  1.01
   B      15 fF at 150 ps              fall  186.0  221.1  0.84
   =====  ===========================  ====  =====  =====  =====

.. table:: Output slew at ss (ps)

   =====  ===========================  ====  =====  =====  =====
   Input  Load                         Edge  Cell   Kit    Ratio
   =====  ===========================  ====  =====  =====  =====
   A      1 fF                         rise  65.5   41.4   1.58
   A      1 fF                         fall  32.6   35.9   0.91
   A      5 fF                         rise  129.2  98.7   1.31
   A      5 fF                         fall  69.9   83.2   0.84
   A      20 fF                        rise  367.5  313.5  1.17
   A      20 fF                        fall  210.6  261.2  0.81
   A      fo4 (11.50 fF, kit 9.73 fF)  rise  232.6  166.4  1.40
   A      fo4 (11.50 fF, kit 9.73 fF)  fall  130.9  139.4  0.94
   A      15 fF at 150 ps              rise  288.1  241.9  1.19
   A      15 fF at 150 ps              fall  164.5  201.9  0.81
   B      1 fF                         rise  51.9   51.4   1.01
   B      1 fF                         fall  33.2   35.8   0.93
   B      5 fF                         rise  115.3  108.9  1.06
   B      5 fF                         fall  69.9   83.2   0.84
   B      20 fF                        rise  353.1  324.2  1.09
   B      20 fF                        fall  210.6  261.2  0.81
   B      fo4 (11.75 fF, kit 9.46 fF)  rise  222.4  172.9  1.29
   B      fo4 (11.75 fF, kit 9.46 fF)  fall  133.3  136.1  0.98
   B      15 fF at 150 ps              rise  273.8  252.5  1.08
   B      15 fF at 150 ps              fall  164.6  201.9  0.82
   =====  ===========================  ====  =====  =====  =====

Driven delay
============

In the tables above an ideal ramp drives each input, so a heavier input costs its driver
nothing. Here each input of sg1_nand2_1 and of sky130_fd_sc_hd__nand2_1 is driven by the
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
wherever it is placed. Its other inputs are held on its own supply. The last table gives,
for each input and driver, each cell's slowest state and output edge at each point, which
is the figure that setup timing depends on.

tt (tt models, 1.80 V, 25 C)
----------------------------

.. table:: Driven delay behind inv_2 at tt (ps)

   =====  =============  ====  =====  =====  =====
   Input  Point          Edge  Cell   Kit    Ratio
   =====  =============  ====  =====  =====  =====
   A      5 fF, 50 ps    rise  108.0  91.6   1.18
   A      5 fF, 50 ps    fall  93.0   98.1   0.95
   A      15 fF, 150 ps  rise  201.0  182.2  1.10
   A      15 fF, 150 ps  fall  172.9  192.4  0.90
   B      5 fF, 50 ps    rise  97.7   99.7   0.98
   B      5 fF, 50 ps    fall  89.6   102.1  0.88
   B      15 fF, 150 ps  rise  190.6  190.3  1.00
   B      15 fF, 150 ps  fall  170.1  196.0  0.87
   =====  =============  ====  =====  =====  =====

.. table:: Driven delay behind a2111oi_0 at tt (ps)

   =====  =============  ====  =====  =====  =====
   Input  Point          Edge  Cell   Kit    Ratio
   =====  =============  ====  =====  =====  =====
   A      5 fF, 50 ps    rise  148.1  129.5  1.14
   A      5 fF, 50 ps    fall  390.3  393.9  0.99
   A      15 fF, 150 ps  rise  261.1  241.1  1.08
   A      15 fF, 150 ps  fall  486.5  510.6  0.95
   B      5 fF, 50 ps    rise  137.6  137.7  1.00
   B      5 fF, 50 ps    fall  387.2  397.3  0.97
   B      15 fF, 150 ps  rise  250.9  249.1  1.01
   B      15 fF, 150 ps  fall  490.3  506.4  0.97
   =====  =============  ====  =====  =====  =====

ss (ss models, 1.60 V, 100 C)
-----------------------------

.. table:: Driven delay behind inv_2 at ss (ps)

   =====  =============  ====  =====  =====  =====
   Input  Point          Edge  Cell   Kit    Ratio
   =====  =============  ====  =====  =====  =====
   A      5 fF, 50 ps    rise  158.2  129.0  1.23
   A      5 fF, 50 ps    fall  140.9  143.8  0.98
   A      15 fF, 150 ps  rise  300.8  261.8  1.15
   A      15 fF, 150 ps  fall  259.1  280.7  0.92
   B      5 fF, 50 ps    rise  143.3  140.1  1.02
   B      5 fF, 50 ps    fall  133.8  151.1  0.89
   B      15 fF, 150 ps  rise  285.6  273.1  1.05
   B      15 fF, 150 ps  fall  251.9  288.1  0.87
   =====  =============  ====  =====  =====  =====

.. table:: Driven delay behind a2111oi_0 at ss (ps)

   =====  =============  ====  =====  =====  =====
   Input  Point          Edge  Cell   Kit    Ratio
   =====  =============  ====  =====  =====  =====
   A      5 fF, 50 ps    rise  229.3  196.1  1.17
   A      5 fF, 50 ps    fall  643.2  630.1  1.02
   A      15 fF, 150 ps  rise  386.2  344.9  1.12
   A      15 fF, 150 ps  fall  782.7  798.1  0.98
   B      5 fF, 50 ps    rise  213.4  207.8  1.03
   B      5 fF, 50 ps    fall  635.3  634.1  1.00
   B      15 fF, 150 ps  rise  370.9  356.2  1.04
   B      15 fF, 150 ps  fall  785.9  790.7  0.99
   =====  =============  ====  =====  =====  =====

Each cell's slowest state and output edge at each point are these.

======  =========  =====  =============  =========  ========  =====
Corner  Driver     Input  Point          Cell (ps)  Kit (ps)  Ratio
======  =========  =====  =============  =========  ========  =====
tt      inv_2      A      5 fF, 50 ps    108.0      98.1      1.101
tt      inv_2      A      15 fF, 150 ps  201.0      192.4     1.045
tt      inv_2      B      5 fF, 50 ps    97.7       102.1     0.957
tt      inv_2      B      15 fF, 150 ps  190.6      196.0     0.973
tt      a2111oi_0  A      5 fF, 50 ps    390.3      393.9     0.991
tt      a2111oi_0  A      15 fF, 150 ps  486.5      510.6     0.953
tt      a2111oi_0  B      5 fF, 50 ps    387.2      397.3     0.975
tt      a2111oi_0  B      15 fF, 150 ps  490.3      506.4     0.968
ss      inv_2      A      5 fF, 50 ps    158.2      143.8     1.100
ss      inv_2      A      15 fF, 150 ps  300.8      280.7     1.071
ss      inv_2      B      5 fF, 50 ps    143.3      151.1     0.949
ss      inv_2      B      15 fF, 150 ps  285.6      288.1     0.992
ss      a2111oi_0  A      5 fF, 50 ps    643.2      630.1     1.021
ss      a2111oi_0  A      15 fF, 150 ps  782.7      798.1     0.981
ss      a2111oi_0  B      5 fF, 50 ps    635.3      634.1     1.002
ss      a2111oi_0  B      15 fF, 150 ps  785.9      790.7     0.994
======  =========  =====  =============  =========  ========  =====

Switching energy
================

The switching energy of an input is the energy of one rising and one falling edge, summed
over the outputs, at 5 fF and 50 ps. As in the Liberty tables it is the supply charge
times VDD, less leakage and less the charge that the load took, times VDD, on the edge
that charges it. The target is at most 1.3 times the kit cell's (ibsplitvt design guide,
section "Sizing and comparison").

======  =====  =========  ========  =====
Corner  Input  Cell (fJ)  Kit (fJ)  Ratio
======  =====  =========  ========  =====
tt      A      12.19      7.61      1.60
tt      B      8.89       10.19     0.87
ss      A      10.04      6.50      1.55
ss      B      7.57       8.47      0.89
======  =====  =========  ========  =====

Leakage
=======

Leakage is the DC operating point in every input state at gmin = 1e-15. Each state stands
beside the state of sky130_fd_sc_hd__nand2_1 with the same logical inputs.

======  =  =  =========  ========  ======
Corner  A  B  Cell (pW)  Kit (pW)  Ratio
======  =  =  =========  ========  ======
tt      0  0  0.212      0.0210    10.09
tt      0  1  1.30       0.208     6.24
tt      1  0  1.56       0.166     9.40
tt      1  1  53.6       5.42      9.88
ss      0  0  5.55       3.42      1.62
ss      0  1  12.6       6.55      1.93
ss      1  0  11.7       6.84      1.70
ss      1  1  388        3.15      123.03
======  =  =  =========  ========  ======

The worst and the least state of each cell are these.

======  ========================  ============  ==========  ============  ==========
Corner  Cell                      Worst state   Worst (pW)  Least state   Least (pW)
======  ========================  ============  ==========  ============  ==========
tt      sg1_nand2_1               A = 1, B = 1  53.6        A = 0, B = 0  0.212
tt      sky130_fd_sc_hd__nand2_1  A = 1, B = 1  5.42        A = 0, B = 0  0.0210
ss      sg1_nand2_1               A = 1, B = 1  388         A = 0, B = 0  5.55
ss      sky130_fd_sc_hd__nand2_1  A = 1, B = 0  6.84        A = 1, B = 1  3.15
======  ========================  ============  ==========  ============  ==========

Targets
=======

The targets are set at tt (ibsplitvt design guide, section "Sizing and comparison").
Delays are taken from A against sky130_fd_sc_hd__nand2_1 from A, with an ideal ramp as in
the Liberty tables, which is the figure that STA uses. Each delay target holds at both
points, 5 fF with a 50 ps input slew and the block point, 15 fF with 150 ps. Where an
input has more than one sensitising state, each cell's slower state is taken, as STA takes
it for setup. The energy of each input is that of the Switching energy section, one rising
and one falling edge at 5 fF, and must be at most 1.3 times the kit cell's.

=================  =============  ========  ========  =====  ============  ======
Figure             Point          Cell      Kit       Ratio  Target        Result
=================  =============  ========  ========  =====  ============  ======
Fall delay from A  5 fF, 50 ps    51.1 ps   60.5 ps   0.844  at most 0.85  met
Fall delay from A  15 fF, 150 ps  115.8 ps  149.7 ps  0.773  at most 0.85  met
Rise delay from A  5 fF, 50 ps    95.1 ps   80.5 ps   1.181  at most 1.00  missed
Rise delay from A  15 fF, 150 ps  214.9 ps  200.9 ps  1.070  at most 1.00  missed
Energy of A        5 fF, 50 ps    12.19 fJ  7.61 fJ   1.601  at most 1.30  missed
Energy of B        5 fF, 50 ps    8.89 fJ   10.19 fJ  0.873  at most 1.30  met
=================  =============  ========  ========  =====  ============  ======
