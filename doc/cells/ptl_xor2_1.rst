.. Written by ibsplitvt char (ibsplitvt/char/datasheet.py); do not edit

==========
ptl_xor2_1
==========

ptl_xor2_1 is a two-input XOR (``X = A ^ B``) built from complementary pass transistors.
Inverters make A_N, B_N and a buffered B, so that every input pin drives gates only. Four
LVT pass nfets make the XOR node from A, A_N, B_N and the buffered B, and the XNOR node
beside it, and cross-coupled HVT keepers pull whichever node is high to VPWR. A split-Vt
inverter (LVT nfet, HVT pfet) restores X from the XNOR node.

Every figure of ptl_xor2_1 below was made by ``ibsplitvt char sg1_nand2_1 sg2_nand2_1
ptl_xor2_1 tgmux2_1 gdi_f1_1 --corner tt --corner ss`` at commit 5083af7, on the netlist
that ``signoff extract`` writes, with the continuous models of the kit's combined library
(libs.tech/combined/continuous/sky130.lib.spice, the combined library without its discrete
devices). The kit cell sky130_fd_sc_hd__xor2_1 was characterised the same way by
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

The cell has the devices of cells/ptl_xor2_1.cdl listed below. Widths and lengths are in
um.

======  =====  ====  ======  ====  ===========================  ===  ====  ====
Device  Drain  Gate  Source  Body  Model                        Vt   W     L
======  =====  ====  ======  ====  ===========================  ===  ====  ====
XMNA0   AN     A     VGND    VNB   sky130_fd_pr__nfet_01v8_lvt  LVT  0.42  0.15
XMNA1   AN     A     VGND    VNB   sky130_fd_pr__nfet_01v8_lvt  LVT  0.42  0.15
XMPA0   AN     A     VPWR    VPB   sky130_fd_pr__pfet_01v8_hvt  HVT  0.63  0.15
XMPA1   AN     A     VPWR    VPB   sky130_fd_pr__pfet_01v8_hvt  HVT  0.63  0.15
XMNB0   BN     B     VGND    VNB   sky130_fd_pr__nfet_01v8_lvt  LVT  0.42  0.15
XMNB1   BN     B     VGND    VNB   sky130_fd_pr__nfet_01v8_lvt  LVT  0.42  0.15
XMPB0   BN     B     VPWR    VPB   sky130_fd_pr__pfet_01v8_hvt  HVT  0.63  0.15
XMPB1   BN     B     VPWR    VPB   sky130_fd_pr__pfet_01v8_hvt  HVT  0.63  0.15
XMNC0   BT     BN    VGND    VNB   sky130_fd_pr__nfet_01v8_lvt  LVT  0.42  0.15
XMNC1   BT     BN    VGND    VNB   sky130_fd_pr__nfet_01v8_lvt  LVT  0.42  0.15
XMPC0   BT     BN    VPWR    VPB   sky130_fd_pr__pfet_01v8_hvt  HVT  0.63  0.15
XMPC1   BT     BN    VPWR    VPB   sky130_fd_pr__pfet_01v8_hvt  HVT  0.63  0.15
XMP1    XO     A     BN      VNB   sky130_fd_pr__nfet_01v8_lvt  LVT  0.42  0.15
XMP2    XO     AN    BT      VNB   sky130_fd_pr__nfet_01v8_lvt  LVT  0.42  0.15
XMP3    XN     A     BT      VNB   sky130_fd_pr__nfet_01v8_lvt  LVT  0.42  0.15
XMP4    XN     AN    BN      VNB   sky130_fd_pr__nfet_01v8_lvt  LVT  0.42  0.15
XMK1    XO     XN    VPWR    VPB   sky130_fd_pr__pfet_01v8_hvt  HVT  0.63  0.15
XMK2    XN     XO    VPWR    VPB   sky130_fd_pr__pfet_01v8_hvt  HVT  0.63  0.15
XMNO0   X      XN    VGND    VNB   sky130_fd_pr__nfet_01v8_lvt  LVT  0.42  0.15
XMNO1   X      XN    VGND    VNB   sky130_fd_pr__nfet_01v8_lvt  LVT  0.42  0.15
XMPO0   X      XN    VPWR    VPB   sky130_fd_pr__pfet_01v8_hvt  HVT  0.63  0.15
XMPO1   X      XN    VPWR    VPB   sky130_fd_pr__pfet_01v8_hvt  HVT  0.63  0.15
======  =====  ====  ======  ====  ===========================  ===  ====  ====

