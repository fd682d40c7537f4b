* tgmux2_1: transmission-gate mux, X = S ? A1 : A0
* Input inverters make A0N, A1N and SN; two transmission gates pass A0N or A1N to M,
* and the output inverter restores X from M. LVT nfets in the gates and the output stage.
.SUBCKT tgmux2_1 A0 A1 S VGND VNB VPB VPWR X
*.PININFO A0:I A1:I S:I VGND:I VNB:I VPB:I VPWR:I X:O
* input inverters
XMNA0 A0N A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA0 A0N A0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMNA1 A1N A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA1 A1N A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XMNS SN S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPS SN S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
* transmission gates: A0N to M while S is low, A1N to M while S is high
XMT0N M SN A0N VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMT0P M S A0N VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMT1N M S A1N VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMT1P M SN A1N VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter M to X
XMNO0 X M VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMNO1 X M VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XMPO0 X M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMPO1 X M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS
