* fraytick__ringinv_1, written by hand in the form of the sign-off extraction
.subckt fraytick__ringinv_1 A Y VPWR VGND VPB VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1176 pd=1.4 as=0.1176 ps=1.4 w=0.42 l=0.15
Cw0 A VGND 1.1e-16
Cw1 A VPWR 9e-17
Cw2 A Y 4e-17
Cw3 VGND Y 1.4e-16
Cw4 VPWR Y 1.2e-16
Cw5 VGND VPWR 3.1e-16
.ends fraytick__ringinv_1