Area
====

ptl_xor2_1 covers 35.03 um2 and sky130_fd_sc_hd__xor2_1 8.76 um2, a ratio of 4.00. The
target is at most 2.1 times (ibsplitvt design guide, section "Sizing and comparison").

Pin capacitance
===============

Pin capacitance is charge over swing, the mean of the rising and the falling figure as in
the Liberty's capacitance attribute. The sizing rule is that each logical input is within
10% of the kit cell's pin.

======  ===  =========  =======  ========  =====
Corner  Pin  Cell (fF)  Kit pin  Kit (fF)  Ratio
======  ===  =========  =======  ========  =====
tt      A    5.86       A        4.42      1.33
tt      B    3.11       B        4.36      0.71
ss      A    5.75       A        4.33      1.33
ss      B    3.03       B        4.29      0.71
======  ===  =========  =======  ========  =====

These inputs are over the rule: A at tt (5.86 fF, 1.33 times A), A at ss (5.75 fF, 1.33
times A). These inputs are under it: B at tt (3.11 fF, 0.71 times B), B at ss (3.03 fF,
0.71 times B). A drives its inverter and two pass-device gates, and its lines run through
both rows and along metal1 to reach them. B drives only its own inverter, whose devices
are at the widths that the row shares with the other inverters. Widening B's inverter
would add area and energy and would not speed the arc from A, which sets the target.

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

   =========  ============================  ====  =====  =====  =====
   Input      Load                          Edge  Cell   Kit    Ratio
   =========  ============================  ====  =====  =====  =====
   A (B = 0)  1 fF                          rise  91.3   110.1  0.83
   A (B = 0)  1 fF                          fall  137.0  153.2  0.89
   A (B = 0)  5 fF                          rise  120.3  173.4  0.69
   A (B = 0)  5 fF                          fall  157.1  175.8  0.89
   A (B = 0)  20 fF                         rise  211.5  403.5  0.52
   A (B = 0)  20 fF                         fall  201.7  235.2  0.86
   A (B = 0)  fo4 (23.45 fF, kit 17.70 fF)  rise  231.8  368.4  0.63
   A (B = 0)  fo4 (23.45 fF, kit 17.70 fF)  fall  210.3  227.0  0.93
   A (B = 0)  15 fF at 150 ps               rise  219.7  354.6  0.62
   A (B = 0)  15 fF at 150 ps               fall  232.6  256.2  0.91
   A (B = 1)  1 fF                          rise  135.7  125.8  1.08
   A (B = 1)  1 fF                          fall  89.7   51.8   1.73
   A (B = 1)  5 fF                          rise  164.9  187.8  0.88
   A (B = 1)  5 fF                          fall  109.5  75.2   1.46
   A (B = 1)  20 fF                         rise  256.4  416.2  0.62
   A (B = 1)  20 fF                         fall  153.9  157.5  0.98
   A (B = 1)  fo4 (23.45 fF, kit 17.70 fF)  rise  276.7  381.2  0.73
   A (B = 1)  fo4 (23.45 fF, kit 17.70 fF)  fall  162.4  145.0  1.12
   A (B = 1)  15 fF at 150 ps               rise  269.9  381.4  0.71
   A (B = 1)  15 fF at 150 ps               fall  185.2  160.3  1.16
   B (A = 0)  1 fF                          rise  126.1  122.5  1.03
   B (A = 0)  1 fF                          fall  169.6  138.5  1.22
   B (A = 0)  5 fF                          rise  156.3  183.4  0.85
   B (A = 0)  5 fF                          fall  194.3  160.9  1.21
   B (A = 0)  20 fF                         rise  248.3  408.3  0.61
   B (A = 0)  20 fF                         fall  241.7  220.1  1.10
   B (A = 0)  fo4 (12.44 fF, kit 17.42 fF)  rise  203.2  369.6  0.55
   B (A = 0)  fo4 (12.44 fF, kit 17.42 fF)  fall  220.8  210.9  1.05
   B (A = 0)  15 fF at 150 ps               rise  241.6  356.1  0.68
   B (A = 0)  15 fF at 150 ps               fall  274.2  243.5  1.13
   B (A = 1)  1 fF                          rise  184.8  106.5  1.74
   B (A = 1)  1 fF                          fall  140.9  49.3   2.86
   B (A = 1)  5 fF                          rise  213.8  169.6  1.26
   B (A = 1)  5 fF                          fall  160.7  72.6   2.21
   B (A = 1)  20 fF                         rise  305.2  399.6  0.76
   B (A = 1)  20 fF                         fall  205.1  155.0  1.32
   B (A = 1)  fo4 (12.44 fF, kit 17.42 fF)  rise  260.2  360.3  0.72
   B (A = 1)  fo4 (12.44 fF, kit 17.42 fF)  fall  185.0  141.0  1.31
   B (A = 1)  15 fF at 150 ps               rise  321.6  363.0  0.89
   B (A = 1)  15 fF at 150 ps               fall  215.4  163.2  1.32
   =========  ============================  ====  =====  =====  =====

