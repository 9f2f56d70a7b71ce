* stand-in for an extracted error-detecting flop: the ports and resistors only, so that a
* session over it starts at once and needs no models
.subckt fraytick__errdff_1 D CLK CLKD Q ERR VPWR VGND VPB VNB
r1 D Q 1k
r2 D ERR 1k
r3 CLK VGND 1k
r4 CLKD VGND 1k
.ends fraytick__errdff_1
