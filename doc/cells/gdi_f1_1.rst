.. Written by ibsplitvt char (ibsplitvt/char/datasheet.py); do not edit

========
gdi_f1_1
========

gdi_f1_1 is an AND with one inverted input (``Y = !G & P``), built as a modified
gate-diffusion-input (GDI) F1 cell. G gates an nfet with its source on VGND and five LVT
pfet fingers with their sources on P, and every body is tied to its rail. While G is high
the nfet pulls the node N to VGND, and while G is low the pfets pass P to N. A pfet passes
a low only down to a degraded level near its threshold, so the first inverter has a high
switching point, with four stacked nfets against four LVT pfet fingers. An nfet
half-keeper, gated by the first inverter's output, then pulls N the rest of the way to
VGND, and a second inverter drives Y. G drives 2.52 um of gate, and every GDI and
first-inverter pfet finger is 0.42 um wide.

Every figure of gdi_f1_1 below was made by ``ibsplitvt char sg1_nand2_1 sg2_nand2_1
ptl_xor2_1 tgmux2_1 gdi_f1_1 --corner tt --corner ss`` at commit dd6d3a5, on the netlist
that ``signoff extract`` writes, with the continuous models of the kit's combined library
(libs.tech/combined/continuous/sky130.lib.spice, the combined library without its discrete
devices). The kit cells sky130_fd_sc_hd__nand2_1 and sky130_fd_sc_hd__and2b_1 were
characterised the same way by ``ibsplitvt char --reference`` at commit 9f86f11, whose
results are committed in doc/cells/reference/. sky130_fd_sc_hd__nand2_1's A and B stand
beside G and P, in that order. It has another function (``Y = !(A&B)``), so its figures
are a reference for size and drive only, and it is the kit cell that gdi_f1_1 is sized
against. sky130_fd_sc_hd__and2b_1's A_N and B stand beside G and P, in that order. It has
the same function (``X = (!A_N&B)``). The corners are tt (tt models, 1.80 V, 25 C) and ss
(ss models, 1.60 V, 100 C). Input and output slews in every table are taken from 20% to
80% of the supply, as in the kit's Liberty, so a 50 ps slew is a ramp of 66.7 ps from 10%
to 90%. How to read each table is in ibsplitvt design guide, section "Reading a
datasheet".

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

The cell has the devices of cells/gdi_f1_1.cdl listed below. Widths and lengths are in um.

======  =====  ====  ======  ====  =======================  ===  ====  ====
Device  Drain  Gate  Source  Body  Model                    Vt   W     L
======  =====  ====  ======  ====  =======================  ===  ====  ====
XMN     N      G     VGND    VNB   sky130_fd_pr__nfet_01v8  HVT  0.42  0.15
XMP0    N      G     P       VPB   sky130_fd_pr__pfet_01v8  LVT  0.42  0.15
XMP1    N      G     P       VPB   sky130_fd_pr__pfet_01v8  LVT  0.42  0.15
XMP2    N      G     P       VPB   sky130_fd_pr__pfet_01v8  LVT  0.42  0.15
XMP3    N      G     P       VPB   sky130_fd_pr__pfet_01v8  LVT  0.42  0.15
XMP4    N      G     P       VPB   sky130_fd_pr__pfet_01v8  LVT  0.42  0.15
XMI0    NB     N     I1      VNB   sky130_fd_pr__nfet_01v8  HVT  0.42  0.15
XMI1    I1     N     I2      VNB   sky130_fd_pr__nfet_01v8  HVT  0.42  0.15
XMI2    I2     N     I3      VNB   sky130_fd_pr__nfet_01v8  HVT  0.42  0.15
XMI3    I3     N     VGND    VNB   sky130_fd_pr__nfet_01v8  HVT  0.42  0.15
XMIP0   NB     N     VPWR    VPB   sky130_fd_pr__pfet_01v8  LVT  0.42  0.15
XMIP1   NB     N     VPWR    VPB   sky130_fd_pr__pfet_01v8  LVT  0.42  0.15
XMIP2   NB     N     VPWR    VPB   sky130_fd_pr__pfet_01v8  LVT  0.42  0.15
XMIP3   NB     N     VPWR    VPB   sky130_fd_pr__pfet_01v8  LVT  0.42  0.15
XMK     N      NB    VGND    VNB   sky130_fd_pr__nfet_01v8  HVT  0.42  0.15
XMO0    Y      NB    VGND    VNB   sky130_fd_pr__nfet_01v8  HVT  0.42  0.15
XMO1    Y      NB    VGND    VNB   sky130_fd_pr__nfet_01v8  HVT  0.42  0.15
XMOP0   Y      NB    VPWR    VPB   sky130_fd_pr__pfet_01v8  LVT  0.42  0.15
XMOP1   Y      NB    VPWR    VPB   sky130_fd_pr__pfet_01v8  LVT  0.42  0.15
======  =====  ====  ======  ====  =======================  ===  ====  ====