.. table:: Output slew at tt (ps)

   =========  ============================  ====  =====  =====  =====
   Input      Load                          Edge  Cell   Kit    Ratio
   =========  ============================  ====  =====  =====  =====
   A (B = 0)  1 fF                          rise  26.5   72.9   0.36
   A (B = 0)  1 fF                          fall  20.8   31.2   0.67
   A (B = 0)  5 fF                          rise  58.4   156.6  0.37
   A (B = 0)  5 fF                          fall  34.7   49.2   0.71
   A (B = 0)  20 fF                         rise  179.5  468.4  0.38
   A (B = 0)  20 fF                         fall  74.9   109.0  0.69
   A (B = 0)  fo4 (23.45 fF, kit 17.70 fF)  rise  207.9  420.6  0.49
   A (B = 0)  fo4 (23.45 fF, kit 17.70 fF)  fall  84.0   100.0  0.84
   A (B = 0)  15 fF at 150 ps               rise  138.8  364.6  0.38
   A (B = 0)  15 fF at 150 ps               fall  61.8   89.4   0.69
   A (B = 1)  1 fF                          rise  26.6   89.1   0.30
   A (B = 1)  1 fF                          fall  20.3   33.7   0.60
   A (B = 1)  5 fF                          rise  58.6   172.9  0.34
   A (B = 1)  5 fF                          fall  34.4   61.9   0.56
   A (B = 1)  20 fF                         rise  179.6  485.3  0.37
   A (B = 1)  20 fF                         fall  74.8   169.1  0.44
   A (B = 1)  fo4 (23.45 fF, kit 17.70 fF)  rise  207.9  437.4  0.48
   A (B = 1)  fo4 (23.45 fF, kit 17.70 fF)  fall  83.9   152.6  0.55
   A (B = 1)  15 fF at 150 ps               rise  138.8  381.3  0.36
   A (B = 1)  15 fF at 150 ps               fall  61.9   135.1  0.46
   B (A = 0)  1 fF                          rise  28.1   88.9   0.32
   B (A = 0)  1 fF                          fall  40.7   31.3   1.30
   B (A = 0)  5 fF                          rise  60.3   172.9  0.35
   B (A = 0)  5 fF                          fall  43.2   49.5   0.87
   B (A = 0)  20 fF                         rise  180.0  485.3  0.37
   B (A = 0)  20 fF                         fall  77.8   109.3  0.71
   B (A = 0)  fo4 (12.44 fF, kit 17.42 fF)  rise  118.9  431.7  0.28
   B (A = 0)  fo4 (12.44 fF, kit 17.42 fF)  fall  59.5   99.2   0.60
   B (A = 0)  15 fF at 150 ps               rise  139.5  381.3  0.37
   B (A = 0)  15 fF at 150 ps               fall  65.8   89.7   0.73
   B (A = 1)  1 fF                          rise  26.3   73.2   0.36
   B (A = 1)  1 fF                          fall  20.1   33.9   0.59
   B (A = 1)  5 fF                          rise  58.2   156.6  0.37
   B (A = 1)  5 fF                          fall  34.2   61.8   0.55
   B (A = 1)  20 fF                         rise  179.4  468.4  0.38
   B (A = 1)  20 fF                         fall  74.7   169.1  0.44
   B (A = 1)  fo4 (12.44 fF, kit 17.42 fF)  rise  117.7  414.9  0.28
   B (A = 1)  fo4 (12.44 fF, kit 17.42 fF)  fall  54.7   150.7  0.36
   B (A = 1)  15 fF at 150 ps               rise  138.5  364.6  0.38
   B (A = 1)  15 fF at 150 ps               fall  61.5   136.1  0.45
   =========  ============================  ====  =====  =====  =====

