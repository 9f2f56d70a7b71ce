tgdff transient cost, one fixture, tt 25 C 1.8 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include tgdff.spice
.temp 25

* ramps of 0.25 ns full swing (0.15 ns from 20 to 80%), D 200 ps before the CLK mid-point
VPWR vpwr 0 1.8
VCLK clk 0 pwl(0 0 0.5n 0 0.75n 1.8 1.5n 1.8 1.75n 0 2.5n 0 2.75n 1.8)
VD1 d1 0 pwl(0 0 2.3n 0 2.55n 1.8)

X1 d1 clk q1 vpwr 0 vpwr 0 tgdff
C1 q1 0 2f
.end
