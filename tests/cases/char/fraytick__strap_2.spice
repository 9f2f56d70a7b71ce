* fraytick__strap_2, written by hand in the form of the sign-off extraction
.subckt fraytick__strap_2 VPWR VGND
Cw0 VGND VPWR 2.2e-16
.ends fraytick__strap_2