ss (ss models, 1.60 V, 100 C)
-----------------------------

.. table:: Delay at ss (ps)

   =========  ============================  ====  =====  =====  =====
   Input      Load                          Edge  Cell   Kit    Ratio
   =========  ============================  ====  =====  =====  =====
   A (B = 0)  1 fF                          rise  144.5  164.5  0.88
   A (B = 0)  1 fF                          fall  228.2  229.5  0.99
   A (B = 0)  5 fF                          rise  189.1  256.4  0.74
   A (B = 0)  5 fF                          fall  257.7  262.8  0.98
   A (B = 0)  20 fF                         rise  323.5  589.8  0.55
   A (B = 0)  20 fF                         fall  326.2  351.4  0.93
   A (B = 0)  fo4 (23.01 fF, kit 17.32 fF)  rise  349.3  530.7  0.66
   A (B = 0)  fo4 (23.01 fF, kit 17.32 fF)  fall  338.0  337.1  1.00
   A (B = 0)  15 fF at 150 ps               rise  324.9  518.1  0.63
   A (B = 0)  15 fF at 150 ps               fall  354.1  367.1  0.96
   A (B = 1)  1 fF                          rise  210.4  181.0  1.16
   A (B = 1)  1 fF                          fall  154.9  80.5   1.92
   A (B = 1)  5 fF                          rise  255.2  271.0  0.94
   A (B = 1)  5 fF                          fall  184.2  118.8  1.55
   A (B = 1)  20 fF                         rise  390.0  602.8  0.65
   A (B = 1)  20 fF                         fall  252.6  254.9  0.99
   A (B = 1)  fo4 (23.01 fF, kit 17.32 fF)  rise  415.8  543.7  0.76
   A (B = 1)  fo4 (23.01 fF, kit 17.32 fF)  fall  264.3  230.9  1.14
   A (B = 1)  15 fF at 150 ps               rise  394.9  539.1  0.73
   A (B = 1)  15 fF at 150 ps               fall  281.2  244.1  1.15
   B (A = 0)  1 fF                          rise  208.3  184.1  1.13
   B (A = 0)  1 fF                          fall  297.2  208.5  1.43
   B (A = 0)  5 fF                          rise  254.6  271.4  0.94
   B (A = 0)  5 fF                          fall  327.5  241.6  1.36
   B (A = 0)  20 fF                         rise  390.2  596.7  0.65
   B (A = 0)  20 fF                         fall  397.2  329.8  1.20
   B (A = 0)  fo4 (12.10 fF, kit 17.16 fF)  rise  321.3  534.9  0.60
   B (A = 0)  fo4 (12.10 fF, kit 17.16 fF)  fall  364.0  314.6  1.16
   B (A = 0)  15 fF at 150 ps               rise  381.8  524.7  0.73
   B (A = 0)  15 fF at 150 ps               fall  424.6  344.1  1.23
   B (A = 1)  1 fF                          rise  288.2  154.2  1.87
   B (A = 1)  1 fF                          fall  241.7  74.2   3.26
   B (A = 1)  5 fF                          rise  332.5  245.5  1.35
   B (A = 1)  5 fF                          fall  271.3  112.7  2.41
   B (A = 1)  20 fF                         rise  466.9  578.4  0.81
   B (A = 1)  20 fF                         fall  339.9  248.8  1.37
   B (A = 1)  fo4 (12.10 fF, kit 17.16 fF)  rise  398.2  515.6  0.77
   B (A = 1)  fo4 (12.10 fF, kit 17.16 fF)  fall  307.1  223.3  1.37
   B (A = 1)  15 fF at 150 ps               rise  471.6  513.1  0.92
   B (A = 1)  15 fF at 150 ps               fall  354.6  242.8  1.46
   =========  ============================  ====  =====  =====  =====

