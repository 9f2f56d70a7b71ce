tgdff setup, hold and clk to q, ss 100 C 1.6 V
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ss
.include tgdff.spice
.temp 100
.param vdd=1.6

* level: D value that the CLK edge at 3 ns must capture (1 high, 0 low)
* arrive, leave: mid-points of the D edges to and away from that value
.param level=1 arrive=2.2n leave=10n
.param ramp={40p/0.6} start={(1-level)*vdd} target={level*vdd}

* the edge at 1 ns loads the opposite value into Q
VPWR vpwr 0 {vdd}
VCLK clk 0 pwl(0 0 {1n-ramp/2} 0 {1n+ramp/2} {vdd} {2n-ramp/2} {vdd} {2n+ramp/2} 0 {3n-ramp/2} 0 {3n+ramp/2} {vdd})
VD d 0 pwl(0 {start} {arrive-ramp/2} {start} {arrive+ramp/2} {target} {leave-ramp/2} {target} {leave+ramp/2} {start})

X1 d clk q vpwr 0 vpwr 0 tgdff
C1 q 0 6f
.end
