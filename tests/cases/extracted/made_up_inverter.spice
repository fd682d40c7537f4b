* made_up_inverter, a made-up netlist in the form that Magic extracts
.subckt made_up_inverter A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3
+ w=0.42 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=1.5 as=0.05 ps=0.6 w=0.42 l=0.15
Cw0 A VGND 1e-16
Cw1 A Y 2e-16
Cw2 VGND Y 4e-16
Cw3 VPWR VGND 8e-16
.ends made_up_inverter
