* The gdi_f1_1 schematic with the half-keeper, as of commit cda9fac (git show cda9fac:cells/gdi_f1_1.cdl), against which the stand-in of its extraction is matched
* gdi_f1_1: modified GDI F1 gate, Y = !G & P
* The GDI pair makes N = !G & P with a degraded low from the LVT pfet; a first inverter with a
* high switching point (four stacked nfets) makes NB, an nfet half-keeper restores the low of N,
* and a second inverter drives Y.
.SUBCKT gdi_f1_1 G P VGND VNB VPB VPWR Y
*.PININFO G:I P:I VGND:I VNB:I VPB:I VPWR:I Y:O
* GDI pair: nfet source on VGND, LVT pfet source on P, bodies on the rails
XMN N G VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 N G P VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP1 N G P VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP2 N G P VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP3 N G P VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP4 N G P VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* first inverter N to NB, switching point well above the degraded low
XMI0 NB N I1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMI1 I1 N I2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMI2 I2 N I3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMI3 I3 N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMIP0 NB N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMIP1 NB N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMIP2 NB N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMIP3 NB N VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* half-keeper: restores the low of N
XMK N NB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* second inverter NB to Y
XMO0 Y NB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMO1 Y NB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMOP0 Y NB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMOP1 Y NB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS
