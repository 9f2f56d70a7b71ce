c2mos clocked inverter retention, ss 100 C 1.6 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 100

* stored: level written on x (1 high, 0 low)
* flip: 1 drives the data input to the opposite level after the clock stops
.param vdd=1.6 stored=1 flip=0 cload=2f

* the default gmin of 1 pS would carry about as much current as the leakage
.option gmin=1e-15 abstol=1e-15 chgtol=1e-18 reltol=1e-4
.param din_write={(1-stored)*vdd}
.param din_hold={flip ? stored*vdd : din_write}

VPWR vpwr 0 {vdd}

* clock stops in the holding phase at 1 ns, data moves at 2 ns
VCKN ckn 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
VCKP ckp 0 pwl(0 0 1n 0 1.05n {vdd})
VIN in 0 pwl(0 {din_write} 2n {din_write} 2.05n {din_hold})

* data devices on the rails, clocked devices next to the output
XPD np in vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC x ckp np vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC x ckn nn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND nn in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CX x 0 {cload}

* copy held at a forced output level, to read the net leakage by dc
.param vforce=1.6
VFIN fin 0 {din_hold}
VFKN fkn 0 0
VFKP fkp 0 {vdd}
XFPD fp fin vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFPC fx fkp fp vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFNC fx fkn fn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFND fn fin 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
VFX fx 0 {vforce}
.end