Diffusion input
===============

P is a diffusion input. It feeds the sources of the GDI pfets, so while G is low the
driver of P charges the node and the first inverter's gates through them, and pulls the
node up against the half-keeper. The arcs from P are characterised behind the same ideal
ramp as every other pin. A real driver on P sees the node's charge and the keeper's pull.
Its edge slows, so the delay from P in a block is longer than the Liberty table gives at
the same input slew, and a weak driver cannot pull P high enough to switch the cell at
all. The Driven delay section shows what happens behind the kit's inv_2. Drive P from a
strong cell over a short net, and simulate the driver and gdi_f1_1 together before you
rely on it.

Node levels
===========

With G low and P falling, the GDI pfets pull the node down only to a degraded low near
their threshold, raised further by their bodies on VPWR. The bench benches/gdi_levels.py
cuts the half-keeper, samples the node 1 ns after P crosses 50%, and gives the margin
between the first inverter's switching point and that level, which must be at least 0.2 V
at every corner (ibsplitvt design guide, section "Sizing and comparison"). It also gives
the static supply current of the complete cell in that state after 10 ns. ``ibsplitvt
char`` runs the bench again with ``signoff sim`` on the layout netlist.

======  ==========  ======  ===================
Corner  Margin (V)  Result  Static current (nA)
======  ==========  ======  ===================
tt      0.243       met     0.0253
ss      0.226       met     0.245
======  ==========  ======  ===================

Area
====

gdi_f1_1 covers 22.52 um2. sky130_fd_sc_hd__nand2_1 covers 3.75 um2, a ratio of 6.00.
sky130_fd_sc_hd__and2b_1 covers 7.51 um2, a ratio of 3.00. The target is at most 2.1 times
(ibsplitvt design guide, section "Sizing and comparison").

Pin capacitance
===============

Pin capacitance is charge over swing, the mean of the rising and the falling figure as in
the Liberty's capacitance attribute. The sizing rule is that each logical input is within
10% of the kit cell's pin, against sky130_fd_sc_hd__nand2_1.

======  =========  =========  ===========  ====  =====  ===========  ====  =====
Corner  Pin        Cell (fF)  nand2_1 pin  (fF)  Ratio  and2b_1 pin  (fF)  Ratio
======  =========  =========  ===========  ====  =====  ===========  ====  =====
tt      G          3.75       A            2.48  1.51   A_N          1.81  2.08
tt      P (G = 0)  19.37      B            2.41  8.03   B            1.83  10.58
ss      G          3.68       A            2.43  1.51   A_N          1.76  2.09
ss      P (G = 0)  19.54      B            2.36  8.27   B            1.78  10.96
======  =========  =========  ===========  ====  =====  ===========  ====  =====

P is a diffusion input, so its capacitance depends on the other inputs. It was measured in
each of their states, and the table and the Liberty give the greater: 19.37 fF with G = 0
against 1.35 fF with G = 1 at tt; 19.54 fF with G = 0 against 1.42 fF with G = 1 at ss.

These inputs are over the rule: G at tt (3.75 fF, 1.51 times A), P at tt (19.37 fF, 8.03
times B), G at ss (3.68 fF, 1.51 times A), P at ss (19.54 fF, 8.27 times B). G drives the
GDI nfet and every GDI pfet finger, 2.52 um of gate against the 1.65 um of nand2_1's A.
The pfet width is set by the degraded-low margin of at least 0.2 V and by P pulling the
node high against the half-keeper at every corner, so G can't be lighter. P is a diffusion
input, and the rule is written for gates. With G low its driver charges the node and the
first inverter's gates through the GDI pfets, and on its rising edge it also carries the
current that the half-keeper sinks until the first inverter switches, which is most of the
rising figure. nand2_1's B drives two gates only.

