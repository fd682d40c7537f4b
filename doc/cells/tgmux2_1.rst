.. Written by ibsplitvt char (ibsplitvt/char/datasheet.py); do not edit

========
tgmux2_1
========

tgmux2_1 is a two-input multiplexer (``X = S ? A1 : A0``) built from transmission gates.
Inverters of the kit's HVT pair make A0N, A1N and SN, so that every input pin drives gates
only. Two transmission gates, each an LVT nfet beside an HVT pfet, pass A0N to the node M
while S is low and A1N while S is high. An output inverter of two LVT nfets and two HVT
pfets restores X from M.

Every figure of tgmux2_1 below was made by ``ibsplitvt char sg1_nand2_1 sg2_nand2_1
ptl_xor2_1 tgmux2_1 gdi_f1_1 --corner tt --corner ss`` at commit 5083af7, on the netlist
that ``signoff extract`` writes, with the continuous models of the kit's combined library
(libs.tech/combined/continuous/sky130.lib.spice, the combined library without its discrete
devices). The kit cell sky130_fd_sc_hd__mux2_1 was characterised the same way by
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

The cell has the devices of cells/tgmux2_1.cdl listed below. Widths and lengths are in um.

======  =====  ====  ======  ====  ===========================  ===  ====  ====
Device  Drain  Gate  Source  Body  Model                        Vt   W     L
======  =====  ====  ======  ====  ===========================  ===  ====  ====
XMNA0   A0N    A0    VGND    VNB   sky130_fd_pr__nfet_01v8      HVT  0.42  0.15
XMPA0   A0N    A0    VPWR    VPB   sky130_fd_pr__pfet_01v8_hvt  HVT  0.63  0.15
XMNA1   A1N    A1    VGND    VNB   sky130_fd_pr__nfet_01v8      HVT  0.42  0.15
XMPA1   A1N    A1    VPWR    VPB   sky130_fd_pr__pfet_01v8_hvt  HVT  0.63  0.15
XMNS    SN     S     VGND    VNB   sky130_fd_pr__nfet_01v8      HVT  0.42  0.15
XMPS    SN     S     VPWR    VPB   sky130_fd_pr__pfet_01v8_hvt  HVT  0.63  0.15
XMT0N   M      SN    A0N     VNB   sky130_fd_pr__nfet_01v8_lvt  LVT  0.42  0.15
XMT0P   M      S     A0N     VPB   sky130_fd_pr__pfet_01v8_hvt  HVT  0.42  0.15
XMT1N   M      S     A1N     VNB   sky130_fd_pr__nfet_01v8_lvt  LVT  0.42  0.15
XMT1P   M      SN    A1N     VPB   sky130_fd_pr__pfet_01v8_hvt  HVT  0.42  0.15
XMNO0   X      M     VGND    VNB   sky130_fd_pr__nfet_01v8_lvt  LVT  0.42  0.15
XMNO1   X      M     VGND    VNB   sky130_fd_pr__nfet_01v8_lvt  LVT  0.42  0.15
XMPO0   X      M     VPWR    VPB   sky130_fd_pr__pfet_01v8_hvt  HVT  0.42  0.15
XMPO1   X      M     VPWR    VPB   sky130_fd_pr__pfet_01v8_hvt  HVT  0.42  0.15
======  =====  ====  ======  ====  ===========================  ===  ====  ====

Threshold choices
=================

Each device group below has the threshold that a schematic study gave it. The study turns
one group at a time to the other threshold and measures the slower edge from A0 and from S
at 5 fF and 50 ps, and the worst leakage state, at tt. A pfet_01v8 is drawn only as 0.42
um fingers, so a wider HVT pfet is set against one LVT finger. The table gives how much
the group's LVT version shortens each slower edge, and how many times its worst state
leaks against the HVT version. The figures come from ``python3 -m
ibsplitvt.char.thresholds`` on the schematic with 0.5 fF on each internal net, not from
the extracted netlist, and ``ibsplitvt char`` runs it again each time.

=======================  ===========  =====  =============  ============  ===========  ================================================================================================================================================
Group                    Devices      Drawn  LVT speeds A0  LVT speeds S  LVT leakage  Reason
=======================  ===========  =====  =============  ============  ===========  ================================================================================================================================================
input inverter nfets     XMNA0 XMNA1  HVT    +0.7%          +1.4%         1.08         They only leak, because neither slower edge waits for A0N or A1N to fall.
input inverter pfets     XMPA0 XMPA1  HVT    -3.4%          +0.1%         3.13         A0N rising sets the slower edge from A0. The 0.63 um HVT pfet is faster than the one 0.42 um LVT finger that an LVT pfet may be, and leaks less.
S inverter nfet          XMNS         HVT    +0.0%          +0.6%         1.00         It only leaks.
S inverter pfet          XMPS         HVT    +0.5%          -0.4%         2.07         The one 0.42 um LVT finger is no faster than the 0.63 um HVT pfet, and leaks more.
transmission-gate nfets  XMT0N XMT1N  LVT    +8.8%          +5.2%         1.00         They pass M on both slower edges, at no cost in the worst state.
transmission-gate pfets  XMT0P XMT1P  HVT    +2.2%          +1.4%         1.99         They only leak, because the LVT nfets already carry the slower edges.
output nfets             XMNO0 XMNO1  LVT    +11.5%         +1.5%         1.00         They pull X down on the slower edge from A0, at no cost in the worst state.
output pfets             XMPO0 XMPO1  HVT    -0.5%          +10.8%        2.98         They speed only the slower edge from S, which meets its target without them, at close to three times the worst state.
=======================  ===========  =====  =============  ============  ===========  ================================================================================================================================================

Area
====

tgmux2_1 covers 22.52 um2 and sky130_fd_sc_hd__mux2_1 11.26 um2, a ratio of 2.00. The
target is at most 2.1 times (ibsplitvt design guide, section "Sizing and comparison").

Pin capacitance
===============

Pin capacitance is charge over swing, the mean of the rising and the falling figure as in
the Liberty's capacitance attribute. The sizing rule is that each logical input is within
10% of the kit cell's pin.

======  ===  =========  =======  ========  =====
Corner  Pin  Cell (fF)  Kit pin  Kit (fF)  Ratio
======  ===  =========  =======  ========  =====
tt      A0   1.67       A0       1.80      0.93
tt      A1   1.67       A1       2.18      0.77
tt      S    3.26       S        4.11      0.79
ss      A0   1.62       A0       1.75      0.93
ss      A1   1.63       A1       2.14      0.76
ss      S    3.17       S        4.02      0.79
======  ===  =========  =======  ========  =====

