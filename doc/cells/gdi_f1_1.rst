.. Written by ibsplitvt char (ibsplitvt/char/datasheet.py); do not edit

========
gdi_f1_1
========

gdi_f1_1 is an AND with one inverted input (``Y = !G & P``), built as a modified
gate-diffusion-input (GDI) F1 cell. Two inverters buffer P, first to PB and then to PS. G
gates an nfet with its source on VGND and two LVT pfet fingers, 0.42 um wide, with their
sources on PS, and every body is tied to its rail. While G is high the nfet pulls the node
N to VGND, and while G is low the pfets pass PS to N. A pfet passes a low only down to a
degraded level near its threshold, so an nfet gated by PB, P's complement, pulls N the
rest of the way to VGND while P is low. It is gated from the input's buffer, not from a
node after N, so it is no keeper and fights no driver. Two inverters, NB and then Y,
buffer N onto Y. G drives 1.26 um of gate and P 1.65 um, the first inverter of its buffer.

P is buffered because a P wired straight to the GDI pfets' sources is a diffusion input.
Before it was buffered, P fed those sources directly, and a half-keeper gated by the first
inverter's output held the node low. Behind the kit's inv_2 the keeper held P at 1.41 V at
tt, and Y never rose. Even without a keeper, an unbuffered P supplies the node's charge
through the pfets when G falls, which the ideal source on P in the Liberty tables does not
see, so a real driver on P would be slower than STA takes it. With P buffered, every pin
drives gates only, so the Liberty tables, made behind an ideal ramp, hold behind a real
driver as they do for any gate input. The Driven delay section gives the cell behind inv_2
and behind the weakest kit output.

Every figure of gdi_f1_1 below was made by ``ibsplitvt char sg1_nand2_1 sg2_nand2_1
ptl_xor2_1 tgmux2_1 gdi_f1_1 --corner tt --corner ss`` at commit 5083af7, on the netlist
that ``signoff extract`` writes, with the continuous models of the kit's combined library
(libs.tech/combined/continuous/sky130.lib.spice, the combined library without its discrete
devices). The kit cells sky130_fd_sc_hd__nand2_1 and sky130_fd_sc_hd__and2b_1 were
characterised the same way by ``ibsplitvt char --reference`` at commit f473b02, whose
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

======  =====  ====  ======  ====  ===========================  ===  ====  ====
Device  Drain  Gate  Source  Body  Model                        Vt   W     L
======  =====  ====  ======  ====  ===========================  ===  ====  ====
XMB     PB     P     VGND    VNB   sky130_fd_pr__nfet_01v8      HVT  0.65  0.15
XMBP    PB     P     VPWR    VPB   sky130_fd_pr__pfet_01v8_hvt  HVT  1.00  0.15
XMS0    PS     PB    VGND    VNB   sky130_fd_pr__nfet_01v8      HVT  0.65  0.15
XMS1    PS     PB    VGND    VNB   sky130_fd_pr__nfet_01v8      HVT  0.65  0.15
XMSP0   PS     PB    VPWR    VPB   sky130_fd_pr__pfet_01v8_hvt  HVT  1.00  0.15
XMSP1   PS     PB    VPWR    VPB   sky130_fd_pr__pfet_01v8_hvt  HVT  1.00  0.15
XMN     N      G     VGND    VNB   sky130_fd_pr__nfet_01v8      HVT  0.42  0.15
XMP0    N      G     PS      VPB   sky130_fd_pr__pfet_01v8      LVT  0.42  0.15
XMP1    N      G     PS      VPB   sky130_fd_pr__pfet_01v8      LVT  0.42  0.15
XMR     N      PB    VGND    VNB   sky130_fd_pr__nfet_01v8      HVT  0.42  0.15
XMI     NB     N     VGND    VNB   sky130_fd_pr__nfet_01v8      HVT  0.65  0.15
XMIP    NB     N     VPWR    VPB   sky130_fd_pr__pfet_01v8_hvt  HVT  1.00  0.15
XMO0    Y      NB    VGND    VNB   sky130_fd_pr__nfet_01v8      HVT  0.65  0.15
XMO1    Y      NB    VGND    VNB   sky130_fd_pr__nfet_01v8      HVT  0.65  0.15
XMOP0   Y      NB    VPWR    VPB   sky130_fd_pr__pfet_01v8_hvt  HVT  1.00  0.15
XMOP1   Y      NB    VPWR    VPB   sky130_fd_pr__pfet_01v8_hvt  HVT  1.00  0.15
======  =====  ====  ======  ====  ===========================  ===  ====  ====