.. table:: Output slew at ss (ps)

   =========  ============================  ====  =====  =====  =====
   Input      Load                          Edge  Cell   Kit    Ratio
   =========  ============================  ====  =====  =====  =====
   A (B = 0)  1 fF                          rise  42.1   108.6  0.39
   A (B = 0)  1 fF                          fall  32.8   47.4   0.69
   A (B = 0)  5 fF                          rise  88.2   228.0  0.39
   A (B = 0)  5 fF                          fall  53.5   74.7   0.72
   A (B = 0)  20 fF                         rise  260.5  672.6  0.39
   A (B = 0)  20 fF                         fall  119.2  166.5  0.72
   A (B = 0)  fo4 (23.01 fF, kit 17.32 fF)  rise  295.8  593.3  0.50
   A (B = 0)  fo4 (23.01 fF, kit 17.32 fF)  fall  132.3  150.3  0.88
   A (B = 0)  15 fF at 150 ps               rise  202.4  524.5  0.39
   A (B = 0)  15 fF at 150 ps               fall  97.5   136.3  0.72
   A (B = 1)  1 fF                          rise  42.2   130.4  0.32
   A (B = 1)  1 fF                          fall  32.6   56.9   0.57
   A (B = 1)  5 fF                          rise  88.6   250.2  0.35
   A (B = 1)  5 fF                          fall  53.4   104.4  0.51
   A (B = 1)  20 fF                         rise  260.7  695.9  0.37
   A (B = 1)  20 fF                         fall  119.2  282.4  0.42
   A (B = 1)  fo4 (23.01 fF, kit 17.32 fF)  rise  296.0  616.4  0.48
   A (B = 1)  fo4 (23.01 fF, kit 17.32 fF)  fall  132.4  250.6  0.53
   A (B = 1)  15 fF at 150 ps               rise  202.6  547.5  0.37
   A (B = 1)  15 fF at 150 ps               fall  97.6   222.9  0.44
   B (A = 0)  1 fF                          rise  44.8   130.3  0.34
   B (A = 0)  1 fF                          fall  36.1   47.5   0.76
   B (A = 0)  5 fF                          rise  91.1   250.2  0.36
   B (A = 0)  5 fF                          fall  55.9   75.1   0.74
   B (A = 0)  20 fF                         rise  261.4  695.9  0.38
   B (A = 0)  20 fF                         fall  120.1  166.9  0.72
   B (A = 0)  fo4 (12.10 fF, kit 17.16 fF)  rise  170.7  611.6  0.28
   B (A = 0)  fo4 (12.10 fF, kit 17.16 fF)  fall  86.5   149.7  0.58
   B (A = 0)  15 fF at 150 ps               rise  203.6  547.5  0.37
   B (A = 0)  15 fF at 150 ps               fall  98.8   136.6  0.72
   B (A = 1)  1 fF                          rise  41.5   108.8  0.38
   B (A = 1)  1 fF                          fall  32.5   56.8   0.57
   B (A = 1)  5 fF                          rise  87.8   227.9  0.39
   B (A = 1)  5 fF                          fall  53.3   104.4  0.51
   B (A = 1)  20 fF                         rise  260.3  672.6  0.39
   B (A = 1)  20 fF                         fall  119.2  282.4  0.42
   B (A = 1)  fo4 (12.10 fF, kit 17.16 fF)  rise  168.7  588.4  0.29
   B (A = 1)  fo4 (12.10 fF, kit 17.16 fF)  fall  85.0   248.6  0.34
   B (A = 1)  15 fF at 150 ps               rise  202.1  524.5  0.39
   B (A = 1)  15 fF at 150 ps               fall  97.5   222.9  0.44
   =========  ============================  ====  =====  =====  =====

Driven delay
============