These inputs are under it: A1 at tt (1.67 fF, 0.77 times A1), S at tt (3.26 fF, 0.79 times
S), A1 at ss (1.63 fF, 0.76 times A1), S at ss (3.17 fF, 0.79 times S). A1 has the same
inverter as A0, so that both data inputs load their drivers alike, while mux2_1's own A1
is about 0.4 fF above its A0. S drives 1.89 um of gate, more than the 1.68 um of mux2_1's
S, but through shorter wiring and without the Miller charge of mux2_1's stacked devices.
Widening the S inverter or the gates to reach the figure would add energy, and the slower
edge from S already meets its target.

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

   ==================  ============================  ====  =====  =====  =====
   Input               Load                          Edge  Cell   Kit    Ratio
   ==================  ============================  ====  =====  =====  =====
   A0 (A1 = 0, S = 0)  1 fF                          rise  118.4  114.4  1.04
   A0 (A1 = 0, S = 0)  1 fF                          fall  135.8  239.7  0.57
   A0 (A1 = 0, S = 0)  5 fF                          rise  158.6  149.0  1.06
   A0 (A1 = 0, S = 0)  5 fF                          fall  165.8  277.9  0.60
   A0 (A1 = 0, S = 0)  20 fF                         rise  293.0  262.4  1.12
   A0 (A1 = 0, S = 0)  20 fF                         fall  226.7  366.2  0.62
   A0 (A1 = 0, S = 0)  fo4 (6.67 fF, kit 7.20 fF)    rise  174.1  166.2  1.05
   A0 (A1 = 0, S = 0)  fo4 (6.67 fF, kit 7.20 fF)    fall  175.0  294.4  0.59
   A0 (A1 = 0, S = 0)  15 fF at 150 ps               rise  281.3  259.6  1.08
   A0 (A1 = 0, S = 0)  15 fF at 150 ps               fall  255.6  379.5  0.67
   A0 (A1 = 1, S = 0)  1 fF                          rise  118.4  114.1  1.04
   A0 (A1 = 1, S = 0)  1 fF                          fall  135.8  275.6  0.49
   A0 (A1 = 1, S = 0)  5 fF                          rise  158.6  150.4  1.05
   A0 (A1 = 1, S = 0)  5 fF                          fall  165.8  311.9  0.53
   A0 (A1 = 1, S = 0)  20 fF                         rise  293.0  264.5  1.11
   A0 (A1 = 1, S = 0)  20 fF                         fall  226.7  391.9  0.58
   A0 (A1 = 1, S = 0)  fo4 (6.67 fF, kit 7.20 fF)    rise  174.1  167.9  1.04
   A0 (A1 = 1, S = 0)  fo4 (6.67 fF, kit 7.20 fF)    fall  175.0  326.7  0.54
   A0 (A1 = 1, S = 0)  15 fF at 150 ps               rise  281.3  261.3  1.08
   A0 (A1 = 1, S = 0)  15 fF at 150 ps               fall  255.6  406.7  0.63
   A1 (A0 = 0, S = 1)  1 fF                          rise  117.5  116.9  1.01
   A1 (A0 = 0, S = 1)  1 fF                          fall  140.5  246.4  0.57
   A1 (A0 = 0, S = 1)  5 fF                          rise  157.8  151.5  1.04
   A1 (A0 = 0, S = 1)  5 fF                          fall  170.9  284.6  0.60
   A1 (A0 = 0, S = 1)  20 fF                         rise  292.2  264.9  1.10
   A1 (A0 = 0, S = 1)  20 fF                         fall  232.0  373.7  0.62
   A1 (A0 = 0, S = 1)  fo4 (6.68 fF, kit 8.74 fF)    rise  173.3  180.5  0.96
   A1 (A0 = 0, S = 1)  fo4 (6.68 fF, kit 8.74 fF)    fall  180.2  311.7  0.58
   A1 (A0 = 0, S = 1)  15 fF at 150 ps               rise  281.6  262.1  1.07
   A1 (A0 = 0, S = 1)  15 fF at 150 ps               fall  260.8  385.6  0.68
   A1 (A0 = 1, S = 1)  1 fF                          rise  117.6  116.5  1.01
   A1 (A0 = 1, S = 1)  1 fF                          fall  140.5  283.6  0.50
   A1 (A0 = 1, S = 1)  5 fF                          rise  157.8  152.8  1.03
   A1 (A0 = 1, S = 1)  5 fF                          fall  171.0  319.9  0.53
   A1 (A0 = 1, S = 1)  20 fF                         rise  292.2  266.9  1.09
   A1 (A0 = 1, S = 1)  20 fF                         fall  232.0  399.9  0.58
   A1 (A0 = 1, S = 1)  fo4 (6.68 fF, kit 8.74 fF)    rise  173.3  182.3  0.95
   A1 (A0 = 1, S = 1)  fo4 (6.68 fF, kit 8.74 fF)    fall  180.3  344.1  0.52
   A1 (A0 = 1, S = 1)  15 fF at 150 ps               rise  281.6  263.6  1.07
   A1 (A0 = 1, S = 1)  15 fF at 150 ps               fall  260.8  413.5  0.63
   S (A0 = 0, A1 = 1)  1 fF                          rise  90.5   121.2  0.75
   S (A0 = 0, A1 = 1)  1 fF                          fall  125.4  303.4  0.41
   S (A0 = 0, A1 = 1)  5 fF                          rise  130.8  155.8  0.84
   S (A0 = 0, A1 = 1)  5 fF                          fall  152.6  339.7  0.45
   S (A0 = 0, A1 = 1)  20 fF                         rise  265.3  269.3  0.99
   S (A0 = 0, A1 = 1)  20 fF                         fall  210.8  419.7  0.50
   S (A0 = 0, A1 = 1)  fo4 (13.03 fF, kit 16.45 fF)  rise  203.5  242.9  0.84
   S (A0 = 0, A1 = 1)  fo4 (13.03 fF, kit 16.45 fF)  fall  187.4  403.7  0.46
   S (A0 = 0, A1 = 1)  15 fF at 150 ps               rise  244.3  260.1  0.94
   S (A0 = 0, A1 = 1)  15 fF at 150 ps               fall  239.0  431.2  0.55
   S (A0 = 1, A1 = 0)  1 fF                          rise  143.2  195.8  0.73
   S (A0 = 1, A1 = 0)  1 fF                          fall  102.2  300.5  0.34
   S (A0 = 1, A1 = 0)  5 fF                          rise  183.4  230.5  0.80
   S (A0 = 1, A1 = 0)  5 fF                          fall  131.8  336.8  0.39
   S (A0 = 1, A1 = 0)  20 fF                         rise  317.5  343.8  0.92
   S (A0 = 1, A1 = 0)  20 fF                         fall  192.1  416.8  0.46
   S (A0 = 1, A1 = 0)  fo4 (13.03 fF, kit 16.45 fF)  rise  255.8  317.4  0.81
   S (A0 = 1, A1 = 0)  fo4 (13.03 fF, kit 16.45 fF)  fall  168.1  400.8  0.42
   S (A0 = 1, A1 = 0)  15 fF at 150 ps               rise  319.1  353.8  0.90
   S (A0 = 1, A1 = 0)  15 fF at 150 ps               fall  210.9  416.7  0.51
   ==================  ============================  ====  =====  =====  =====

.. table:: Output slew at tt (ps)

   ==================  ============================  ====  =====  =====  =====
   Input               Load                          Edge  Cell   Kit    Ratio
   ==================  ============================  ====  =====  =====  =====
   A0 (A1 = 0, S = 0)  1 fF                          rise  32.9   34.2   0.96
   A0 (A1 = 0, S = 0)  1 fF                          fall  30.7   47.6   0.64
   A0 (A1 = 0, S = 0)  5 fF                          rise  80.0   73.5   1.09
   A0 (A1 = 0, S = 0)  5 fF                          fall  51.4   75.4   0.68
   A0 (A1 = 0, S = 0)  20 fF                         rise  264.3  227.5  1.16
   A0 (A1 = 0, S = 0)  20 fF                         fall  96.7   144.6  0.67
   A0 (A1 = 0, S = 0)  fo4 (6.67 fF, kit 7.20 fF)    rise  100.1  95.5   1.05
   A0 (A1 = 0, S = 0)  fo4 (6.67 fF, kit 7.20 fF)    fall  57.7   87.8   0.66
   A0 (A1 = 0, S = 0)  15 fF at 150 ps               rise  202.3  175.6  1.15
   A0 (A1 = 0, S = 0)  15 fF at 150 ps               fall  83.1   124.1  0.67
   A0 (A1 = 1, S = 0)  1 fF                          rise  32.8   36.7   0.89
   A0 (A1 = 1, S = 0)  1 fF                          fall  30.7   48.5   0.63
   A0 (A1 = 1, S = 0)  5 fF                          rise  80.0   75.6   1.06
   A0 (A1 = 1, S = 0)  5 fF                          fall  51.4   70.8   0.73
   A0 (A1 = 1, S = 0)  20 fF                         rise  264.3  227.9  1.16
   A0 (A1 = 1, S = 0)  20 fF                         fall  96.6   133.8  0.72
   A0 (A1 = 1, S = 0)  fo4 (6.67 fF, kit 7.20 fF)    rise  100.1  97.2   1.03
   A0 (A1 = 1, S = 0)  fo4 (6.67 fF, kit 7.20 fF)    fall  57.6   81.0   0.71
   A0 (A1 = 1, S = 0)  15 fF at 150 ps               rise  202.3  176.3  1.15
   A0 (A1 = 1, S = 0)  15 fF at 150 ps               fall  83.1   114.0  0.73
   A1 (A0 = 0, S = 1)  1 fF                          rise  32.8   34.2   0.96
   A1 (A0 = 0, S = 1)  1 fF                          fall  31.8   47.6   0.67
   A1 (A0 = 0, S = 1)  5 fF                          rise  80.0   73.5   1.09
   A1 (A0 = 0, S = 1)  5 fF                          fall  52.1   75.6   0.69
   A1 (A0 = 0, S = 1)  20 fF                         rise  264.3  227.6  1.16
   A1 (A0 = 0, S = 1)  20 fF                         fall  97.0   145.8  0.67
   A1 (A0 = 0, S = 1)  fo4 (6.68 fF, kit 8.74 fF)    rise  100.2  111.1  0.90
   A1 (A0 = 0, S = 1)  fo4 (6.68 fF, kit 8.74 fF)    fall  58.3   96.3   0.61
   A1 (A0 = 0, S = 1)  15 fF at 150 ps               rise  202.3  175.6  1.15
   A1 (A0 = 0, S = 1)  15 fF at 150 ps               fall  83.4   125.1  0.67
   A1 (A0 = 1, S = 1)  1 fF                          rise  32.8   36.8   0.89
   A1 (A0 = 1, S = 1)  1 fF                          fall  31.8   48.5   0.66
   A1 (A0 = 1, S = 1)  5 fF                          rise  79.9   75.6   1.06
   A1 (A0 = 1, S = 1)  5 fF                          fall  52.1   70.9   0.73
   A1 (A0 = 1, S = 1)  20 fF                         rise  264.3  227.9  1.16
   A1 (A0 = 1, S = 1)  20 fF                         fall  96.9   133.8  0.72
   A1 (A0 = 1, S = 1)  fo4 (6.68 fF, kit 8.74 fF)    rise  100.2  112.6  0.89
   A1 (A0 = 1, S = 1)  fo4 (6.68 fF, kit 8.74 fF)    fall  58.2   87.9   0.66
   A1 (A0 = 1, S = 1)  15 fF at 150 ps               rise  202.3  176.3  1.15
   A1 (A0 = 1, S = 1)  15 fF at 150 ps               fall  83.4   114.0  0.73
   S (A0 = 0, A1 = 1)  1 fF                          rise  32.7   34.2   0.95
   S (A0 = 0, A1 = 1)  1 fF                          fall  27.1   48.5   0.56
   S (A0 = 0, A1 = 1)  5 fF                          rise  79.9   73.5   1.09
   S (A0 = 0, A1 = 1)  5 fF                          fall  47.2   70.8   0.67
   S (A0 = 0, A1 = 1)  20 fF                         rise  264.3  227.6  1.16
   S (A0 = 0, A1 = 1)  20 fF                         fall  94.1   133.7  0.70
   S (A0 = 0, A1 = 1)  fo4 (13.03 fF, kit 16.45 fF)  rise  177.9  190.6  0.93
   S (A0 = 0, A1 = 1)  fo4 (13.03 fF, kit 16.45 fF)  fall  74.1   119.7  0.62
   S (A0 = 0, A1 = 1)  15 fF at 150 ps               rise  202.4  175.6  1.15
   S (A0 = 0, A1 = 1)  15 fF at 150 ps               fall  79.8   113.9  0.70
   S (A0 = 1, A1 = 0)  1 fF                          rise  33.0   34.5   0.96
   S (A0 = 1, A1 = 0)  1 fF                          fall  30.3   48.5   0.63
   S (A0 = 1, A1 = 0)  5 fF                          rise  80.1   73.7   1.09
   S (A0 = 1, A1 = 0)  5 fF                          fall  51.0   70.9   0.72
   S (A0 = 1, A1 = 0)  20 fF                         rise  264.3  227.6  1.16
   S (A0 = 1, A1 = 0)  20 fF                         fall  96.4   133.8  0.72
   S (A0 = 1, A1 = 0)  fo4 (13.03 fF, kit 16.45 fF)  rise  178.0  190.6  0.93
   S (A0 = 1, A1 = 0)  fo4 (13.03 fF, kit 16.45 fF)  fall  77.0   119.8  0.64
   S (A0 = 1, A1 = 0)  15 fF at 150 ps               rise  202.3  175.6  1.15
   S (A0 = 1, A1 = 0)  15 fF at 150 ps               fall  80.8   114.0  0.71
   ==================  ============================  ====  =====  =====  =====

ss (ss models, 1.60 V, 100 C)
-----------------------------