Node levels
===========

With G low and P falling, the GDI pfets pull the node down only to a degraded low near
their threshold, raised further by their bodies on VPWR. The bench benches/gdi_levels.py
cuts every keeper, which is a device gated from a node after the GDI node with the GDI
node on one of its diffusion terminals. It samples the node 1 ns after P crosses 50%, and
gives the margin between the first inverter's switching point and that level, which must
be at least 0.2 V at every corner (ibsplitvt design guide, section "Sizing and
comparison"). gdi_f1_1 has no keeper, so nothing is cut. The restore gated by P's
complement is no keeper and stays in. The bench also gives the static supply current of
the complete cell in that state after 10 ns. ``ibsplitvt char`` runs the bench again with
``signoff sim`` on the layout netlist.

======  ==========  ======  ===================
Corner  Margin (V)  Result  Static current (nA)
======  ==========  ======  ===================
tt      0.792       met     0.00626
ss      0.730       met     0.0148
======  ==========  ======  ===================

Area
====

gdi_f1_1 covers 20.02 um2. sky130_fd_sc_hd__nand2_1 covers 3.75 um2, a ratio of 5.33.
sky130_fd_sc_hd__and2b_1 covers 7.51 um2, a ratio of 2.67. The target is at most 2.1 times
(ibsplitvt design guide, section "Sizing and comparison").

Pin capacitance
===============

Pin capacitance is charge over swing, the mean of the rising and the falling figure as in
the Liberty's capacitance attribute. The sizing rule is that each logical input is within
10% of the kit cell's pin, against sky130_fd_sc_hd__nand2_1.

======  ===  =========  ===========  ====  =====  ===========  ====  =====
Corner  Pin  Cell (fF)  nand2_1 pin  (fF)  Ratio  and2b_1 pin  (fF)  Ratio
======  ===  =========  ===========  ====  =====  ===========  ====  =====
tt      G    2.06       A            2.48  0.83   A_N          1.81  1.14
tt      P    2.49       B            2.41  1.03   B            1.83  1.36
ss      G    2.02       A            2.43  0.83   A_N          1.76  1.15
ss      P    2.44       B            2.36  1.03   B            1.78  1.37
======  ===  =========  ===========  ====  =====  ===========  ====  =====

These inputs are under it: G at tt (2.06 fF, 0.83 times A), G at ss (2.02 fF, 0.83 times
A). G drives only the GDI nfet and two LVT pfet fingers, 1.26 um of gate against the 1.65
um of nand2_1's A, and its line runs through both rows of the cell to reach them. The
pfets are set by the degraded low of N and by the rising delay from G, so G's load follows
from them.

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

   =====  ===============================================  ====  =====  =======  =====  =======  =====
   Input  Load                                             Edge  Cell   nand2_1  Ratio  and2b_1  Ratio
   =====  ===============================================  ====  =====  =======  =====  =======  =====
   G      1 fF                                             rise  144.2  49.6     2.91   186.4    0.77
   G      1 fF                                             fall  134.4  37.8     3.55   155.2    0.87
   G      5 fF                                             rise  161.4  80.5     2.00   220.3    0.73
   G      5 fF                                             fall  147.7  60.5     2.44   178.5    0.83
   G      20 fF                                            rise  218.6  192.8    1.13   333.3    0.66
   G      20 fF                                            fall  179.7  141.5    1.27   236.5    0.76
   G      fo4 (8.26 fF, nand2_1 9.93 fF, and2b_1 7.22 fF)  rise  174.2  117.8    1.48   237.5    0.73
   G      fo4 (8.26 fF, nand2_1 9.93 fF, and2b_1 7.22 fF)  fall  155.9  87.3     1.79   188.6    0.83
   G      15 fF at 150 ps                                  rise  238.7  200.9    1.19   342.3    0.70
   G      15 fF at 150 ps                                  fall  201.7  149.7    1.35   242.7    0.83
   P      1 fF                                             rise  212.5  58.9     3.61   104.5    2.03
   P      1 fF                                             fall  228.8  40.9     5.60   145.0    1.58
   P      5 fF                                             rise  229.7  89.5     2.57   138.3    1.66
   P      5 fF                                             fall  242.0  63.2     3.83   168.7    1.43
   P      20 fF                                            rise  286.9  201.0    1.43   251.2    1.14
   P      20 fF                                            fall  274.0  144.1    1.90   227.2    1.21
   P      fo4 (9.95 fF, nand2_1 9.65 fF, and2b_1 7.32 fF)  rise  248.9  124.3    2.00   156.3    1.59
   P      fo4 (9.95 fF, nand2_1 9.65 fF, and2b_1 7.32 fF)  fall  254.0  88.5     2.87   179.3    1.42
   P      15 fF at 150 ps                                  rise  301.1  210.1    1.43   239.0    1.26
   P      15 fF at 150 ps                                  fall  310.5  146.9    2.11   255.3    1.22
   =====  ===============================================  ====  =====  =======  =====  =======  =====

.. table:: Output slew at tt (ps)

   =====  ===============================================  ====  =====  =======  =====  =======  =====
   Input  Load                                             Edge  Cell   nand2_1  Ratio  and2b_1  Ratio
   =====  ===============================================  ====  =====  =======  =====  =======  =====
   G      1 fF                                             rise  19.4   30.3     0.64   32.6     0.60
   G      1 fF                                             fall  17.2   24.4     0.70   25.7     0.67
   G      5 fF                                             rise  38.9   71.1     0.55   72.1     0.54
   G      5 fF                                             fall  26.4   49.8     0.53   43.2     0.61
   G      20 fF                                            rise  116.1  228.5    0.51   226.6    0.51
   G      20 fF                                            fall  56.2   156.8    0.36   102.0    0.55
   G      fo4 (8.26 fF, nand2_1 9.93 fF, and2b_1 7.22 fF)  rise  55.3   122.9    0.45   94.4     0.59
   G      fo4 (8.26 fF, nand2_1 9.93 fF, and2b_1 7.22 fF)  fall  33.1   84.8     0.39   52.2     0.63
   G      15 fF at 150 ps                                  rise  90.1   176.1    0.51   174.6    0.52
   G      15 fF at 150 ps                                  fall  46.4   125.9    0.37   82.5     0.56
   P      1 fF                                             rise  19.4   37.0     0.53   32.1     0.60
   P      1 fF                                             fall  17.2   22.5     0.77   27.1     0.64
   P      5 fF                                             rise  38.9   79.0     0.49   71.8     0.54
   P      5 fF                                             fall  26.4   49.6     0.53   44.4     0.60
   P      20 fF                                            rise  116.1  236.6    0.49   226.6    0.51
   P      20 fF                                            fall  56.2   156.8    0.36   102.8    0.55
   P      fo4 (9.95 fF, nand2_1 9.65 fF, and2b_1 7.32 fF)  rise  64.0   127.9    0.50   95.3     0.67
   P      fo4 (9.95 fF, nand2_1 9.65 fF, and2b_1 7.32 fF)  fall  36.5   82.8     0.44   53.6     0.68
   P      15 fF at 150 ps                                  rise  90.1   184.1    0.49   174.5    0.52
   P      15 fF at 150 ps                                  fall  46.4   123.9    0.37   83.4     0.56
   =====  ===============================================  ====  =====  =======  =====  =======  =====

ss (ss models, 1.60 V, 100 C)
-----------------------------

.. table:: Delay at ss (ps)

   =====  ===============================================  ====  =====  =======  =====  =======  =====
   Input  Load                                             Edge  Cell   nand2_1  Ratio  and2b_1  Ratio
   =====  ===============================================  ====  =====  =======  =====  =======  =====
   G      1 fF                                             rise  211.7  63.5     3.34   306.8    0.69
   G      1 fF                                             fall  205.4  54.5     3.77   254.3    0.81
   G      5 fF                                             rise  236.3  106.4    2.22   355.8    0.66
   G      5 fF                                             fall  224.5  91.4     2.46   289.8    0.77
   G      20 fF                                            rise  315.8  260.9    1.21   513.3    0.62
   G      20 fF                                            fall  271.8  225.4    1.21   378.4    0.72
   G      fo4 (8.07 fF, nand2_1 9.73 fF, and2b_1 7.04 fF)  rise  253.1  155.5    1.63   378.1    0.67
   G      fo4 (8.07 fF, nand2_1 9.73 fF, and2b_1 7.04 fF)  fall  235.8  133.9    1.76   304.0    0.78
   G      15 fF at 150 ps                                  rise  329.6  258.4    1.28   510.5    0.65
   G      15 fF at 150 ps                                  fall  299.7  219.6    1.37   390.4    0.77
   P      1 fF                                             rise  319.8  75.9     4.21   175.2    1.83
   P      1 fF                                             fall  341.9  61.4     5.57   229.7    1.49
   P      5 fF                                             rise  344.3  118.3    2.91   224.2    1.54
   P      5 fF                                             fall  361.0  98.0     3.68   265.6    1.36
   P      20 fF                                            rise  423.8  272.4    1.56   381.6    1.11
   P      20 fF                                            fall  408.4  231.6    1.76   354.9    1.15
   P      fo4 (9.74 fF, nand2_1 9.46 fF, and2b_1 7.13 fF)  rise  370.1  164.3    2.25   247.6    1.49
   P      fo4 (9.74 fF, nand2_1 9.46 fF, and2b_1 7.13 fF)  fall  378.0  137.8    2.74   280.6    1.35
   P      15 fF at 150 ps                                  rise  439.1  270.7    1.62   363.6    1.21
   P      15 fF at 150 ps                                  fall  442.9  221.1    2.00   376.6    1.18
   =====  ===============================================  ====  =====  =======  =====  =======  =====

.. table:: Output slew at ss (ps)

   =====  ===============================================  ====  =====  =======  =====  =======  =====
   Input  Load                                             Edge  Cell   nand2_1  Ratio  and2b_1  Ratio
   =====  ===============================================  ====  =====  =======  =====  =======  =====
   G      1 fF                                             rise  28.5   41.4     0.69   49.8     0.57
   G      1 fF                                             fall  24.7   35.9     0.69   40.5     0.61
   G      5 fF                                             rise  55.3   98.7     0.56   103.5    0.53
   G      5 fF                                             fall  38.7   83.2     0.46   67.4     0.57
   G      20 fF                                            rise  160.4  313.5    0.51   312.9    0.51
   G      20 fF                                            fall  84.7   261.2    0.32   158.2    0.54
   G      fo4 (8.07 fF, nand2_1 9.73 fF, and2b_1 7.04 fF)  rise  76.3   166.4    0.46   131.2    0.58
   G      fo4 (8.07 fF, nand2_1 9.73 fF, and2b_1 7.04 fF)  fall  48.4   139.4    0.35   80.1     0.60
   G      15 fF at 150 ps                                  rise  124.9  241.9    0.52   242.2    0.52
   G      15 fF at 150 ps                                  fall  69.6   201.9    0.34   128.0    0.54
   P      1 fF                                             rise  28.5   51.4     0.56   49.3     0.58
   P      1 fF                                             fall  24.7   35.8     0.69   41.6     0.59
   P      5 fF                                             rise  55.3   108.9    0.51   103.2    0.54
   P      5 fF                                             fall  38.7   83.2     0.47   68.6     0.56
   P      20 fF                                            rise  160.4  324.2    0.49   312.9    0.51
   P      20 fF                                            fall  84.7   261.2    0.32   159.2    0.53
   P      fo4 (9.74 fF, nand2_1 9.46 fF, and2b_1 7.13 fF)  rise  88.0   172.9    0.51   132.2    0.67
   P      fo4 (9.74 fF, nand2_1 9.46 fF, and2b_1 7.13 fF)  fall  53.6   136.1    0.39   81.8     0.66
   P      15 fF at 150 ps                                  rise  124.9  252.5    0.49   242.0    0.52
   P      15 fF at 150 ps                                  fall  69.6   201.9    0.34   129.1    0.54
   =====  ===============================================  ====  =====  =======  =====  =======  =====

Driven delay
============

In the tables above an ideal ramp drives each input, so a heavier input costs its driver
nothing. Here each input of gdi_f1_1 and of sky130_fd_sc_hd__nand2_1 and of
sky130_fd_sc_hd__and2b_1 is driven by the same kit cell, one driver at a time, which is
fed by an ideal ramp, and the delay is taken from the driver's input to the cell's output.
A heavier input slows the driver's edge, and that time is part of the figure, so the cells
are compared as a block sees them at equal drive. The points are 5 fF with a 50 ps ramp
into the driver, and the block point, 15 fF with a 150 ps ramp. The other inputs sit
behind drivers of their own, held at the levels of each sensitising state. Each driver has
a supply of its own, so that the cell's figures stay its own. The first driver is
sky130_fd_sc_hd__inv_2, a small inverter of the kit. The second driver is
sky130_fd_sc_hd__a2111oi_0's Y, switched from B1 with A1 = 0, A2 = 0, C1 = 0 and D1 = 0.
It is the weakest rising output that the flow may place. Its tt Liberty gives it the
greatest slope of a cell_rise table against load, 45.2 kohm, of every kit cell outside the
sky130hd platform's DONT_USE_CELLS, so a cell must switch behind it wherever it is placed.
Its other inputs are held on its own supply. The last table gives, for each input and
driver, each cell's slowest state and output edge at each point, which is the figure that
setup timing depends on.

tt (tt models, 1.80 V, 25 C)
----------------------------

.. table:: Driven delay behind inv_2 at tt (ps)

   =====  =============  ====  =====  =======  =====  =======  =====
   Input  Point          Edge  Cell   nand2_1  Ratio  and2b_1  Ratio
   =====  =============  ====  =====  =======  =====  =======  =====
   G      5 fF, 50 ps    rise  172.7  91.6     1.89   229.7    0.75
   G      5 fF, 50 ps    fall  183.5  98.1     1.87   212.1    0.87
   G      15 fF, 150 ps  rise  224.5  182.2    1.23   318.5    0.70
   G      15 fF, 150 ps  fall  245.3  192.4    1.28   289.9    0.85
   P      5 fF, 50 ps    rise  267.9  99.7     2.69   172.9    1.55
   P      5 fF, 50 ps    fall  252.5  102.1    2.47   178.2    1.42
   P      15 fF, 150 ps  rise  346.9  190.3    1.82   285.9    1.21
   P      15 fF, 150 ps  fall  290.7  196.0    1.48   232.6    1.25
   =====  =============  ====  =====  =======  =====  =======  =====

.. table:: Driven delay behind a2111oi_0 at tt (ps)

   =====  =============  ====  =====  =======  =====  =======  =====
   Input  Point          Edge  Cell   nand2_1  Ratio  and2b_1  Ratio
   =====  =============  ====  =====  =======  =====  =======  =====
   G      5 fF, 50 ps    rise  206.8  129.5    1.60   264.3    0.78
   G      5 fF, 50 ps    fall  470.3  393.9    1.19   465.9    1.01
   G      15 fF, 150 ps  rise  280.0  241.1    1.16   374.7    0.75
   G      15 fF, 150 ps  fall  527.5  510.6    1.03   541.1    0.97
   P      5 fF, 50 ps    rise  576.5  137.7    4.19   436.4    1.32
   P      5 fF, 50 ps    fall  290.6  397.3    0.73   213.9    1.36
   P      15 fF, 150 ps  rise  649.4  249.1    2.61   547.5    1.19
   P      15 fF, 150 ps  fall  349.1  506.4    0.69   289.4    1.21
   =====  =============  ====  =====  =======  =====  =======  =====

ss (ss models, 1.60 V, 100 C)
-----------------------------

.. table:: Driven delay behind inv_2 at ss (ps)

   =====  =============  ====  =====  =======  =====  =======  =====
   Input  Point          Edge  Cell   nand2_1  Ratio  and2b_1  Ratio
   =====  =============  ====  =====  =======  =====  =======  =====
   G      5 fF, 50 ps    rise  259.4  129.0    2.01   377.5    0.69
   G      5 fF, 50 ps    fall  274.8  143.8    1.91   336.2    0.82
   G      15 fF, 150 ps  rise  339.3  261.8    1.30   509.3    0.67
   G      15 fF, 150 ps  fall  355.2  280.7    1.27   444.5    0.80
   P      5 fF, 50 ps    rise  398.3  140.1    2.84   269.9    1.48
   P      5 fF, 50 ps    fall  383.3  151.1    2.54   286.6    1.34
   P      15 fF, 150 ps  rise  499.6  273.1    1.83   422.4    1.18
   P      15 fF, 150 ps  fall  445.8  288.1    1.55   375.9    1.19
   =====  =============  ====  =====  =======  =====  =======  =====

.. table:: Driven delay behind a2111oi_0 at ss (ps)

   =====  =============  ====  =====  =======  =====  =======  =====
   Input  Point          Edge  Cell   nand2_1  Ratio  and2b_1  Ratio
   =====  =============  ====  =====  =======  =====  =======  =====
   G      5 fF, 50 ps    rise  316.5  196.1    1.61   437.8    0.72
   G      5 fF, 50 ps    fall  760.1  630.1    1.21   769.8    0.99
   G      15 fF, 150 ps  rise  413.8  344.9    1.20   587.1    0.70
   G      15 fF, 150 ps  fall  830.9  798.1    1.04   869.2    0.96
   P      5 fF, 50 ps    rise  905.2  207.8    4.36   714.7    1.27
   P      5 fF, 50 ps    fall  450.7  634.1    0.71   349.7    1.29
   P      15 fF, 150 ps  rise  996.1  356.2    2.80   859.5    1.16
   P      15 fF, 150 ps  fall  527.6  790.7    0.67   455.2    1.16
   =====  =============  ====  =====  =======  =====  =======  =====

Each cell's slowest state and output edge at each point are these.

======  =========  =====  =============  =========  ============  =====  ============  =====
Corner  Driver     Input  Point          Cell (ps)  nand2_1 (ps)  Ratio  and2b_1 (ps)  Ratio
======  =========  =====  =============  =========  ============  =====  ============  =====
tt      inv_2      G      5 fF, 50 ps    183.5      98.1          1.871  229.7         0.799
tt      inv_2      G      15 fF, 150 ps  245.3      192.4         1.275  318.5         0.770
tt      inv_2      P      5 fF, 50 ps    267.9      102.1         2.624  178.2         1.504
tt      inv_2      P      15 fF, 150 ps  346.9      196.0         1.770  285.9         1.213
tt      a2111oi_0  G      5 fF, 50 ps    470.3      393.9         1.194  465.9         1.009
tt      a2111oi_0  G      15 fF, 150 ps  527.5      510.6         1.033  541.1         0.975
tt      a2111oi_0  P      5 fF, 50 ps    576.5      397.3         1.451  436.4         1.321
tt      a2111oi_0  P      15 fF, 150 ps  649.4      506.4         1.282  547.5         1.186
ss      inv_2      G      5 fF, 50 ps    274.8      143.8         1.911  377.5         0.728
ss      inv_2      G      15 fF, 150 ps  355.2      280.7         1.265  509.3         0.697
ss      inv_2      P      5 fF, 50 ps    398.3      151.1         2.636  286.6         1.390
ss      inv_2      P      15 fF, 150 ps  499.6      288.1         1.734  422.4         1.183
ss      a2111oi_0  G      5 fF, 50 ps    760.1      630.1         1.206  769.8         0.987
ss      a2111oi_0  G      15 fF, 150 ps  830.9      798.1         1.041  869.2         0.956
ss      a2111oi_0  P      5 fF, 50 ps    905.2      634.1         1.427  714.7         1.266
ss      a2111oi_0  P      15 fF, 150 ps  996.1      790.7         1.260  859.5         1.159
======  =========  =====  =============  =========  ============  =====  ============  =====

Switching energy
================

The switching energy of an input is the energy of one rising and one falling edge, summed
over the outputs, at 5 fF and 50 ps. As in the Liberty tables it is the supply charge
times VDD, less leakage and less the charge that the load took, times VDD, on the edge
that charges it. The target is at most 1.3 times sky130_fd_sc_hd__and2b_1's (ibsplitvt
design guide, section "Sizing and comparison").