Delay and output slew
=====================

The tables give delay and output slew at 50 ps input slew and loads of 1, 5 and 20 fF, and
at equal fan-out (fo4), where each cell drives four times its own input capacitance. The
Load column gives every fo4 load. The last rows of each input are at the block point, 15
fF with a 150 ps input slew, which is the load and slew that the routed CRC-16 block gives
its XOR and mux outputs. Every input is driven by an ideal ramp, as in the Liberty tables.
Edges are those of the output, and the ratio is this cell's figure over the kit cell's.
sky130_fd_sc_hd__nand2_1 has another function, so each row sets its output edge beside the
same output edge of that cell, whichever input edge causes it.

tt (tt models, 1.80 V, 25 C)
----------------------------

.. table:: Delay at tt (ps)

   =====  ================================================  ====  =====  =======  =====  =======  =====
   Input  Load                                              Edge  Cell   nand2_1  Ratio  and2b_1  Ratio
   =====  ================================================  ====  =====  =======  =====  =======  =====
   G      1 fF                                              rise  358.5  49.6     7.22   186.4    1.92
   G      1 fF                                              fall  129.5  37.8     3.42   155.2    0.83
   G      5 fF                                              rise  401.8  80.5     4.99   220.3    1.82
   G      5 fF                                              fall  144.3  60.5     2.39   178.5    0.81
   G      20 fF                                             rise  514.5  192.8    2.67   333.3    1.54
   G      20 fF                                             fall  185.5  141.5    1.31   236.5    0.78
   G      fo4 (15.01 fF, nand2_1 9.93 fF, and2b_1 7.22 fF)  rise  479.7  117.8    4.07   237.5    2.02
   G      fo4 (15.01 fF, nand2_1 9.93 fF, and2b_1 7.22 fF)  fall  172.4  87.3     1.97   188.6    0.91
   G      15 fF at 150 ps                                   rise  532.2  200.9    2.65   342.3    1.55
   G      15 fF at 150 ps                                   fall  208.7  149.7    1.39   242.7    0.86
   P      1 fF                                              rise  360.4  58.9     6.12   104.5    3.45
   P      1 fF                                              fall  396.8  40.9     9.71   145.0    2.74
   P      5 fF                                              rise  403.7  89.5     4.51   138.3    2.92
   P      5 fF                                              fall  425.4  63.2     6.73   168.7    2.52
   P      20 fF                                             rise  516.3  201.0    2.57   251.2    2.06
   P      20 fF                                             fall  474.5  144.1    3.29   227.2    2.09
   P      fo4 (77.49 fF, nand2_1 9.65 fF, and2b_1 7.32 fF)  rise  894.7  124.3    7.20   156.3    5.72
   P      fo4 (77.49 fF, nand2_1 9.65 fF, and2b_1 7.32 fF)  fall  622.5  88.5     7.04   179.3    3.47
   P      15 fF at 150 ps                                   rise  539.4  210.1    2.57   239.0    2.26
   P      15 fF at 150 ps                                   fall  446.7  146.9    3.04   255.3    1.75
   =====  ================================================  ====  =====  =======  =====  =======  =====