.. table:: Delay at ss (ps)

   ==================  ============================  ====  =====  =====  =====
   Input               Load                          Edge  Cell   Kit    Ratio
   ==================  ============================  ====  =====  =====  =====
   A0 (A1 = 0, S = 0)  1 fF                          rise  199.7  189.3  1.06
   A0 (A1 = 0, S = 0)  1 fF                          fall  241.8  416.1  0.58
   A0 (A1 = 0, S = 0)  5 fF                          rise  265.3  239.9  1.11
   A0 (A1 = 0, S = 0)  5 fF                          fall  286.3  476.5  0.60
   A0 (A1 = 0, S = 0)  20 fF                         rise  480.9  398.7  1.21
   A0 (A1 = 0, S = 0)  20 fF                         fall  377.1  616.1  0.61
   A0 (A1 = 0, S = 0)  fo4 (6.50 fF, kit 7.02 fF)    rise  287.6  262.5  1.10
   A0 (A1 = 0, S = 0)  fo4 (6.50 fF, kit 7.02 fF)    fall  298.2  500.4  0.60
   A0 (A1 = 0, S = 0)  15 fF at 150 ps               rise  451.6  387.2  1.17
   A0 (A1 = 0, S = 0)  15 fF at 150 ps               fall  399.4  614.9  0.65
   A0 (A1 = 1, S = 0)  1 fF                          rise  199.8  189.2  1.06
   A0 (A1 = 1, S = 0)  1 fF                          fall  241.8  475.6  0.51
   A0 (A1 = 1, S = 0)  5 fF                          rise  265.3  243.5  1.09
   A0 (A1 = 1, S = 0)  5 fF                          fall  286.2  532.2  0.54
   A0 (A1 = 1, S = 0)  20 fF                         rise  480.9  404.4  1.19
   A0 (A1 = 1, S = 0)  20 fF                         fall  377.0  656.6  0.57
   A0 (A1 = 1, S = 0)  fo4 (6.50 fF, kit 7.02 fF)    rise  287.5  266.8  1.08
   A0 (A1 = 1, S = 0)  fo4 (6.50 fF, kit 7.02 fF)    fall  298.2  553.6  0.54
   A0 (A1 = 1, S = 0)  15 fF at 150 ps               rise  451.6  392.5  1.15
   A0 (A1 = 1, S = 0)  15 fF at 150 ps               fall  399.3  659.6  0.61
   A1 (A0 = 0, S = 1)  1 fF                          rise  198.3  194.1  1.02
   A1 (A0 = 0, S = 1)  1 fF                          fall  250.3  429.0  0.58
   A1 (A0 = 0, S = 1)  5 fF                          rise  263.8  244.8  1.08
   A1 (A0 = 0, S = 1)  5 fF                          fall  294.8  489.4  0.60
   A1 (A0 = 0, S = 1)  20 fF                         rise  479.6  403.6  1.19
   A1 (A0 = 0, S = 1)  20 fF                         fall  385.7  630.5  0.61
   A1 (A0 = 0, S = 1)  fo4 (6.51 fF, kit 8.56 fF)    rise  286.3  284.1  1.01
   A1 (A0 = 0, S = 1)  fo4 (6.51 fF, kit 8.56 fF)    fall  306.8  530.3  0.58
   A1 (A0 = 0, S = 1)  15 fF at 150 ps               rise  450.8  391.6  1.15
   A1 (A0 = 0, S = 1)  15 fF at 150 ps               fall  407.9  626.8  0.65
   A1 (A0 = 1, S = 1)  1 fF                          rise  198.3  193.8  1.02
   A1 (A0 = 1, S = 1)  1 fF                          fall  250.3  490.7  0.51
   A1 (A0 = 1, S = 1)  5 fF                          rise  263.8  248.1  1.06
   A1 (A0 = 1, S = 1)  5 fF                          fall  294.7  547.4  0.54
   A1 (A0 = 1, S = 1)  20 fF                         rise  479.5  409.1  1.17
   A1 (A0 = 1, S = 1)  20 fF                         fall  385.6  671.8  0.57
   A1 (A0 = 1, S = 1)  fo4 (6.51 fF, kit 8.56 fF)    rise  286.3  288.6  0.99
   A1 (A0 = 1, S = 1)  fo4 (6.51 fF, kit 8.56 fF)    fall  306.8  583.5  0.53
   A1 (A0 = 1, S = 1)  15 fF at 150 ps               rise  450.7  396.7  1.14
   A1 (A0 = 1, S = 1)  15 fF at 150 ps               fall  407.8  672.8  0.61
   S (A0 = 0, A1 = 1)  1 fF                          rise  152.1  205.2  0.74
   S (A0 = 0, A1 = 1)  1 fF                          fall  222.6  524.4  0.42
   S (A0 = 0, A1 = 1)  5 fF                          rise  218.0  255.9  0.85
   S (A0 = 0, A1 = 1)  5 fF                          fall  265.2  581.0  0.46
   S (A0 = 0, A1 = 1)  20 fF                         rise  433.7  414.7  1.05
   S (A0 = 0, A1 = 1)  20 fF                         fall  354.8  705.4  0.50
   S (A0 = 0, A1 = 1)  fo4 (12.68 fF, kit 16.08 fF)  rise  329.8  374.1  0.88
   S (A0 = 0, A1 = 1)  fo4 (12.68 fF, kit 16.08 fF)  fall  316.5  677.9  0.47
   S (A0 = 0, A1 = 1)  15 fF at 150 ps               rise  397.3  398.7  1.00
   S (A0 = 0, A1 = 1)  15 fF at 150 ps               fall  375.7  709.5  0.53
   S (A0 = 1, A1 = 0)  1 fF                          rise  229.5  326.4  0.70
   S (A0 = 1, A1 = 0)  1 fF                          fall  196.3  518.7  0.38
   S (A0 = 1, A1 = 0)  5 fF                          rise  294.9  377.1  0.78
   S (A0 = 1, A1 = 0)  5 fF                          fall  239.9  575.3  0.42
   S (A0 = 1, A1 = 0)  20 fF                         rise  510.0  535.7  0.95
   S (A0 = 1, A1 = 0)  20 fF                         fall  330.4  699.5  0.47
   S (A0 = 1, A1 = 0)  fo4 (12.68 fF, kit 16.08 fF)  rise  406.2  495.2  0.82
   S (A0 = 1, A1 = 0)  fo4 (12.68 fF, kit 16.08 fF)  fall  291.8  672.1  0.43
   S (A0 = 1, A1 = 0)  15 fF at 150 ps               rise  488.3  534.3  0.91
   S (A0 = 1, A1 = 0)  15 fF at 150 ps               fall  344.9  705.1  0.49
   ==================  ============================  ====  =====  =====  =====

