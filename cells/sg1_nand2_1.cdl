* sg1_nand2_1: split-gate NAND2, SG1
* All-LVT half in the bottom row and all-HVT half in the top row, outputs joined.
.SUBCKT sg1_nand2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
* all-LVT half
XMN0 Y B n_lvt VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMN1 n_lvt A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* all-HVT half
XMN2 Y B n_hvt VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 n_hvt A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
