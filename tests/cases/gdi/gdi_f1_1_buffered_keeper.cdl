* The buffered gdi_f1_1 schematic with a half-keeper put back, as a schematic whose keeper the buffered stand-in lacks
.SUBCKT gdi_f1_1 G P VGND VNB VPB VPWR Y
*.PININFO G:I P:I VGND:I VNB:I VPB:I VPWR:I Y:O
XMB PB P VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMBP PB P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMS0 PS PB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMS1 PS PB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMSP0 PS PB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMSP1 PS PB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN N G VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 N G PS VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP1 N G PS VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMR N PB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMK N NB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMI NB N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMIP NB N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMO0 Y NB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMO1 Y NB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMOP0 Y NB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMOP1 Y NB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS
