// rebank_dpgen_1: double-edge pulse generator, drive 1.  Behavioural model: every CLK edge, rising or
// falling, makes P go high and PB low for PW ns.  PW is the pulse width at tt 27 C 1.80 V with the rated
// load (schematic with flow/pulse.py's parasitic estimate, docs/pulse-family-notes.md); the real width
// depends on corner, temperature, supply and load (flow/pulse.py measures it).  Edges closer together than
// PW are outside the rating (the model then ends the pulse at the second edge).  With specify paths on
// (iverilog -gspecify) P and PB change at the specify block's CLK -> P/PB delays after the edge instead: PW is
// shorter than the delay to the pulse's end, so it only orders the events.  An X or Z on CLK makes P
// and PB unknown until PW after the next clean edge.  A CLK at 0 or 1 when the model starts (time 0) is at
// rest: P = 0 and PB = 1 from then on, and the first edge from it makes a pulse.
`timescale 1ns / 1ps
`celldefine
module rebank_dpgen_1 (
    input  CLK,
`ifdef USE_POWER_PINS
    input VGND,
    input VNB,
    input VPB,
    input VPWR,
`endif
    output P,
    output PB
);
    parameter PW = 0.52;
    reg c;                  // CLK before the event at hand
    reg t;                  // toggles on every clean CLK edge
    reg s;                  // 1 from a clean start until tl has its first value
    wire #(PW) tl = t;      // t, PW later (X until then: a delayed net starts unknown)
    wire td = s ? 1'b0 : tl;    // P is high while t and td differ; after a clean start t was 0 before time 0
    always @(tl) s = 1'b0;
    initial begin
        // CLK as the model finds it, read just before it waits for the first event: a value CLK had
        // before (a declaration's value makes no event) is then the start, and a change the model does
        // see at time 0 (X -> 0) is an edge from X as any other.
        c = CLK;
        t = (c === 1'b0 || c === 1'b1) ? 1'b0 : 1'bx;
        s = t === 1'b0;
        forever @(CLK) begin
            if (CLK === 1'b0 || CLK === 1'b1) t = (c === 1'b0 || c === 1'b1) ? ~t : 1'b0;
            else begin
                t = 1'bx;
                s = 1'b0;
            end
            c = CLK;
        end
    end
    xor (P, t, td);
    xnor (PB, t, td);
    // timing arcs as in the Liberty (non-unate CLK -> pulse arcs, minimum CLK high and low phases)
    specify
        // numbers from the Liberty rebank__tt_027C_1v80 at input slew 53.1 ps, load 5 fF (flow/model_delays.py: make models)
        (CLK *> P) = (0.236, 0.788);
        (CLK *> PB) = (0.863, 0.263);
        $width(posedge CLK, 0.534);
        $width(negedge CLK, 0.763);
    endspecify
endmodule
`endcelldefine