======  =====  =========  ============  =====  ============  =====
Corner  Input  Cell (fJ)  nand2_1 (fJ)  Ratio  and2b_1 (fJ)  Ratio
======  =====  =========  ============  =====  ============  =====
tt      G      45.61      7.61          5.99   28.93         1.58
tt      P      83.58      10.19         8.20   20.63         4.05
ss      G      36.75      6.50          5.66   23.40         1.57
ss      P      67.21      8.47          7.93   16.68         4.03
======  =====  =========  ============  =====  ============  =====

Leakage
=======

Leakage is the DC operating point in every input state at gmin = 1e-15. Each state stands
beside the state of sky130_fd_sc_hd__nand2_1 and of sky130_fd_sc_hd__and2b_1 with the same
logical inputs.

======  =  =  =========  ============  ======  ============  =====
Corner  G  P  Cell (pW)  nand2_1 (pW)  Ratio   and2b_1 (pW)  Ratio
======  =  =  =========  ============  ======  ============  =====
tt      0  0  11.3       0.0210        536.77  2.82          4.00
tt      0  1  6.37       0.208         30.60   8.38          0.76
tt      1  0  19.6       0.166         118.13  6.78          2.89
tt      1  1  54.2       5.42          10.00   6.83          7.94
ss      0  0  23.5       3.42          6.87    8.08          2.91
ss      0  1  30.1       6.55          4.59    11.4          2.64
ss      1  0  26.9       6.84          3.93    8.16          3.29
ss      1  1  411        3.15          130.36  8.19          50.15
======  =  =  =========  ============  ======  ============  =====