In the tables above an ideal ramp drives each input, so a heavier input costs its driver
nothing. Here each input of ptl_xor2_1 and of sky130_fd_sc_hd__xor2_1 is driven by the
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

   =========  =============  ====  =====  =====  =====
   Input      Point          Edge  Cell   Kit    Ratio
   =========  =============  ====  =====  =====  =====
   A (B = 0)  5 fF, 50 ps    rise  180.1  222.8  0.81
   A (B = 0)  5 fF, 50 ps    fall  177.6  194.4  0.91
   A (B = 1)  5 fF, 50 ps    rise  185.2  204.6  0.91
   A (B = 1)  5 fF, 50 ps    fall  171.6  125.1  1.37
   A (B = 0)  15 fF, 150 ps  rise  287.3  420.7  0.68
   A (B = 0)  15 fF, 150 ps  fall  232.4  255.9  0.91
   A (B = 1)  15 fF, 150 ps  rise  270.3  377.9  0.72
   A (B = 1)  15 fF, 150 ps  fall  248.9  224.3  1.11
   B (A = 0)  5 fF, 50 ps    rise  198.5  234.9  0.85
   B (A = 0)  5 fF, 50 ps    fall  206.9  180.6  1.15
   B (A = 1)  5 fF, 50 ps    rise  227.0  188.0  1.21
   B (A = 1)  5 fF, 50 ps    fall  202.8  120.8  1.68
   B (A = 0)  15 fF, 150 ps  rise  301.9  428.6  0.70
   B (A = 0)  15 fF, 150 ps  fall  258.4  240.4  1.08
   B (A = 1)  15 fF, 150 ps  rise  306.2  361.4  0.85
   B (A = 1)  15 fF, 150 ps  fall  275.2  219.6  1.25
   =========  =============  ====  =====  =====  =====

.. table:: Driven delay behind a2111oi_0 at tt (ps)

   =========  =============  ====  =====  =====  =====
   Input      Point          Edge  Cell   Kit    Ratio
   =========  =============  ====  =====  =====  =====
   A (B = 0)  5 fF, 50 ps    rise  712.1  610.9  1.17
   A (B = 0)  5 fF, 50 ps    fall  232.7  241.9  0.96
   A (B = 1)  5 fF, 50 ps    rise  239.8  251.9  0.95
   A (B = 1)  5 fF, 50 ps    fall  712.9  525.8  1.36
   A (B = 0)  15 fF, 150 ps  rise  808.4  798.4  1.01
   A (B = 0)  15 fF, 150 ps  fall  302.5  321.2  0.94
   A (B = 1)  15 fF, 150 ps  rise  340.0  442.5  0.77
   A (B = 1)  15 fF, 150 ps  fall  778.3  637.0  1.22
   B (A = 0)  5 fF, 50 ps    rise  525.5  625.3  0.84
   B (A = 0)  5 fF, 50 ps    fall  248.8  226.0  1.10
   B (A = 1)  5 fF, 50 ps    rise  268.6  234.4  1.15
   B (A = 1)  5 fF, 50 ps    fall  526.8  503.3  1.05
   B (A = 0)  15 fF, 150 ps  rise  622.9  812.8  0.77
   B (A = 0)  15 fF, 150 ps  fall  319.7  304.5  1.05
   B (A = 1)  15 fF, 150 ps  rise  367.1  425.5  0.86
   B (A = 1)  15 fF, 150 ps  fall  592.9  624.3  0.95
   =========  =============  ====  =====  =====  =====

ss (ss models, 1.60 V, 100 C)
-----------------------------

.. table:: Driven delay behind inv_2 at ss (ps)

   =========  =============  ====  =====  =====  =====
   Input      Point          Edge  Cell   Kit    Ratio
   =========  =============  ====  =====  =====  =====
   A (B = 0)  5 fF, 50 ps    rise  274.6  325.7  0.84
   A (B = 0)  5 fF, 50 ps    fall  294.9  296.0  1.00
   A (B = 1)  5 fF, 50 ps    rise  292.1  301.8  0.97
   A (B = 1)  5 fF, 50 ps    fall  273.5  187.6  1.46
   A (B = 0)  15 fF, 150 ps  rise  415.1  597.9  0.69
   A (B = 0)  15 fF, 150 ps  fall  379.0  390.8  0.97
   A (B = 1)  15 fF, 150 ps  rise  419.6  557.8  0.75
   A (B = 1)  15 fF, 150 ps  fall  371.0  328.0  1.13
   B (A = 0)  5 fF, 50 ps    rise  312.6  343.2  0.91
   B (A = 0)  5 fF, 50 ps    fall  352.7  276.0  1.28
   B (A = 1)  5 fF, 50 ps    rise  358.8  277.6  1.29
   B (A = 1)  5 fF, 50 ps    fall  328.9  180.1  1.83
   B (A = 0)  15 fF, 150 ps  rise  453.0  609.4  0.74
   B (A = 0)  15 fF, 150 ps  fall  433.0  368.3  1.18
   B (A = 1)  15 fF, 150 ps  rise  481.0  533.7  0.90
   B (A = 1)  15 fF, 150 ps  fall  425.3  320.1  1.33
   =========  =============  ====  =====  =====  =====