.. table:: Output slew at tt (ps)

   =====  ================================================  ====  =====  =======  =====  =======  =====
   Input  Load                                              Edge  Cell   nand2_1  Ratio  and2b_1  Ratio
   =====  ================================================  ====  =====  =======  =====  =======  =====
   G      1 fF                                              rise  45.1   30.3     1.49   32.6     1.38
   G      1 fF                                              fall  12.6   24.4     0.51   25.7     0.49
   G      5 fF                                              rise  84.4   71.1     1.19   72.1     1.17
   G      5 fF                                              fall  25.9   49.8     0.52   43.2     0.60
   G      20 fF                                             rise  219.4  228.5    0.96   226.6    0.97
   G      20 fF                                             fall  74.0   156.8    0.47   102.0    0.73
   G      fo4 (15.01 fF, nand2_1 9.93 fF, and2b_1 7.22 fF)  rise  174.1  122.9    1.42   94.4     1.84
   G      fo4 (15.01 fF, nand2_1 9.93 fF, and2b_1 7.22 fF)  fall  57.8   84.8     0.68   52.2     1.11
   G      15 fF at 150 ps                                   rise  174.1  176.1    0.99   174.6    1.00
   G      15 fF at 150 ps                                   fall  57.8   125.9    0.46   82.5     0.70
   P      1 fF                                              rise  45.1   37.0     1.22   32.1     1.40
   P      1 fF                                              fall  41.9   22.5     1.86   27.1     1.55
   P      5 fF                                              rise  84.4   79.0     1.07   71.8     1.18
   P      5 fF                                              fall  50.3   49.6     1.01   44.4     1.14
   P      20 fF                                             rise  219.4  236.6    0.93   226.6    0.97
   P      20 fF                                             fall  82.5   156.8    0.53   102.8    0.80
   P      fo4 (77.49 fF, nand2_1 9.65 fF, and2b_1 7.32 fF)  rise  764.6  127.9    5.98   95.3     8.03
   P      fo4 (77.49 fF, nand2_1 9.65 fF, and2b_1 7.32 fF)  fall  267.3  82.8     3.23   53.6     4.99
   P      15 fF at 150 ps                                   rise  174.1  184.1    0.95   174.5    1.00
   P      15 fF at 150 ps                                   fall  69.6   123.9    0.56   83.4     0.83
   =====  ================================================  ====  =====  =======  =====  =======  =====

ss (ss models, 1.60 V, 100 C)
-----------------------------

.. table:: Delay at ss (ps)

   =====  ================================================  ====  ======  =======  =====  =======  =====
   Input  Load                                              Edge  Cell    nand2_1  Ratio  and2b_1  Ratio
   =====  ================================================  ====  ======  =======  =====  =======  =====
   G      1 fF                                              rise  590.8   63.5     9.31   306.8    1.93
   G      1 fF                                              fall  203.4   54.5     3.73   254.3    0.80
   G      5 fF                                              rise  658.9   106.4    6.19   355.8    1.85
   G      5 fF                                              fall  226.9   91.4     2.48   289.8    0.78
   G      20 fF                                             rise  826.0   260.9    3.17   513.3    1.61
   G      20 fF                                             fall  294.3   225.4    1.31   378.4    0.78
   G      fo4 (14.70 fF, nand2_1 9.73 fF, and2b_1 7.04 fF)  rise  772.3   155.5    4.97   378.1    2.04
   G      fo4 (14.70 fF, nand2_1 9.73 fF, and2b_1 7.04 fF)  fall  271.4   133.9    2.03   304.0    0.89
   G      15 fF at 150 ps                                   rise  820.6   258.4    3.18   510.5    1.61
   G      15 fF at 150 ps                                   fall  313.9   219.6    1.43   390.4    0.80
   P      1 fF                                              rise  592.4   75.9     7.80   175.2    3.38
   P      1 fF                                              fall  658.8   61.4     10.73  229.7    2.87
   P      5 fF                                              rise  660.5   118.3    5.59   224.2    2.95
   P      5 fF                                              fall  703.5   98.0     7.18   265.6    2.65
   P      20 fF                                             rise  827.6   272.4    3.04   381.6    2.17
   P      20 fF                                             fall  782.5   231.6    3.38   354.9    2.20
   P      fo4 (78.15 fF, nand2_1 9.46 fF, and2b_1 7.13 fF)  rise  1365.9  164.3    8.31   247.6    5.52
   P      fo4 (78.15 fF, nand2_1 9.46 fF, and2b_1 7.13 fF)  fall  1031.4  137.8    7.48   280.6    3.68
   P      15 fF at 150 ps                                   rise  829.5   270.7    3.06   363.6    2.28
   P      15 fF at 150 ps                                   fall  736.5   221.1    3.33   376.6    1.96
   =====  ================================================  ====  ======  =======  =====  =======  =====

