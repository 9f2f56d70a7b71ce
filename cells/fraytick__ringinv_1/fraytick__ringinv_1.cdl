* fraytick__ringinv_1: ring-oscillator inverter stage, Y = !A
.SUBCKT fraytick__ringinv_1 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:B VGND:B VPB:B VNB:B
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS fraytick__ringinv_1
