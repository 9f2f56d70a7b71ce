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

fraytick::char::cell fraytick__tgmux2_1 {
    kind combinational
    pins {A0 input A1 input S input X output}
    function {X (S&A1)|(!S&A0)}
}

# storage nodes take the level of the stored state or of the master, so that
# each leakage state can be held in an operating point
fraytick::char::cell fraytick__tgdff_1 {
    kind flipflop
    pins {D input CLK input Q output}
    function {Q IQ}
    clock CLK
    next_state D
    storage {m1 master m2 !master m3 master s1 !state s2 state s3 !state}
}

# the shadow latch holds D while CLKD is low; x is the comparator's node
fraytick::char::cell fraytick__errdff_1 {
    kind flipflop
    pins {D input CLK input CLKD input Q output ERR output}
    function {Q IQ ERR IQ^IQS}
    clock CLK
    next_state D
    shadow_clock CLKD
    storage {m1 master m2 !master m3 master s1 !state s2 state s3 !state h1 shadow h2 !shadow h3 shadow x !error}
}