.. table:: Output slew at ss (ps)

   ==================  ============================  ====  =====  =====  =====
   Input               Load                          Edge  Cell   Kit    Ratio
   ==================  ============================  ====  =====  =====  =====
   A0 (A1 = 0, S = 0)  1 fF                          rise  54.3   52.9   1.03
   A0 (A1 = 0, S = 0)  1 fF                          fall  54.1   77.9   0.70
   A0 (A1 = 0, S = 0)  5 fF                          rise  128.6  106.5  1.21
   A0 (A1 = 0, S = 0)  5 fF                          fall  79.3   120.7  0.66
   A0 (A1 = 0, S = 0)  20 fF                         rise  417.8  314.7  1.33
   A0 (A1 = 0, S = 0)  20 fF                         fall  151.4  229.1  0.66
   A0 (A1 = 0, S = 0)  fo4 (6.50 fF, kit 7.02 fF)    rise  156.7  133.7  1.17
   A0 (A1 = 0, S = 0)  fo4 (6.50 fF, kit 7.02 fF)    fall  87.4   138.8  0.63
   A0 (A1 = 0, S = 0)  15 fF at 150 ps               rise  320.3  244.2  1.31
   A0 (A1 = 0, S = 0)  15 fF at 150 ps               fall  128.8  197.4  0.65
   A0 (A1 = 1, S = 0)  1 fF                          rise  54.3   58.5   0.93
   A0 (A1 = 1, S = 0)  1 fF                          fall  54.1   77.3   0.70
   A0 (A1 = 1, S = 0)  5 fF                          rise  128.5  111.2  1.16
   A0 (A1 = 1, S = 0)  5 fF                          fall  79.3   111.8  0.71
   A0 (A1 = 1, S = 0)  20 fF                         rise  417.8  316.0  1.32
   A0 (A1 = 1, S = 0)  20 fF                         fall  151.4  209.4  0.72
   A0 (A1 = 1, S = 0)  fo4 (6.50 fF, kit 7.02 fF)    rise  156.7  137.8  1.14
   A0 (A1 = 1, S = 0)  fo4 (6.50 fF, kit 7.02 fF)    fall  87.3   126.5  0.69
   A0 (A1 = 1, S = 0)  15 fF at 150 ps               rise  320.3  246.3  1.30
   A0 (A1 = 1, S = 0)  15 fF at 150 ps               fall  128.8  178.7  0.72
   A1 (A0 = 0, S = 1)  1 fF                          rise  54.3   52.9   1.03
   A1 (A0 = 0, S = 1)  1 fF                          fall  54.2   77.8   0.70
   A1 (A0 = 0, S = 1)  5 fF                          rise  128.5  106.5  1.21
   A1 (A0 = 0, S = 1)  5 fF                          fall  79.4   120.8  0.66
   A1 (A0 = 0, S = 1)  20 fF                         rise  417.9  314.8  1.33
   A1 (A0 = 0, S = 1)  20 fF                         fall  151.7  231.4  0.66
   A1 (A0 = 0, S = 1)  fo4 (6.51 fF, kit 8.56 fF)    rise  156.9  154.7  1.01
   A1 (A0 = 0, S = 1)  fo4 (6.51 fF, kit 8.56 fF)    fall  87.5   152.3  0.57
   A1 (A0 = 0, S = 1)  15 fF at 150 ps               rise  320.4  244.3  1.31
   A1 (A0 = 0, S = 1)  15 fF at 150 ps               fall  129.0  199.3  0.65
   A1 (A0 = 1, S = 1)  1 fF                          rise  54.3   58.6   0.93
   A1 (A0 = 1, S = 1)  1 fF                          fall  54.1   77.4   0.70
   A1 (A0 = 1, S = 1)  5 fF                          rise  128.5  111.2  1.16
   A1 (A0 = 1, S = 1)  5 fF                          fall  79.3   111.9  0.71
   A1 (A0 = 1, S = 1)  20 fF                         rise  417.9  316.0  1.32
   A1 (A0 = 1, S = 1)  20 fF                         fall  151.6  209.4  0.72
   A1 (A0 = 1, S = 1)  fo4 (6.51 fF, kit 8.56 fF)    rise  156.9  158.4  0.99
   A1 (A0 = 1, S = 1)  fo4 (6.51 fF, kit 8.56 fF)    fall  87.5   137.2  0.64
   A1 (A0 = 1, S = 1)  15 fF at 150 ps               rise  320.4  246.3  1.30
   A1 (A0 = 1, S = 1)  15 fF at 150 ps               fall  129.0  178.8  0.72
   S (A0 = 0, A1 = 1)  1 fF                          rise  54.1   52.9   1.02
   S (A0 = 0, A1 = 1)  1 fF                          fall  49.6   77.3   0.64
   S (A0 = 0, A1 = 1)  5 fF                          rise  128.4  106.5  1.21
   S (A0 = 0, A1 = 1)  5 fF                          fall  76.5   111.8  0.68
   S (A0 = 0, A1 = 1)  20 fF                         rise  417.9  314.8  1.33
   S (A0 = 0, A1 = 1)  20 fF                         fall  150.1  209.3  0.72
   S (A0 = 0, A1 = 1)  fo4 (12.68 fF, kit 16.08 fF)  rise  275.4  259.4  1.06
   S (A0 = 0, A1 = 1)  fo4 (12.68 fF, kit 16.08 fF)  fall  116.2  185.4  0.63
   S (A0 = 0, A1 = 1)  15 fF at 150 ps               rise  320.4  244.3  1.31
   S (A0 = 0, A1 = 1)  15 fF at 150 ps               fall  127.2  178.7  0.71
   S (A0 = 1, A1 = 0)  1 fF                          rise  54.5   53.2   1.02
   S (A0 = 1, A1 = 0)  1 fF                          fall  52.9   77.4   0.68
   S (A0 = 1, A1 = 0)  5 fF                          rise  128.7  106.8  1.20
   S (A0 = 1, A1 = 0)  5 fF                          fall  78.7   111.9  0.70
   S (A0 = 1, A1 = 0)  20 fF                         rise  417.8  314.8  1.33
   S (A0 = 1, A1 = 0)  20 fF                         fall  151.4  209.4  0.72
   S (A0 = 1, A1 = 0)  fo4 (12.68 fF, kit 16.08 fF)  rise  275.4  259.4  1.06
   S (A0 = 1, A1 = 0)  fo4 (12.68 fF, kit 16.08 fF)  fall  117.8  185.5  0.64
   S (A0 = 1, A1 = 0)  15 fF at 150 ps               rise  320.3  244.3  1.31
   S (A0 = 1, A1 = 0)  15 fF at 150 ps               fall  128.5  178.8  0.72
   ==================  ============================  ====  =====  =====  =====

Driven delay
============

