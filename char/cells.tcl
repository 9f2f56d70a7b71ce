fraytick::char::cell fraytick__ringinv_1 {
    kind combinational
    pins {A input Y output}
    function {Y !A}
}

fraytick::char::cell fraytick__strap_2 {
    kind physical
    supplies {VPWR VGND}
    dont_use 1
}
