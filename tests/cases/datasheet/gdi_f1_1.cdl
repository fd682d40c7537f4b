* gdi_f1_1: modified GDI F1 gate, Y = !G & P
* P is buffered by two inverters (PB, then PS), so that P drives gates only. The GDI pair
* makes N = !G & P with PS on the LVT pfets' sources, an nfet gated by PB restores the low of
* N, and two inverters (NB, then Y) buffer N onto Y.
.SUBCKT gdi_f1_1 G P VGND VNB VPB VPWR Y
*.PININFO G:I P:I VGND:I VNB:I VPB:I VPWR:I Y:O
* P buffer
XMB PB P VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMBP PB P VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMS0 PS PB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMS1 PS PB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMSP0 PS PB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMSP1 PS PB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* GDI pair: nfet source on VGND, LVT pfet source on PS, bodies on the rails
XMN N G VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 N G PS VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP1 N G PS VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* restore of the low of N, gated by P's complement
XMR N PB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output buffer N to NB to Y
XMI NB N VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMIP NB N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMO0 Y NB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMO1 Y NB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMOP0 Y NB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMOP1 Y NB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS
