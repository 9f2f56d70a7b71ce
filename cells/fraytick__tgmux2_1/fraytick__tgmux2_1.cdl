* fraytick__tgmux2_1: transmission-gate 2:1 mux, X = S ? A1 : A0
.SUBCKT fraytick__tgmux2_1 A0 A1 S X VPWR VGND VPB VNB
*.PININFO A0:I A1:I S:I X:O VPWR:B VGND:B VPB:B VNB:B
* select inverter
XSN sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSP sb S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* A0 passes while S is low, A1 while S is high
XA0N m sb A0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA0P m S A0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA1N m S A1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA1P m sb A1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output buffer
XBN mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBP mb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XXN X mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XXP X mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS fraytick__tgmux2_1
