// gate_fixture: the model timing gate's fixture (tests/cases/gates/model_timing/README there): a latch model whose
// specify numbers equal the values of base.report exactly.  Q follows D while P = 1, holds while P = 0.
`timescale 1ns / 1ps
`celldefine
module gate_fixture (
    input  D,
    input  P,
    input  PB,
    output Q
);
    reg q;
    always @(D or P or PB)
        if (P === 1'b1 && PB === 1'b0) q = D;
        else if (!(P === 1'b0 && PB === 1'b1) && q !== D) q = 1'bx;
    buf (Q, q);
    specify
        (D => Q) = (0.150, 0.140);
        (posedge P => (Q +: D)) = (0.170, 0.160);
        $setuphold(negedge P, posedge D, 0.100, -0.080);
        $setuphold(negedge P, negedge D, 0.110, -0.070);
        $width(posedge P, 0.150);
    endspecify
endmodule
`endcelldefine