.. table:: Driven delay behind a2111oi_0 at ss (ps)

   =========  =============  ====  ======  ======  =====
   Input      Point          Edge  Cell    Kit     Ratio
   =========  =============  ====  ======  ======  =====
   A (B = 0)  5 fF, 50 ps    rise  1151.3  959.6   1.20
   A (B = 0)  5 fF, 50 ps    fall  392.8   380.3   1.03
   A (B = 1)  5 fF, 50 ps    rise  389.4   387.0   1.01
   A (B = 1)  5 fF, 50 ps    fall  1162.4  835.2   1.39
   A (B = 0)  15 fF, 150 ps  rise  1282.2  1220.3  1.05
   A (B = 0)  15 fF, 150 ps  fall  484.9   486.0   1.00
   A (B = 1)  15 fF, 150 ps  rise  524.8   653.0   0.80
   A (B = 1)  15 fF, 150 ps  fall  1248.2  994.5   1.26
   B (A = 0)  5 fF, 50 ps    rise  857.5   984.1   0.87
   B (A = 0)  5 fF, 50 ps    fall  426.9   355.9   1.20
   B (A = 1)  5 fF, 50 ps    rise  432.5   360.9   1.20
   B (A = 1)  5 fF, 50 ps    fall  869.1   807.3   1.08
   B (A = 0)  15 fF, 150 ps  rise  988.6   1245.0  0.79
   B (A = 0)  15 fF, 150 ps  fall  519.8   461.3   1.13
   B (A = 1)  15 fF, 150 ps  rise  567.5   627.8   0.90
   B (A = 1)  15 fF, 150 ps  fall  955.3   981.8   0.97
   =========  =============  ====  ======  ======  =====

Each cell's slowest state and output edge at each point are these.

======  =========  =====  =============  =========  ========  =====
Corner  Driver     Input  Point          Cell (ps)  Kit (ps)  Ratio
======  =========  =====  =============  =========  ========  =====
tt      inv_2      A      5 fF, 50 ps    185.2      222.8     0.831
tt      inv_2      A      15 fF, 150 ps  287.3      420.7     0.683
tt      inv_2      B      5 fF, 50 ps    227.0      234.9     0.967
tt      inv_2      B      15 fF, 150 ps  306.2      428.6     0.714
tt      a2111oi_0  A      5 fF, 50 ps    712.9      610.9     1.167
tt      a2111oi_0  A      15 fF, 150 ps  808.4      798.4     1.013
tt      a2111oi_0  B      5 fF, 50 ps    526.8      625.3     0.843
tt      a2111oi_0  B      15 fF, 150 ps  622.9      812.8     0.766
ss      inv_2      A      5 fF, 50 ps    294.9      325.7     0.905
ss      inv_2      A      15 fF, 150 ps  419.6      597.9     0.702
ss      inv_2      B      5 fF, 50 ps    358.8      343.2     1.045
ss      inv_2      B      15 fF, 150 ps  481.0      609.4     0.789
ss      a2111oi_0  A      5 fF, 50 ps    1162.4     959.6     1.211
ss      a2111oi_0  A      15 fF, 150 ps  1282.2     1220.3    1.051
ss      a2111oi_0  B      5 fF, 50 ps    869.1      984.1     0.883
ss      a2111oi_0  B      15 fF, 150 ps  988.6      1245.0    0.794
======  =========  =====  =============  =========  ========  =====

Switching energy
================

The switching energy of an input is the energy of one rising and one falling edge, summed
over the outputs, at 5 fF and 50 ps. As in the Liberty tables it is the supply charge
times VDD, less leakage and less the charge that the load took, times VDD, on the edge
that charges it. The target is at most 1.3 times the kit cell's (ibsplitvt design guide,
section "Sizing and comparison").

======  =========  =========  ========  =====
Corner  Input      Cell (fJ)  Kit (fJ)  Ratio
======  =========  =========  ========  =====
tt      A (B = 0)  51.78      29.06     1.78
tt      A (B = 1)  50.99      16.93     3.01
tt      B (A = 0)  75.28      28.04     2.69
tt      B (A = 1)  77.44      15.20     5.09
ss      A (B = 0)  41.28      23.89     1.73
ss      A (B = 1)  40.55      14.07     2.88
ss      B (A = 0)  60.46      23.13     2.61
ss      B (A = 1)  62.53      12.80     4.88
======  =========  =========  ========  =====

