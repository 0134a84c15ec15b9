// rebank_inv_2: Y = !A.  Behavioural model with a timing arc that matches the Liberty arc A -> Y.
`timescale 1ns / 1ps
`celldefine
module rebank_inv_2 (
    input  A,
`ifdef USE_POWER_PINS
    input VGND,
    input VNB,
    input VPB,
    input VPWR,
`endif
    output Y
);
    not (Y, A);
    specify
        (A => Y) = (0, 0);
    endspecify
endmodule
`endcelldefine
