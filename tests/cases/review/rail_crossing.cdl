* fraytick__rail_crossing: the trial slice and a strap over a wiring channel, GAP to A through
* the VGND rail opening, END to B round the row's end
.SUBCKT fraytick__rail_crossing GAP END YA YB VPWR VGND
*.PININFO GAP:I END:I YA:O YB:O VPWR:B VGND:B
XS VPWR VGND fraytick__strap_2
XT GAP END YA YB VPWR VGND VPWR VGND fraytick__rail_crossing_slice
.ENDS fraytick__rail_crossing