.. table:: Output slew at ss (ps)

   =====  ================================================  ====  ======  =======  =====  =======  =====
   Input  Load                                              Edge  Cell    nand2_1  Ratio  and2b_1  Ratio
   =====  ================================================  ====  ======  =======  =====  =======  =====
   G      1 fF                                              rise  73.5    41.4     1.78   49.8     1.48
   G      1 fF                                              fall  20.3    35.9     0.57   40.5     0.50
   G      5 fF                                              rise  129.9   98.7     1.32   103.5    1.25
   G      5 fF                                              fall  42.3    83.2     0.51   67.4     0.63
   G      20 fF                                             rise  314.8   313.5    1.00   312.9    1.01
   G      20 fF                                             fall  123.8   261.2    0.47   158.2    0.78
   G      fo4 (14.70 fF, nand2_1 9.73 fF, and2b_1 7.04 fF)  rise  249.6   166.4    1.50   131.2    1.90
   G      fo4 (14.70 fF, nand2_1 9.73 fF, and2b_1 7.04 fF)  fall  94.6    139.4    0.68   80.1     1.18
   G      15 fF at 150 ps                                   rise  253.2   241.9    1.05   242.2    1.05
   G      15 fF at 150 ps                                   fall  96.2    201.9    0.48   128.0    0.75
   P      1 fF                                              rise  73.5    51.4     1.43   49.3     1.49
   P      1 fF                                              fall  66.4    35.8     1.86   41.6     1.60
   P      5 fF                                              rise  129.9   108.9    1.19   103.2    1.26
   P      5 fF                                              fall  78.4    83.2     0.94   68.6     1.14
   P      20 fF                                             rise  314.8   324.2    0.97   312.9    1.01
   P      20 fF                                             fall  136.1   261.2    0.52   159.2    0.85
   P      fo4 (78.15 fF, nand2_1 9.46 fF, and2b_1 7.13 fF)  rise  1067.8  172.9    6.18   132.2    8.07
   P      fo4 (78.15 fF, nand2_1 9.46 fF, and2b_1 7.13 fF)  fall  453.7   136.1    3.33   81.8     5.55
   P      15 fF at 150 ps                                   rise  253.2   252.5    1.00   242.0    1.05
   P      15 fF at 150 ps                                   fall  113.3   201.9    0.56   129.1    0.88
   =====  ================================================  ====  ======  =======  =====  =======  =====

Driven delay
============

In the tables above an ideal ramp drives each input, so a heavier input costs its driver
nothing. Here each input of gdi_f1_1 and of sky130_fd_sc_hd__nand2_1 and of
sky130_fd_sc_hd__and2b_1 is driven by the same sky130_fd_sc_hd__inv_2, which is fed by an
ideal ramp, and the delay is taken from the driver's input to the cell's output. A heavier
input slows the driver's edge, and that time is part of the figure, so the cells are
compared as a block sees them at equal drive. The points are 5 fF with a 50 ps ramp into
the driver, and the block point, 15 fF with a 150 ps ramp. The other inputs sit behind
drivers of their own, held at the levels of each sensitising state. The last table gives,
for each input, each cell's slowest state and output edge at each point, which is the
figure that setup timing depends on.

tt (tt models, 1.80 V, 25 C)
----------------------------

.. table:: Driven delay at tt (ps)

   =====  =============  ====  =======  =======  =====  =======  =====
   Input  Point          Edge  Cell     nand2_1  Ratio  and2b_1  Ratio
   =====  =============  ====  =======  =======  =====  =======  =====
   G      5 fF, 50 ps    rise  no edge  91.6     -      229.7    -
   G      5 fF, 50 ps    fall  no edge  98.1     -      212.1    -
   G      15 fF, 150 ps  rise  no edge  182.2    -      318.5    -
   G      15 fF, 150 ps  fall  no edge  192.4    -      289.9    -
   P      5 fF, 50 ps    rise  no edge  99.7     -      172.9    -
   P      5 fF, 50 ps    fall  no edge  102.1    -      178.2    -
   P      15 fF, 150 ps  rise  no edge  190.3    -      285.9    -
   P      15 fF, 150 ps  fall  no edge  196.0    -      232.6    -
   =====  =============  ====  =======  =======  =====  =======  =====

ss (ss models, 1.60 V, 100 C)
-----------------------------

