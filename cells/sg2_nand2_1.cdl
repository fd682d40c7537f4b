* sg2_nand2_1: split-gate NAND2, SG2
* Fast-fall half (LVT nfets, HVT pfets) drives Y_F; fast-rise half (HVT nfets,
* LVT pfets) drives Y_R. A_F and B_F gate every pfet, A_R and B_R every nfet.
.SUBCKT sg2_nand2_1 A_F A_R B_F B_R VGND VNB VPB VPWR Y_F Y_R
*.PININFO A_F:I A_R:I B_F:I B_R:I VGND:I VNB:I VPB:I VPWR:I Y_F:O Y_R:O
* fast-fall half
XMN0 Y_F B_R n_fall VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN1 n_fall A_R VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP0 Y_F A_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP1 Y_F B_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* fast-rise half
XMN2 Y_R A_R n_rise VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 n_rise B_R VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 Y_R A_F VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP3 Y_R B_F VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS
