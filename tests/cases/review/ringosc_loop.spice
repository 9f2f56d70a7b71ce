.subckt ringosc EN OUT VPWR VGND
XNAND n20 EN n0 VPWR VGND ringnand2
XINV1 n0 n1 VPWR VGND ringinv
XINV2 n1 n2 VPWR VGND ringinv
XINV3 n2 n3 VPWR VGND ringinv
XINV4 n3 n4 VPWR VGND ringinv
XINV5 n4 n5 VPWR VGND ringinv
XINV6 n5 n6 VPWR VGND ringinv
XINV7 n6 n7 VPWR VGND ringinv
XINV8 n7 n8 VPWR VGND ringinv
XINV9 n8 n9 VPWR VGND ringinv
XINV10 n9 n10 VPWR VGND ringinv
XINV11 n10 n11 VPWR VGND ringinv
XINV12 n11 n12 VPWR VGND ringinv
XINV13 n12 n13 VPWR VGND ringinv
XINV14 n13 n14 VPWR VGND ringinv
XINV15 n14 n15 VPWR VGND ringinv
XINV16 n15 n16 VPWR VGND ringinv
XINV17 n16 n17 VPWR VGND ringinv
XINV18 n17 n18 VPWR VGND ringinv
XINV19 n18 n19 VPWR VGND ringinv
XINV20 n19 n20 VPWR VGND ringinv
XBUF n20 OUT VPWR VGND ringinv
.ends ringosc