Leakage
=======

Leakage is the DC operating point in every input state at gmin = 1e-15. Each state stands
beside the state of sky130_fd_sc_hd__xor2_1 with the same logical inputs.

======  =  =  =========  ========  =====
Corner  A  B  Cell (pW)  Kit (pW)  Ratio
======  =  =  =========  ========  =====
tt      0  0  21.9       3.13      7.01
tt      0  1  19.7       3.08      6.40
tt      1  0  21.9       0.549     39.89
tt      1  1  24.1       2.93      8.21
ss      0  0  67.2       14.4      4.68
ss      0  1  81.9       17.1      4.78
ss      1  0  67.2       17.3      3.88
ss      1  1  52.6       11.2      4.70
======  =  =  =========  ========  =====

The worst and the least state of each cell are these.

======  =======================  ============  ==========  ============  ==========
Corner  Cell                     Worst state   Worst (pW)  Least state   Least (pW)
======  =======================  ============  ==========  ============  ==========
tt      ptl_xor2_1               A = 1, B = 1  24.1        A = 0, B = 1  19.7
tt      sky130_fd_sc_hd__xor2_1  A = 0, B = 0  3.13        A = 1, B = 0  0.549
ss      ptl_xor2_1               A = 0, B = 1  81.9        A = 1, B = 1  52.6
ss      sky130_fd_sc_hd__xor2_1  A = 1, B = 0  17.3        A = 1, B = 1  11.2
======  =======================  ============  ==========  ============  ==========

Targets
=======

The targets are set at tt (ibsplitvt design guide, section "Sizing and comparison").
Delays are taken from A against sky130_fd_sc_hd__xor2_1 from A, with an ideal ramp as in
the Liberty tables, which is the figure that STA uses. Each delay target holds at both
points, 5 fF with a 50 ps input slew and the block point, 15 fF with 150 ps. Where an
input has more than one sensitising state, each cell's slower state is taken, as STA takes
it for setup. The energy of each input is that of the Switching energy section, one rising
and one falling edge at 5 fF, and must be at most 1.3 times the kit cell's. Leakage is
each cell's worst state, because this is a pass-transistor cell.

===================  =============  ========  ========  =====  ============  ======
Figure               Point          Cell      Kit       Ratio  Target        Result
===================  =============  ========  ========  =====  ============  ======
Fall delay from A    5 fF, 50 ps    157.1 ps  175.8 ps  0.894  at most 0.70  missed
Fall delay from A    15 fF, 150 ps  232.6 ps  256.2 ps  0.908  at most 0.70  missed
Rise delay from A    5 fF, 50 ps    164.9 ps  187.8 ps  0.878  at most 0.70  missed
Rise delay from A    15 fF, 150 ps  269.9 ps  381.4 ps  0.708  at most 0.70  missed
Energy of A (B = 0)  5 fF, 50 ps    51.78 fJ  29.06 fJ  1.782  at most 1.30  missed
Energy of A (B = 1)  5 fF, 50 ps    50.99 fJ  16.93 fJ  3.012  at most 1.30  missed
Energy of B (A = 0)  5 fF, 50 ps    75.28 fJ  28.04 fJ  2.685  at most 1.30  missed
Energy of B (A = 1)  5 fF, 50 ps    77.44 fJ  15.20 fJ  5.093  at most 1.30  missed
Worst-state leakage  DC             24.1 pW   3.13 pW   7.700  at most 5.00  missed
===================  =============  ========  ========  =====  ============  ======

Each figure above was taken in the case below.

===================  =============  ====================  =======================
Figure               Point          ptl_xor2_1            sky130_fd_sc_hd__xor2_1
===================  =============  ====================  =======================
Fall delay from A    5 fF, 50 ps    X falling with B = 0  X falling with B = 0
Fall delay from A    15 fF, 150 ps  X falling with B = 0  X falling with B = 0
Rise delay from A    5 fF, 50 ps    X rising with B = 1   X rising with B = 1
Rise delay from A    15 fF, 150 ps  X rising with B = 1   X rising with B = 1
Worst-state leakage  DC             A = 1, B = 1          A = 0, B = 0
===================  =============  ====================  =======================