In the tables above an ideal ramp drives each input, so a heavier input costs its driver
nothing. Here each input of tgmux2_1 and of sky130_fd_sc_hd__mux2_1 is driven by the same
kit cell, one driver at a time, which is fed by an ideal ramp, and the delay is taken from
the driver's input to the cell's output. A heavier input slows the driver's edge, and that
time is part of the figure, so the cells are compared as a block sees them at equal drive.
The points are 5 fF with a 50 ps ramp into the driver, and the block point, 15 fF with a
150 ps ramp. The other inputs sit behind drivers of their own, held at the levels of each
sensitising state. Each driver has a supply of its own, so that the cell's figures stay
its own. The first driver is sky130_fd_sc_hd__inv_2, a small inverter of the kit. The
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

   ==================  =============  ====  =====  =====  =====
   Input               Point          Edge  Cell   Kit    Ratio
   ==================  =============  ====  =====  =====  =====
   A0 (A1 = 0, S = 0)  5 fF, 50 ps    rise  191.8  182.9  1.05
   A0 (A1 = 0, S = 0)  5 fF, 50 ps    fall  173.8  292.6  0.59
   A0 (A1 = 1, S = 0)  5 fF, 50 ps    rise  191.9  184.3  1.04
   A0 (A1 = 1, S = 0)  5 fF, 50 ps    fall  173.8  325.9  0.53
   A0 (A1 = 0, S = 0)  15 fF, 150 ps  rise  320.3  297.7  1.08
   A0 (A1 = 0, S = 0)  15 fF, 150 ps  fall  231.7  366.6  0.63
   A0 (A1 = 1, S = 0)  15 fF, 150 ps  rise  320.3  299.8  1.07
   A0 (A1 = 1, S = 0)  15 fF, 150 ps  fall  231.7  393.9  0.59
   A1 (A0 = 0, S = 1)  5 fF, 50 ps    rise  191.5  187.6  1.02
   A1 (A0 = 0, S = 1)  5 fF, 50 ps    fall  178.2  301.5  0.59
   A1 (A0 = 1, S = 1)  5 fF, 50 ps    rise  191.6  188.8  1.01
   A1 (A0 = 1, S = 1)  5 fF, 50 ps    fall  178.2  336.1  0.53
   A1 (A0 = 0, S = 1)  15 fF, 150 ps  rise  320.2  303.1  1.06
   A1 (A0 = 0, S = 1)  15 fF, 150 ps  fall  236.2  375.9  0.63
   A1 (A0 = 1, S = 1)  15 fF, 150 ps  rise  320.2  305.0  1.05
   A1 (A0 = 1, S = 1)  15 fF, 150 ps  fall  236.2  404.1  0.58
   S (A0 = 0, A1 = 1)  5 fF, 50 ps    rise  173.5  202.2  0.86
   S (A0 = 0, A1 = 1)  5 fF, 50 ps    fall  166.7  358.9  0.46
   S (A0 = 1, A1 = 0)  5 fF, 50 ps    rise  195.1  246.4  0.79
   S (A0 = 1, A1 = 0)  5 fF, 50 ps    fall  171.9  381.1  0.45
   S (A0 = 0, A1 = 1)  15 fF, 150 ps  rise  304.7  320.8  0.95
   S (A0 = 0, A1 = 1)  15 fF, 150 ps  fall  225.4  432.1  0.52
   S (A0 = 1, A1 = 0)  15 fF, 150 ps  rise  301.7  341.5  0.88
   S (A0 = 1, A1 = 0)  15 fF, 150 ps  fall  256.5  481.0  0.53
   ==================  =============  ====  =====  =====  =====

.. table:: Driven delay behind a2111oi_0 at tt (ps)

   ==================  =============  ====  =====  =====  =====
   Input               Point          Edge  Cell   Kit    Ratio
   ==================  =============  ====  =====  =====  =====
   A0 (A1 = 0, S = 0)  5 fF, 50 ps    rise  468.9  463.7  1.01
   A0 (A1 = 0, S = 0)  5 fF, 50 ps    fall  208.9  324.0  0.64
   A0 (A1 = 1, S = 0)  5 fF, 50 ps    rise  468.9  463.5  1.01
   A0 (A1 = 1, S = 0)  5 fF, 50 ps    fall  209.0  357.1  0.59
   A0 (A1 = 0, S = 0)  15 fF, 150 ps  rise  593.8  574.9  1.03
   A0 (A1 = 0, S = 0)  15 fF, 150 ps  fall  288.1  419.8  0.69
   A0 (A1 = 1, S = 0)  15 fF, 150 ps  rise  593.8  576.1  1.03
   A0 (A1 = 1, S = 0)  15 fF, 150 ps  fall  288.1  446.7  0.65
   A1 (A0 = 0, S = 1)  5 fF, 50 ps    rise  470.8  483.5  0.97
   A1 (A0 = 0, S = 1)  5 fF, 50 ps    fall  208.6  333.1  0.63
   A1 (A0 = 1, S = 1)  5 fF, 50 ps    rise  470.9  483.8  0.97
   A1 (A0 = 1, S = 1)  5 fF, 50 ps    fall  208.6  367.7  0.57
   A1 (A0 = 0, S = 1)  15 fF, 150 ps  rise  595.8  594.9  1.00
   A1 (A0 = 0, S = 1)  15 fF, 150 ps  fall  288.0  429.4  0.67
   A1 (A0 = 1, S = 1)  15 fF, 150 ps  rise  595.9  596.5  1.00
   A1 (A0 = 1, S = 1)  15 fF, 150 ps  fall  288.0  457.2  0.63
   S (A0 = 0, A1 = 1)  5 fF, 50 ps    rise  489.7  582.5  0.84
   S (A0 = 0, A1 = 1)  5 fF, 50 ps    fall  208.2  399.3  0.52
   S (A0 = 1, A1 = 0)  5 fF, 50 ps    rise  235.3  294.4  0.80
   S (A0 = 1, A1 = 0)  5 fF, 50 ps    fall  509.3  718.2  0.71
   S (A0 = 0, A1 = 1)  15 fF, 150 ps  rise  614.4  694.0  0.89
   S (A0 = 0, A1 = 1)  15 fF, 150 ps  fall  286.8  492.4  0.58
   S (A0 = 1, A1 = 0)  15 fF, 150 ps  rise  362.0  408.1  0.89
   S (A0 = 1, A1 = 0)  15 fF, 150 ps  fall  584.8  809.4  0.72
   ==================  =============  ====  =====  =====  =====

ss (ss models, 1.60 V, 100 C)
-----------------------------