The worst and the least state of each cell are these.

======  ========================  ==============  ==========  ==============  ==========
Corner  Cell                      Worst state     Worst (pW)  Least state     Least (pW)
======  ========================  ==============  ==========  ==============  ==========
tt      gdi_f1_1                  G = 1, P = 1    54.2        G = 0, P = 1    6.37
tt      sky130_fd_sc_hd__nand2_1  A = 1, B = 1    5.42        A = 0, B = 0    0.0210
tt      sky130_fd_sc_hd__and2b_1  A_N = 0, B = 1  8.38        A_N = 0, B = 0  2.82
ss      gdi_f1_1                  G = 1, P = 1    411         G = 0, P = 0    23.5
ss      sky130_fd_sc_hd__nand2_1  A = 1, B = 0    6.84        A = 1, B = 1    3.15
ss      sky130_fd_sc_hd__and2b_1  A_N = 0, B = 1  11.4        A_N = 0, B = 0  8.08
======  ========================  ==============  ==========  ==============  ==========

Targets
=======

The targets are set at tt (ibsplitvt design guide, section "Sizing and comparison"). They
are held against sky130_fd_sc_hd__and2b_1, the kit cell of the same function. Delays are
taken from G and from P against sky130_fd_sc_hd__and2b_1 from A_N and from B, with an
ideal ramp as in the Liberty tables, which is the figure that STA uses. Each delay target
holds at both points, 5 fF with a 50 ps input slew and the block point, 15 fF with 150 ps.
Where an input has more than one sensitising state, each cell's slower state is taken, as
STA takes it for setup. A target on the slower delay also takes each cell's slower output
edge. Each delay target of gdi_f1_1 also holds behind inv_2 at the same two points, from
the Driven delay section, and a point at which either cell gives no edge misses it. The
energy of each input is that of the Switching energy section, one rising and one falling
edge at 5 fF, and must be at most 1.3 times the kit cell's. Leakage is each cell's worst
state, because this is a pass-transistor cell.

