* stand-in netlist whose control block makes ngspice print a line that no row of the
* session's table matches
.subckt fraytick__errdff_1 D CLK CLKD Q ERR VPWR VGND VPB VNB
r1 D Q 1k
r2 D ERR 1k
r3 CLK VGND 1k
r4 CLKD VGND 1k
.ends fraytick__errdff_1
.control
echo garbled line
.endc
