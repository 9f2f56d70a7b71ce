tgdff transient cost, five parallel fixtures, tt 25 C 1.8 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include tgdff.spice
.temp 25

* D rises 300, 200, 100, 0 and -100 ps before the CLK mid-point
VPWR vpwr 0 1.8
VCLK clk 0 pwl(0 0 0.5n 0 0.75n 1.8 1.5n 1.8 1.75n 0 2.5n 0 2.75n 1.8)
VD1 d1 0 pwl(0 0 2.2n 0 2.45n 1.8)
VD2 d2 0 pwl(0 0 2.3n 0 2.55n 1.8)
VD3 d3 0 pwl(0 0 2.4n 0 2.65n 1.8)
VD4 d4 0 pwl(0 0 2.5n 0 2.75n 1.8)
VD5 d5 0 pwl(0 0 2.6n 0 2.85n 1.8)

X1 d1 clk q1 vpwr 0 vpwr 0 tgdff
X2 d2 clk q2 vpwr 0 vpwr 0 tgdff
X3 d3 clk q3 vpwr 0 vpwr 0 tgdff
X4 d4 clk q4 vpwr 0 vpwr 0 tgdff
X5 d5 clk q5 vpwr 0 vpwr 0 tgdff
C1 q1 0 2f
C2 q2 0 2f
C3 q3 0 2f
C4 q4 0 2f
C5 q5 0 2f
.end