.. table:: Driven delay behind inv_2 at ss (ps)

   ==================  =============  ====  =====  =====  =====
   Input               Point          Edge  Cell   Kit    Ratio
   ==================  =============  ====  =====  =====  =====
   A0 (A1 = 0, S = 0)  5 fF, 50 ps    rise  311.6  287.0  1.09
   A0 (A1 = 0, S = 0)  5 fF, 50 ps    fall  305.8  503.1  0.61
   A0 (A1 = 1, S = 0)  5 fF, 50 ps    rise  311.6  290.4  1.07
   A0 (A1 = 1, S = 0)  5 fF, 50 ps    fall  305.7  557.8  0.55
   A0 (A1 = 0, S = 0)  15 fF, 150 ps  rise  503.2  441.2  1.14
   A0 (A1 = 0, S = 0)  15 fF, 150 ps  fall  398.2  626.7  0.64
   A0 (A1 = 1, S = 0)  15 fF, 150 ps  rise  503.2  446.7  1.13
   A0 (A1 = 1, S = 0)  15 fF, 150 ps  fall  398.1  670.5  0.59
   A1 (A0 = 0, S = 1)  5 fF, 50 ps    rise  311.1  295.0  1.05
   A1 (A0 = 0, S = 1)  5 fF, 50 ps    fall  313.1  518.9  0.60
   A1 (A0 = 1, S = 1)  5 fF, 50 ps    rise  311.1  298.3  1.04
   A1 (A0 = 1, S = 1)  5 fF, 50 ps    fall  313.1  575.6  0.54
   A1 (A0 = 0, S = 1)  15 fF, 150 ps  rise  502.9  449.6  1.12
   A1 (A0 = 0, S = 1)  15 fF, 150 ps  fall  405.6  643.0  0.63
   A1 (A0 = 1, S = 1)  15 fF, 150 ps  rise  502.9  454.9  1.11
   A1 (A0 = 1, S = 1)  15 fF, 150 ps  fall  405.5  688.2  0.59
   S (A0 = 0, A1 = 1)  5 fF, 50 ps    rise  276.2  320.1  0.86
   S (A0 = 0, A1 = 1)  5 fF, 50 ps    fall  292.6  614.0  0.48
   S (A0 = 1, A1 = 0)  5 fF, 50 ps    rise  319.3  407.4  0.78
   S (A0 = 1, A1 = 0)  5 fF, 50 ps    fall  295.7  638.1  0.46
   S (A0 = 0, A1 = 1)  15 fF, 150 ps  rise  469.3  476.0  0.99
   S (A0 = 0, A1 = 1)  15 fF, 150 ps  fall  386.9  732.0  0.53
   S (A0 = 1, A1 = 0)  15 fF, 150 ps  rise  494.0  546.5  0.90
   S (A0 = 1, A1 = 0)  15 fF, 150 ps  fall  408.5  776.6  0.53
   ==================  =============  ====  =====  =====  =====

.. table:: Driven delay behind a2111oi_0 at ss (ps)

   ==================  =============  ====  =====  ======  =====
   Input               Point          Edge  Cell   Kit     Ratio
   ==================  =============  ====  =====  ======  =====
   A0 (A1 = 0, S = 0)  5 fF, 50 ps    rise  778.5  759.5   1.03
   A0 (A1 = 0, S = 0)  5 fF, 50 ps    fall  367.1  557.3   0.66
   A0 (A1 = 1, S = 0)  5 fF, 50 ps    rise  778.5  760.5   1.02
   A0 (A1 = 1, S = 0)  5 fF, 50 ps    fall  367.0  612.9   0.60
   A0 (A1 = 0, S = 0)  15 fF, 150 ps  rise  961.0  905.1   1.06
   A0 (A1 = 0, S = 0)  15 fF, 150 ps  fall  476.2  699.5   0.68
   A0 (A1 = 1, S = 0)  15 fF, 150 ps  rise  961.0  909.2   1.06
   A0 (A1 = 1, S = 0)  15 fF, 150 ps  fall  476.1  743.7   0.64
   A1 (A0 = 0, S = 1)  5 fF, 50 ps    rise  782.2  793.0   0.99
   A1 (A0 = 0, S = 1)  5 fF, 50 ps    fall  366.9  573.6   0.64
   A1 (A0 = 1, S = 1)  5 fF, 50 ps    rise  782.2  794.6   0.98
   A1 (A0 = 1, S = 1)  5 fF, 50 ps    fall  366.9  631.6   0.58
   A1 (A0 = 0, S = 1)  15 fF, 150 ps  rise  965.0  939.1   1.03
   A1 (A0 = 0, S = 1)  15 fF, 150 ps  fall  476.4  716.2   0.67
   A1 (A0 = 1, S = 1)  15 fF, 150 ps  rise  964.9  943.8   1.02
   A1 (A0 = 1, S = 1)  15 fF, 150 ps  fall  476.4  761.9   0.63
   S (A0 = 0, A1 = 1)  5 fF, 50 ps    rise  807.8  953.1   0.85
   S (A0 = 0, A1 = 1)  5 fF, 50 ps    fall  366.2  688.3   0.53
   S (A0 = 1, A1 = 0)  5 fF, 50 ps    rise  390.0  494.7   0.79
   S (A0 = 1, A1 = 0)  5 fF, 50 ps    fall  847.8  1210.8  0.70
   S (A0 = 0, A1 = 1)  15 fF, 150 ps  rise  991.2  1100.3  0.90
   S (A0 = 0, A1 = 1)  15 fF, 150 ps  fall  474.1  820.0   0.58
   S (A0 = 1, A1 = 0)  15 fF, 150 ps  rise  578.2  645.7   0.90
   S (A0 = 1, A1 = 0)  15 fF, 150 ps  fall  949.0  1336.9  0.71
   ==================  =============  ====  =====  ======  =====

Each cell's slowest state and output edge at each point are these.

======  =========  =====  =============  =========  ========  =====
Corner  Driver     Input  Point          Cell (ps)  Kit (ps)  Ratio
======  =========  =====  =============  =========  ========  =====
tt      inv_2      A0     5 fF, 50 ps    191.9      325.9     0.589
tt      inv_2      A0     15 fF, 150 ps  320.3      393.9     0.813
tt      inv_2      A1     5 fF, 50 ps    191.6      336.1     0.570
tt      inv_2      A1     15 fF, 150 ps  320.2      404.1     0.792
tt      inv_2      S      5 fF, 50 ps    195.1      381.1     0.512
tt      inv_2      S      15 fF, 150 ps  304.7      481.0     0.633
tt      a2111oi_0  A0     5 fF, 50 ps    468.9      463.7     1.011
tt      a2111oi_0  A0     15 fF, 150 ps  593.8      576.1     1.031
tt      a2111oi_0  A1     5 fF, 50 ps    470.9      483.8     0.973
tt      a2111oi_0  A1     15 fF, 150 ps  595.9      596.5     0.999
tt      a2111oi_0  S      5 fF, 50 ps    509.3      718.2     0.709
tt      a2111oi_0  S      15 fF, 150 ps  614.4      809.4     0.759
ss      inv_2      A0     5 fF, 50 ps    311.6      557.8     0.559
ss      inv_2      A0     15 fF, 150 ps  503.2      670.5     0.750
ss      inv_2      A1     5 fF, 50 ps    313.1      575.6     0.544
ss      inv_2      A1     15 fF, 150 ps  502.9      688.2     0.731
ss      inv_2      S      5 fF, 50 ps    319.3      638.1     0.500
ss      inv_2      S      15 fF, 150 ps  494.0      776.6     0.636
ss      a2111oi_0  A0     5 fF, 50 ps    778.5      760.5     1.024
ss      a2111oi_0  A0     15 fF, 150 ps  961.0      909.2     1.057
ss      a2111oi_0  A1     5 fF, 50 ps    782.2      794.6     0.984
ss      a2111oi_0  A1     15 fF, 150 ps  965.0      943.8     1.022
ss      a2111oi_0  S      5 fF, 50 ps    847.8      1210.8    0.700
ss      a2111oi_0  S      15 fF, 150 ps  991.2      1336.9    0.741
======  =========  =====  =============  =========  ========  =====

