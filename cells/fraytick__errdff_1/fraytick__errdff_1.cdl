* fraytick__errdff_1: error-detecting flip-flop, main flop on CLK, shadow latch on CLKD
.SUBCKT fraytick__errdff_1 D CLK CLKD Q ERR VPWR VGND VPB VNB
*.PININFO D:I CLK:I CLKD:I Q:O ERR:O VPWR:B VGND:B VPB:B VNB:B
* clock inverters
XCBN clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCBP clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XCIN clki clkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCIP clki clkb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master, open while CLK is low
XMTN m1 clkb D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMTP m1 clki D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMIN m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMIP m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMFN m3 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMFP m3 m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMKN m1 clki m3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMKP m1 clkb m3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave, open while CLK is high
XSTN s1 clki m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSTP s1 clkb m2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSIN s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSIP s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSFN s3 s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSFP s3 s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XSKN s1 clkb s3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XSKP s1 clki s3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output
XQN Q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XQP Q s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* delayed clock inverters
XDBN dclkb CLKD VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDBP dclkb CLKD VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XDIN dclki dclkb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDIP dclki dclkb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* shadow latch, open while CLKD is low
XHTN h1 dclkb D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XHTP h1 dclki D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XHIN h2 h1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XHIP h2 h1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XHFN h3 h2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XHFP h3 h2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XHKN h1 dclki h3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XHKP h1 dclkb h3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* comparator on the slave's inner nodes, so that the load on Q does not slow ERR;
* x is low when the main flop and the shadow latch disagree
XXAN x s2 h3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XXAP x s3 h3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XXBN x s3 h2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XXBP x s2 h2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XEN ERR x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XEP ERR x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS fraytick__errdff_1
