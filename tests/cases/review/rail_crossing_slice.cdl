* fraytick__rail_crossing_slice: two inverters for the rail crossing trial, YA = !A, YB = !B
.SUBCKT fraytick__rail_crossing_slice A B YA YB VPWR VGND VPB VNB
*.PININFO A:I B:I YA:O YB:O VPWR:B VGND:B VPB:B VNB:B
XAN YA A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XAP YA A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XBN YB B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBP YB B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS fraytick__rail_crossing_slice