Switching energy
================

The switching energy of an input is the energy of one rising and one falling edge, summed
over the outputs, at 5 fF and 50 ps. As in the Liberty tables it is the supply charge
times VDD, less leakage and less the charge that the load took, times VDD, on the edge
that charges it. The target is at most 1.3 times the kit cell's (ibsplitvt design guide,
section "Sizing and comparison").

======  ==================  =========  ========  =====
Corner  Input               Cell (fJ)  Kit (fJ)  Ratio
======  ==================  =========  ========  =====
tt      A0 (A1 = 0, S = 0)  26.73      22.56     1.18
tt      A0 (A1 = 1, S = 0)  26.73      22.93     1.17
tt      A1 (A0 = 0, S = 1)  27.20      22.94     1.19
tt      A1 (A0 = 1, S = 1)  27.19      23.26     1.17
tt      S (A0 = 0, A1 = 1)  24.82      33.47     0.74
tt      S (A0 = 1, A1 = 0)  30.84      33.06     0.93
ss      A0 (A1 = 0, S = 0)  21.45      18.23     1.18
ss      A0 (A1 = 1, S = 0)  21.45      18.54     1.16
ss      A1 (A0 = 0, S = 1)  21.81      18.58     1.17
ss      A1 (A0 = 1, S = 1)  21.80      18.85     1.16
ss      S (A0 = 0, A1 = 1)  20.14      27.12     0.74
ss      S (A0 = 1, A1 = 0)  24.16      26.61     0.91
======  ==================  =========  ========  =====

Leakage
=======

Leakage is the DC operating point in every input state at gmin = 1e-15. Each state stands
beside the state of sky130_fd_sc_hd__mux2_1 with the same logical inputs.

======  ==  ==  =  =========  ========  =====
Corner  A0  A1  S  Cell (pW)  Kit (pW)  Ratio
======  ==  ==  =  =========  ========  =====
tt      0   0   0  8.30       2.84      2.93
tt      0   0   1  10.8       6.83      1.58
tt      0   1   0  16.4       2.88      5.69
tt      0   1   1  13.8       8.48      1.63
tt      1   0   0  11.3       4.48      2.51
tt      1   0   1  18.9       6.88      2.75
tt      1   1   0  16.3       8.37      1.95
tt      1   1   1  18.9       12.4      1.52
ss      0   0   0  12.6       7.71      1.64
ss      0   0   1  14.2       8.84      1.61
ss      0   1   0  23.7       9.05      2.62
ss      0   1   1  39.9       15.1      2.64
ss      1   0   0  38.4       13.4      2.86
ss      1   0   1  25.3       10.2      2.48
ss      1   1   0  32.5       13.6      2.39
ss      1   1   1  34.0       14.7      2.31
======  ==  ==  =  =========  ========  =====

The worst and the least state of each cell are these.

======  =======================  =====================  ==========  =====================  ==========
Corner  Cell                     Worst state            Worst (pW)  Least state            Least (pW)
======  =======================  =====================  ==========  =====================  ==========
tt      tgmux2_1                 A0 = 1, A1 = 0, S = 1  18.9        A0 = 0, A1 = 0, S = 0  8.30
tt      sky130_fd_sc_hd__mux2_1  A0 = 1, A1 = 1, S = 1  12.4        A0 = 0, A1 = 0, S = 0  2.84
ss      tgmux2_1                 A0 = 0, A1 = 1, S = 1  39.9        A0 = 0, A1 = 0, S = 0  12.6
ss      sky130_fd_sc_hd__mux2_1  A0 = 0, A1 = 1, S = 1  15.1        A0 = 0, A1 = 0, S = 0  7.71
======  =======================  =====================  ==========  =====================  ==========

Targets
=======

The targets are set at tt (ibsplitvt design guide, section "Sizing and comparison").
Delays are taken from A0 and from S against sky130_fd_sc_hd__mux2_1 from A0 and from S,
with an ideal ramp as in the Liberty tables, which is the figure that STA uses. Each delay
target holds at both points, 5 fF with a 50 ps input slew and the block point, 15 fF with
150 ps. Where an input has more than one sensitising state, each cell's slower state is
taken, as STA takes it for setup. A target on the slower delay also takes each cell's
slower output edge. The energy of each input is that of the Switching energy section, one
rising and one falling edge at 5 fF, and must be at most 1.3 times the kit cell's. Leakage
is each cell's worst state, because this is a pass-transistor cell.

============================  =============  ========  ========  =====  ============  ======
Figure                        Point          Cell      Kit       Ratio  Target        Result
============================  =============  ========  ========  =====  ============  ======
Slower delay from A0          5 fF, 50 ps    165.8 ps  311.9 ps  0.532  at most 0.55  met
Slower delay from A0          15 fF, 150 ps  281.3 ps  406.7 ps  0.692  at most 0.55  missed
Slower delay from S           5 fF, 50 ps    183.4 ps  339.7 ps  0.540  at most 0.55  met
Slower delay from S           15 fF, 150 ps  319.1 ps  431.2 ps  0.740  at most 0.55  missed
Energy of A0 (A1 = 0, S = 0)  5 fF, 50 ps    26.73 fJ  22.56 fJ  1.185  at most 1.30  met
Energy of A0 (A1 = 1, S = 0)  5 fF, 50 ps    26.73 fJ  22.93 fJ  1.166  at most 1.30  met
Energy of A1 (A0 = 0, S = 1)  5 fF, 50 ps    27.20 fJ  22.94 fJ  1.186  at most 1.30  met
Energy of A1 (A0 = 1, S = 1)  5 fF, 50 ps    27.19 fJ  23.26 fJ  1.169  at most 1.30  met
Energy of S (A0 = 0, A1 = 1)  5 fF, 50 ps    24.82 fJ  33.47 fJ  0.742  at most 1.30  met
Energy of S (A0 = 1, A1 = 0)  5 fF, 50 ps    30.84 fJ  33.06 fJ  0.933  at most 1.30  met
Worst-state leakage           DC             18.9 pW   12.4 pW   1.527  at most 5.00  met
============================  =============  ========  ========  =====  ============  ======

Each figure above was taken in the case below.

====================  =============  ============================  =============================
Figure                Point          tgmux2_1                      sky130_fd_sc_hd__mux2_1
====================  =============  ============================  =============================
Slower delay from A0  5 fF, 50 ps    X falling with A1 = 1, S = 0  X falling with A1 = 1, S = 0
Slower delay from A0  15 fF, 150 ps  X rising with A1 = 1, S = 0   X falling with A1 = 1, S = 0
Slower delay from S   5 fF, 50 ps    X rising with A0 = 1, A1 = 0  X falling with A0 = 0, A1 = 1
Slower delay from S   15 fF, 150 ps  X rising with A0 = 1, A1 = 0  X falling with A0 = 0, A1 = 1
Worst-state leakage   DC             A0 = 1, A1 = 0, S = 1         A0 = 1, A1 = 1, S = 1
====================  =============  ============================  =============================