===================  ===========================  ========  ========  =====  ============  ======
Figure               Point                        Cell      Kit       Ratio  Target        Result
===================  ===========================  ========  ========  =====  ============  ======
Slower delay from G  5 fF, 50 ps                  161.4 ps  220.3 ps  0.733  at most 0.85  met
Slower delay from G  5 fF, 50 ps, behind inv_2    183.5 ps  229.7 ps  0.799  at most 0.85  met
Slower delay from G  15 fF, 150 ps                238.7 ps  342.3 ps  0.697  at most 0.85  met
Slower delay from G  15 fF, 150 ps, behind inv_2  245.3 ps  318.5 ps  0.770  at most 0.85  met
Slower delay from P  5 fF, 50 ps                  242.0 ps  168.7 ps  1.435  at most 1.30  missed
Slower delay from P  5 fF, 50 ps, behind inv_2    267.9 ps  178.2 ps  1.504  at most 1.30  missed
Slower delay from P  15 fF, 150 ps                310.5 ps  255.3 ps  1.216  at most 1.30  met
Slower delay from P  15 fF, 150 ps, behind inv_2  346.9 ps  285.9 ps  1.213  at most 1.30  met
Energy of G          5 fF, 50 ps                  45.61 fJ  28.93 fJ  1.577  at most 1.30  missed
Energy of P          5 fF, 50 ps                  83.58 fJ  20.63 fJ  4.051  at most 1.30  missed
Worst-state leakage  DC                           54.2 pW   8.38 pW   6.471  at most 5.00  missed
===================  ===========================  ========  ========  =====  ============  ======

Each figure above was taken in the case below.

===================  ===========================  ============  ========================
Figure               Point                        gdi_f1_1      sky130_fd_sc_hd__and2b_1
===================  ===========================  ============  ========================
Slower delay from G  5 fF, 50 ps                  Y rising      X rising
Slower delay from G  5 fF, 50 ps, behind inv_2    Y falling     X rising
Slower delay from G  15 fF, 150 ps                Y rising      X rising
Slower delay from G  15 fF, 150 ps, behind inv_2  Y falling     X rising
Slower delay from P  5 fF, 50 ps                  Y falling     X falling
Slower delay from P  5 fF, 50 ps, behind inv_2    Y rising      X falling
Slower delay from P  15 fF, 150 ps                Y falling     X falling
Slower delay from P  15 fF, 150 ps, behind inv_2  Y rising      X rising
Worst-state leakage  DC                           G = 1, P = 1  A_N = 0, B = 1
===================  ===========================  ============  ========================
