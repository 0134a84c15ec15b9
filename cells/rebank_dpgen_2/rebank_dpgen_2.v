// rebank_dpgen_2: double-edge pulse generator, drive 2.  Behavioural model: every CLK edge, rising or
// falling, makes P go high and PB low for PW ns.  PW is the pulse width at tt 27 C 1.80 V with the rated
// load (schematic with flow/pulse.py's parasitic estimate, docs/pulse-family-notes.md); the real width
// depends on corner, temperature, supply and load (flow/pulse.py measures it).  Edges closer together than
// PW are outside the rating (the model then ends the pulse at the second edge).  An X or Z on CLK makes P
// and PB unknown until PW after the next clean edge.
`timescale 1ns / 1ps
`celldefine
module rebank_dpgen_2 (
`ifdef USE_POWER_PINS
    input VPWR,
    input VGND,
    input VPB,
    input VNB,
`endif
    input  CLK,
    output P,
    output PB
);
    parameter PW = 0.58;
    reg t;                  // toggles on every clean CLK edge
    wire #(PW) td = t;      // t, PW later: P is high while the two differ
    initial t = 1'b0;
    always @(CLK)
        if (CLK === 1'b0 || CLK === 1'b1) t = (t === 1'b0 || t === 1'b1) ? ~t : 1'b0;
        else t = 1'bx;
    xor (P, t, td);
    xnor (PB, t, td);
    // timing arcs as in the Liberty (non-unate CLK -> pulse arcs, minimum CLK high and low phases)
    specify
        (CLK *> P) = (0, 0);
        (CLK *> PB) = (0, 0);
        $width(posedge CLK, 0);
        $width(negedge CLK, 0);
    endspecify
endmodule
`endcelldefine