.. table:: Driven delay at ss (ps)

   =====  =============  ====  =======  =======  =====  =======  =====
   Input  Point          Edge  Cell     nand2_1  Ratio  and2b_1  Ratio
   =====  =============  ====  =======  =======  =====  =======  =====
   G      5 fF, 50 ps    rise  no edge  129.0    -      377.5    -
   G      5 fF, 50 ps    fall  no edge  143.8    -      336.2    -
   G      15 fF, 150 ps  rise  no edge  261.8    -      509.3    -
   G      15 fF, 150 ps  fall  no edge  280.7    -      444.5    -
   P      5 fF, 50 ps    rise  no edge  140.1    -      269.9    -
   P      5 fF, 50 ps    fall  no edge  151.1    -      286.6    -
   P      15 fF, 150 ps  rise  no edge  273.1    -      422.4    -
   P      15 fF, 150 ps  fall  no edge  288.1    -      375.9    -
   =====  =============  ====  =======  =======  =====  =======  =====

No edge means that the output did not switch behind sky130_fd_sc_hd__inv_2, because a
driver could not pull its pin far enough against the cell. The table below gives, for each
such run, the switching pin's level before and after its edge and where the outputs
stayed. A side input sits behind a driver too, so a side input that its driver cannot hold
at its level stops the cell as well. gdi_f1_1 must not be driven by a cell as weak as
sky130_fd_sc_hd__inv_2.

======  =================  =============  ============  ===========
Corner  Input              Point          Pin (V)       Outputs (V)
======  =================  =============  ============  ===========
tt      G rising (P = 1)   5 fF, 50 ps    0.00 to 1.80  Y at 0.00
tt      G falling (P = 1)  5 fF, 50 ps    1.80 to 0.00  Y at 0.00
tt      G rising (P = 1)   15 fF, 150 ps  0.00 to 1.80  Y at 0.00
tt      G falling (P = 1)  15 fF, 150 ps  1.80 to 0.00  Y at 0.00
tt      P rising (G = 0)   5 fF, 50 ps    0.00 to 1.41  Y at 0.00
tt      P falling (G = 0)  5 fF, 50 ps    1.41 to 0.00  Y at 0.00
tt      P rising (G = 0)   15 fF, 150 ps  0.00 to 1.41  Y at 0.00
tt      P falling (G = 0)  15 fF, 150 ps  1.41 to 0.00  Y at 0.00
ss      G rising (P = 1)   5 fF, 50 ps    0.00 to 1.60  Y at 0.00
ss      G falling (P = 1)  5 fF, 50 ps    1.60 to 0.00  Y at 0.00
ss      G rising (P = 1)   15 fF, 150 ps  0.00 to 1.60  Y at 0.00
ss      G falling (P = 1)  15 fF, 150 ps  1.60 to 0.00  Y at 0.00
ss      P rising (G = 0)   5 fF, 50 ps    0.00 to 1.30  Y at 0.00
ss      P falling (G = 0)  5 fF, 50 ps    1.30 to 0.00  Y at 0.00
ss      P rising (G = 0)   15 fF, 150 ps  0.00 to 1.30  Y at 0.00
ss      P falling (G = 0)  15 fF, 150 ps  1.30 to 0.00  Y at 0.00
======  =================  =============  ============  ===========

Each cell's slowest state and output edge at each point are these.

======  =====  =============  =========  ============  =====  ============  =====
Corner  Input  Point          Cell (ps)  nand2_1 (ps)  Ratio  and2b_1 (ps)  Ratio
======  =====  =============  =========  ============  =====  ============  =====
tt      G      5 fF, 50 ps    no edge    98.1          -      229.7         -
tt      G      15 fF, 150 ps  no edge    192.4         -      318.5         -
tt      P      5 fF, 50 ps    no edge    102.1         -      178.2         -
tt      P      15 fF, 150 ps  no edge    196.0         -      285.9         -
ss      G      5 fF, 50 ps    no edge    143.8         -      377.5         -
ss      G      15 fF, 150 ps  no edge    280.7         -      509.3         -
ss      P      5 fF, 50 ps    no edge    151.1         -      286.6         -
ss      P      15 fF, 150 ps  no edge    288.1         -      422.4         -
======  =====  =============  =========  ============  =====  ============  =====

Switching energy
================

The switching energy of an input is the energy of one rising and one falling edge, summed
over the outputs, at 5 fF and 50 ps. As in the Liberty tables it is the supply charge
times VDD, less leakage and less the charge that the load took, times VDD, on the edge
that charges it. The target is at most 1.3 times each kit cell's (ibsplitvt design guide,
section "Sizing and comparison"). The charge that P takes from its driver is not in this
figure, because it comes from the driver's supply. It is in the pin capacitance, which the
driver's own tables charge. The second table adds it to each cell's figure as the rise
capacitance times VDD squared, with the kit cells' pins counted the same way.

