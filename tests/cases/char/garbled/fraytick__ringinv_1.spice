* fraytick__ringinv_1 as extracted by Magic (build/extracted/fraytick__ringinv_1.spice), cut by hand in the middle of its first capacitor card
.subckt fraytick__ringinv_1 A Y VPWR VGND VPB VNB
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw0 A VGND
