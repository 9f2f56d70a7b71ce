* fraytick__strap_2: well strap, nwell tied to VPWR and substrate to VGND inside the cell
.SUBCKT fraytick__strap_2 VPWR VGND
*.PININFO VPWR:B VGND:B
.ENDS fraytick__strap_2
