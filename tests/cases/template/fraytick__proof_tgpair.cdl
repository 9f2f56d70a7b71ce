* two transmission gates sharing X, halves paired by gate net
.SUBCKT fraytick__proof_tgpair G GB A0 A1 X VPWR VGND VPB VNB
*.PININFO G:I GB:I A0:B A1:B X:B VPWR:B VGND:B VPB:B VNB:B
XN1 X G A0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 A0 GB X VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN2 A1 GB X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 X G A1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS fraytick__proof_tgpair
