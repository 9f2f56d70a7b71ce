ring of a nand2 and 20 inverters, standard-vt pull-ups, ss 100 C 1.6 V
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ss
.include ringosc_loop.spice
.temp 100
.param vdd=1.6

.subckt ringinv A Y VPWR VGND
XN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ringinv

.subckt ringnand2 A B Y VPWR VGND
XNA Y A mid VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNB mid B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPA Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPB Y B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ringnand2

* EN rises at 1 ns, OUT unloaded
VPWR vpwr 0 {vdd}
VEN en 0 pwl(0 0 1n 0 1.0667n {vdd})
XRING en out vpwr 0 ringosc
.end
