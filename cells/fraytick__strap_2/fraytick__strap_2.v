`timescale 1ns / 1ps
`celldefine
module fraytick__strap_2 (
`ifdef USE_POWER_PINS
    VPWR,
    VGND
`endif
);
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
`endif
endmodule
`endcelldefine
