off pull-up leakage, hvt against standard-vt, ss 100 C 1.6 V
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ss
.temp 100

* gate, source and bulk at vdd, drain held at 0 V
VPWR vpwr 0 1.6
VHVT dhvt 0 0
VSVT dsvt 0 0
XHVT dhvt vpwr vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSVT dsvt vpwr vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.end
