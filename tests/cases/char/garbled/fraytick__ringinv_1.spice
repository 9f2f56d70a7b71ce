* fraytick__ringinv_1 cut short in the middle of a card
.subckt fraytick__ringinv_1 A Y VPWR VGND VPB VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
Cw0 A VGND