======  =====  =========  ============  =====  ============  =====
Corner  Input  Cell (fJ)  nand2_1 (fJ)  Ratio  and2b_1 (fJ)  Ratio
======  =====  =========  ============  =====  ============  =====
tt      G      27.04      7.61          3.55   28.93         0.93
tt      P      26.76      10.19         2.63   20.63         1.30
ss      G      21.49      6.50          3.31   23.40         0.92
ss      P      21.08      8.47          2.49   16.68         1.26
======  =====  =========  ============  =====  ============  =====

======  =====  =====================  ============  =====  ============  =====
Corner  Input  Cell with driver (fJ)  nand2_1 (fJ)  Ratio  and2b_1 (fJ)  Ratio
======  =====  =====================  ============  =====  ============  =====
tt      P      130.62                 18.05         7.24   26.59         4.91
ss      P      103.82                 14.56         7.13   21.26         4.88
======  =====  =====================  ============  =====  ============  =====

Leakage
=======

Leakage is the DC operating point in every input state at gmin = 1e-15. Each state stands
beside the state of sky130_fd_sc_hd__nand2_1 and of sky130_fd_sc_hd__and2b_1 with the same
logical inputs.

======  =  =  =========  ============  =======  ============  ======
Corner  G  P  Cell (pW)  nand2_1 (pW)  Ratio    and2b_1 (pW)  Ratio
======  =  =  =========  ============  =======  ============  ======
tt      0  0  45.5       0.0210        2166.51  2.82          16.13
tt      0  1  91.1       0.208         437.99   8.38          10.88
tt      1  0  66.2       0.166         399.92   6.78          9.77
tt      1  1  159        5.42          29.35    6.83          23.31
ss      0  0  393        3.42          114.87   8.08          48.59
ss      0  1  772        6.55          117.75   11.4          67.84
ss      1  0  401        6.84          58.65    8.16          49.15
ss      1  1  1350       3.15          428.03   8.19          164.65
======  =  =  =========  ============  =======  ============  ======

The worst and the least state of each cell are these.

======  ========================  ==============  ==========  ==============  ==========
Corner  Cell                      Worst state     Worst (pW)  Least state     Least (pW)
======  ========================  ==============  ==========  ==============  ==========
tt      gdi_f1_1                  G = 1, P = 1    159         G = 0, P = 0    45.5
tt      sky130_fd_sc_hd__nand2_1  A = 1, B = 1    5.42        A = 0, B = 0    0.0210
tt      sky130_fd_sc_hd__and2b_1  A_N = 0, B = 1  8.38        A_N = 0, B = 0  2.82
ss      gdi_f1_1                  G = 1, P = 1    1350        G = 0, P = 0    393
ss      sky130_fd_sc_hd__nand2_1  A = 1, B = 0    6.84        A = 1, B = 1    3.15
ss      sky130_fd_sc_hd__and2b_1  A_N = 0, B = 1  11.4        A_N = 0, B = 0  8.08
======  ========================  ==============  ==========  ==============  ==========

Targets
=======

The targets are set at tt (ibsplitvt design guide, section "Sizing and comparison"). They
set no delay target for gdi_f1_1. Leakage is each cell's worst state, because this is a
pass-transistor cell. It is held against sky130_fd_sc_hd__nand2_1 and against
sky130_fd_sc_hd__and2b_1.

===================================  =====  ======  =======  ======  ============  ======
Figure                               Point  Cell    Kit      Ratio   Target        Result
===================================  =====  ======  =======  ======  ============  ======
Worst-state leakage against nand2_1  DC     159 pW  5.42 pW  29.350  at most 5.00  missed
Worst-state leakage against and2b_1  DC     159 pW  8.38 pW  18.990  at most 5.00  missed
===================================  =====  ======  =======  ======  ============  ======

Each figure above was taken in the case below.

===================================  =====  ============  ==============
Figure                               Point  gdi_f1_1      Kit
===================================  =====  ============  ==============
Worst-state leakage against nand2_1  DC     G = 1, P = 1  A = 1, B = 1
Worst-state leakage against and2b_1  DC     G = 1, P = 1  A_N = 0, B = 1
===================================  =====  ============  ==============
