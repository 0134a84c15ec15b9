// rebank_detff_2: double-edge-triggered D flip-flop, drive 2.  Q takes D at every clean CLK edge, rising
// (0 -> 1) and falling (1 -> 0).  An edge from or to X/Z makes Q unknown unless Q already equals D.
`timescale 1ns / 1ps
`celldefine
module rebank_detff_2 (
`ifdef USE_POWER_PINS
    input VPWR,
    input VGND,
    input VPB,
    input VNB,
`endif
    input  CLK,
    input  D,
    output Q
);
    reg q, c;
    initial c = 1'bx;
    always @(CLK) begin
        if ((CLK === 1'b0 || CLK === 1'b1) && (c === 1'b0 || c === 1'b1)) q <= D;
        else if (q !== D) q <= 1'bx;
        c = CLK;
    end
    buf (Q, q);
    specify
        (posedge CLK => (Q +: D)) = (0, 0);
        (negedge CLK => (Q +: D)) = (0, 0);
        $setuphold(posedge CLK, D, 0, 0);
        $setuphold(negedge CLK, D, 0, 0);
        $width(posedge CLK, 0);
        $width(negedge CLK, 0);
    endspecify
endmodule
`endcelldefine
