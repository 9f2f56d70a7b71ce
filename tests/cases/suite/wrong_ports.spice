* stand-in netlist whose error-detecting flop lacks the CLKD port
.subckt fraytick__errdff_1 D CLK Q ERR VPWR VGND VPB VNB
r1 D Q 1k
r2 D ERR 1k
.ends fraytick__errdff_1
