// tests/cases/pulse/models_tb.v -- Icarus check of the pulse family's Verilog models (docs/pulse-family/*/*.v).
//   iverilog -g2012 -o build/models_tb.vvp tests/cases/pulse/models_tb.v cells/rebank_{dpgen,plat}_*/*.v docs/pulse-family/rebank_*/rebank_*.v
//   vvp -n build/models_tb.vvp          -> "MODELS PASS checks=N" or "MODELS FAIL ..." (and $fatal)
// Random D and CLK (edges 2-9 ns apart, D changes between edges, never within the 0.5 ns pulse): every
// detff_1/_2 must hold the D value of the last CLK edge; rebank_dpgen_1 driving rebank_plat_1 (the detff's
// two halves as separate cells) must agree; dpgen must pulse (P=1, PB=0) right after each edge and rest
// (P=0, PB=1) before the next; the latch must be transparent during a pulse and hold outside it.
`timescale 1ns / 1ps
module models_tb;
    reg clk, d, pp, ppb;
    wire q1, q2, p, pb, ql, qt, qt2;
    rebank_detff_1 u1 (.CLK(clk), .D(d), .Q(q1));
    rebank_detff_2 u2 (.CLK(clk), .D(d), .Q(q2));
    rebank_dpgen_1 ug (.CLK(clk), .P(p), .PB(pb));
    rebank_plat_1  ul (.D(d), .P(p), .PB(pb), .Q(ql));
    wire p2, pb2, qg2;
    rebank_dpgen_2 ug2 (.CLK(clk), .P(p2), .PB(pb2));
    rebank_plat_2  ul2 (.D(d), .P(p2), .PB(pb2), .Q(qg2));
    rebank_plat_1  ut (.D(d), .P(pp), .PB(ppb), .Q(qt));
    rebank_plat_2  ut2 (.D(d), .P(pp), .PB(ppb), .Q(qt2));
    integer i, errors = 0, checks = 0, seed = 7;
    reg want_q;
    task check(input got, input want, input [8*24-1:0] what);
        begin
            checks = checks + 1;
            if (got !== want) begin
                errors = errors + 1;
                if (errors < 10) $display("MODELS mismatch at %0t: %0s = %b, expected %b", $time, what, got, want);
            end
        end
    endtask
    initial begin
        clk = 0; d = 0; pp = 0; ppb = 1;
        #5 clk = 1;                     // first clean edge
        want_q = 0;
        for (i = 0; i < 400; i = i + 1) begin
            #0.2 check(p, 1'b1, "dpgen_1 P in pulse"); check(pb, 1'b0, "dpgen_1 PB in pulse");
            check(p2, 1'b1, "dpgen_2 P in pulse");
            #0.6 check(p, 1'b0, "dpgen_1 P at rest"); check(pb, 1'b1, "dpgen_1 PB at rest");
            check(q1, want_q, "detff_1 Q"); check(q2, want_q, "detff_2 Q");
            check(ql, want_q, "dpgen_1+plat_1 Q"); check(qg2, want_q, "dpgen_2+plat_2 Q");
            d = $random(seed);          // D changes between edges
            #(1 + ($random(seed) & 7)) ;
            check(q1, want_q, "detff_1 Q holds"); check(ql, want_q, "plat_1 Q holds");
            want_q = d;
            clk = ~clk;
        end
        // plat alone: transparent while P=1/PB=0, holds otherwise
        pp = 1; ppb = 0; d = 1; #1 check(qt, 1'b1, "plat_1 transparent"); check(qt2, 1'b1, "plat_2 transparent");
        d = 0; #1 check(qt, 1'b0, "plat_1 follows D");
        pp = 0; ppb = 1; #1 d = 1; #1 check(qt, 1'b0, "plat_1 holds"); check(qt2, 1'b0, "plat_2 holds");
        clk = 1'bx; #1 check(p, 1'bx, "dpgen_1 P with CLK=X");
        if (errors == 0) $display("MODELS PASS checks=%0d", checks);
        else begin $display("MODELS FAIL errors=%0d checks=%0d", errors, checks); $fatal(1); end
        $finish;
    end
endmodule
