// rebank_detff_1: double-edge-triggered D flip-flop, drive 1.  Q takes D at every clean CLK edge, rising
// (0 -> 1) and falling (1 -> 0).  An edge from or to X/Z makes Q unknown unless Q already equals D.  A CLK
// at 0 or 1 when the model starts (time 0) is a clean start: the first edge from it takes D.
`timescale 1ns / 1ps
`celldefine
module rebank_detff_1 (
    input  CLK,
    input  D,
`ifdef USE_POWER_PINS
    input VGND,
    input VNB,
    input VPB,
    input VPWR,
`endif
    output Q
);
    reg q;
    reg c;                  // CLK before the event at hand
    initial begin
        // CLK as the model finds it, read just before it waits for the first event: a value CLK had
        // before (a declaration's value makes no event) is then the start, and a change the model does
        // see at time 0 (X -> 0) is an edge from X as any other.
        c = CLK;
        forever @(CLK) begin
            if ((CLK === 1'b0 || CLK === 1'b1) && (c === 1'b0 || c === 1'b1)) q <= D;
            else if (q !== D) q <= 1'bx;
            c = CLK;
        end
    end
    buf (Q, q);
    specify
        // numbers from the Liberty rebank__tt_027C_1v80 at input slew 53.1 ps, load 5 fF (flow/model_delays.py: make models)
        (posedge CLK => (Q +: D)) = (0.294, 0.270);
        (negedge CLK => (Q +: D)) = (0.413, 0.389);
        $setuphold(posedge CLK, posedge D, -0.135, 0.599);
        $setuphold(posedge CLK, negedge D, -0.102, 0.537);
        $setuphold(negedge CLK, posedge D, -0.273, 0.748);
        $setuphold(negedge CLK, negedge D, -0.243, 0.684);
        $width(posedge CLK, 0.112);
        $width(negedge CLK, 0.184);
    endspecify
endmodule
`endcelldefine
