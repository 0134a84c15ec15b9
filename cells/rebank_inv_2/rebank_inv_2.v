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
        // numbers from the Liberty rebank__tt_027C_1v80 at input slew 53.1 ps, load 5 fF (flow/model_delays.py: make models)
        (A => Y) = (0.056, 0.033);
    endspecify
endmodule
`endcelldefine
