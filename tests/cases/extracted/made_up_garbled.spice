* made_up_garbled, a made-up netlist whose second device lost its sizes
.subckt made_up_garbled A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt
Cw0 A Y 2e-16
.ends made_up_garbled
