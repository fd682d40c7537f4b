* sg1_nand2_1 stand-in, a made-up netlist in the form that Magic extracts
.subckt sg1_nand2_1 A B VGND VNB VPB VPWR Y
X0 Y B n1 VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37
+ w=0.42 l=0.15
X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
C0 A VGND 1e-16
C1 Y VGND 4e-16
R0 n1 n2 10
.ends
