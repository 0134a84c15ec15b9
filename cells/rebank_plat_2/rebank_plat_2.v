// rebank_plat_2: pulse-gated transparent latch, drive 2.  Q follows D while P = 1 and PB = 0, holds while
// P = 0 and PB = 1.  Any other P/PB pair (not complementary, X or Z) is outside the cell's use: Q keeps its
// value only if it equals D, else becomes X.
`timescale 1ns / 1ps
`celldefine
module rebank_plat_2 (
    input  D,
    input  P,
    input  PB,
`ifdef USE_POWER_PINS
    input VGND,
    input VNB,
    input VPB,
    input VPWR,
`endif
    output Q
);
    reg q;
    always @(D or P or PB)
        if (P === 1'b1 && PB === 1'b0) q = D;
        else if (!(P === 1'b0 && PB === 1'b1) && q !== D) q = 1'bx;
    buf (Q, q);
    // timing arcs as in the Liberty (latch enabled by P; PB is P's complement and carries no arc of its own)
    specify
        // numbers from the Liberty rebank__tt_027C_1v80 at input slew 53.1 ps, load 5 fF (flow/model_delays.py: make models)
        (D => Q) = (0.147, 0.167);
        (posedge P => (Q +: D)) = (0.159, 0.176);
        $setuphold(negedge P, posedge D, 0.110, -0.077);
        $setuphold(negedge P, negedge D, 0.131, -0.068);
        $width(posedge P, 0.167);
    endspecify
endmodule
`endcelldefine
