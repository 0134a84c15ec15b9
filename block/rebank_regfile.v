// rebank_regfile: a 4-word x 4-bit pulse-latch register file, the block of docs/using-rebank.md.
//
// Write: wdata is registered in double-edge flops (rebank_detff_1/_2), which take it at both clock edges, and
// rebank_inv_2 drives its complement on the write bus (4 latch D pins per bit): the latches store the complement.
// Per word a kit clock gate (sky130_fd_sc_hd__dlclkp_1) passes the clock's high phase while the decoded write
// enable is set; the gated clock feeds the word's pulse generators, which pulse P/PB at both of its edges:
//   word 0: one rebank_dpgen_2 driving 4 rebank_plat_2          (rated load of dpgen_2: 4 latches)
//   word 1: one rebank_dpgen_2 driving 4 rebank_plat_1
//   words 2, 3: two rebank_dpgen_1 each driving 2 rebank_plat_1 (rated load of dpgen_1: 2 plat_1)
// PB drives only latch PB pins.  A write presented with we/waddr/wdata in one cycle lands in the next one: the
// pulse after its rising edge writes the word, and the pulse after its falling edge writes the same data again
// only because the write bus, launched by that same edge, changes after the pulse has closed: the latches' hold
// check (STA with a generated clock on each P, constraint.sdc), which the flow meets with hold buffers on the
// write bus.  A zero-delay simulation of this RTL resolves that race the other way (the word ends up with the
// next cycle's wdata) unless wdata stays the same for that cycle.
// Read: a synthesized mux of the stored complements; rebank_inv_1 restores the data on rdata.
// Every Rebank cell is instantiated by hand (synthesis never picks a pulse-family cell: dont_use).
module rebank_regfile (
    input        clk,
    input        we,
    input  [1:0] waddr,
    input  [3:0] wdata,
    input  [1:0] raddr,
    output [3:0] rdata
);
    // write data: double-edge flops, then the inverting write-bus drivers
    wire [3:0] wd_q, wbus_n;
    rebank_detff_1 wd0 (.CLK(clk), .D(wdata[0]), .Q(wd_q[0]));
    rebank_detff_1 wd1 (.CLK(clk), .D(wdata[1]), .Q(wd_q[1]));
    rebank_detff_2 wd2 (.CLK(clk), .D(wdata[2]), .Q(wd_q[2]));
    rebank_detff_2 wd3 (.CLK(clk), .D(wdata[3]), .Q(wd_q[3]));
    rebank_inv_2 wbi0 (.A(wd_q[0]), .Y(wbus_n[0]));
    rebank_inv_2 wbi1 (.A(wd_q[1]), .Y(wbus_n[1]));
    rebank_inv_2 wbi2 (.A(wd_q[2]), .Y(wbus_n[2]));
    rebank_inv_2 wbi3 (.A(wd_q[3]), .Y(wbus_n[3]));

    // write-enable decode (synthesized) and one clock gate per word
    wire [3:0] wen = we ? (4'b0001 << waddr) : 4'b0000;
    wire [3:0] gclk;
    sky130_fd_sc_hd__dlclkp_1 icg0 (.CLK(clk), .GATE(wen[0]), .GCLK(gclk[0]));
    sky130_fd_sc_hd__dlclkp_1 icg1 (.CLK(clk), .GATE(wen[1]), .GCLK(gclk[1]));
    sky130_fd_sc_hd__dlclkp_1 icg2 (.CLK(clk), .GATE(wen[2]), .GCLK(gclk[2]));
    sky130_fd_sc_hd__dlclkp_1 icg3 (.CLK(clk), .GATE(wen[3]), .GCLK(gclk[3]));

    // storage: the complement of each word, q0_n .. q3_n
    wire [3:0] q0_n, q1_n, q2_n, q3_n;

    // word 0: rebank_dpgen_2 -> 4 x rebank_plat_2
    wire p0, pb0;
    rebank_dpgen_2 gen0 (.CLK(gclk[0]), .P(p0), .PB(pb0));
    rebank_plat_2 lat0_0 (.D(wbus_n[0]), .P(p0), .PB(pb0), .Q(q0_n[0]));
    rebank_plat_2 lat0_1 (.D(wbus_n[1]), .P(p0), .PB(pb0), .Q(q0_n[1]));
    rebank_plat_2 lat0_2 (.D(wbus_n[2]), .P(p0), .PB(pb0), .Q(q0_n[2]));
    rebank_plat_2 lat0_3 (.D(wbus_n[3]), .P(p0), .PB(pb0), .Q(q0_n[3]));

    // word 1: rebank_dpgen_2 -> 4 x rebank_plat_1
    wire p1, pb1;
    rebank_dpgen_2 gen1 (.CLK(gclk[1]), .P(p1), .PB(pb1));
    rebank_plat_1 lat1_0 (.D(wbus_n[0]), .P(p1), .PB(pb1), .Q(q1_n[0]));
    rebank_plat_1 lat1_1 (.D(wbus_n[1]), .P(p1), .PB(pb1), .Q(q1_n[1]));
    rebank_plat_1 lat1_2 (.D(wbus_n[2]), .P(p1), .PB(pb1), .Q(q1_n[2]));
    rebank_plat_1 lat1_3 (.D(wbus_n[3]), .P(p1), .PB(pb1), .Q(q1_n[3]));

    // word 2: two rebank_dpgen_1, each -> 2 x rebank_plat_1
    wire p2a, pb2a, p2b, pb2b;
    rebank_dpgen_1 gen2a (.CLK(gclk[2]), .P(p2a), .PB(pb2a));
    rebank_dpgen_1 gen2b (.CLK(gclk[2]), .P(p2b), .PB(pb2b));
    rebank_plat_1 lat2_0 (.D(wbus_n[0]), .P(p2a), .PB(pb2a), .Q(q2_n[0]));
    rebank_plat_1 lat2_1 (.D(wbus_n[1]), .P(p2a), .PB(pb2a), .Q(q2_n[1]));
    rebank_plat_1 lat2_2 (.D(wbus_n[2]), .P(p2b), .PB(pb2b), .Q(q2_n[2]));
    rebank_plat_1 lat2_3 (.D(wbus_n[3]), .P(p2b), .PB(pb2b), .Q(q2_n[3]));

    // word 3: two rebank_dpgen_1, each -> 2 x rebank_plat_1
    wire p3a, pb3a, p3b, pb3b;
    rebank_dpgen_1 gen3a (.CLK(gclk[3]), .P(p3a), .PB(pb3a));
    rebank_dpgen_1 gen3b (.CLK(gclk[3]), .P(p3b), .PB(pb3b));
    rebank_plat_1 lat3_0 (.D(wbus_n[0]), .P(p3a), .PB(pb3a), .Q(q3_n[0]));
    rebank_plat_1 lat3_1 (.D(wbus_n[1]), .P(p3a), .PB(pb3a), .Q(q3_n[1]));
    rebank_plat_1 lat3_2 (.D(wbus_n[2]), .P(p3b), .PB(pb3b), .Q(q3_n[2]));
    rebank_plat_1 lat3_3 (.D(wbus_n[3]), .P(p3b), .PB(pb3b), .Q(q3_n[3]));

    // read: synthesized mux of the complements, rebank_inv_1 on each rdata bit
    reg [3:0] rd_n;
    always @* begin
        case (raddr)
            2'd0: rd_n = q0_n;
            2'd1: rd_n = q1_n;
            2'd2: rd_n = q2_n;
            default: rd_n = q3_n;
        endcase
    end
    rebank_inv_1 rdi0 (.A(rd_n[0]), .Y(rdata[0]));
    rebank_inv_1 rdi1 (.A(rd_n[1]), .Y(rdata[1]));
    rebank_inv_1 rdi2 (.A(rd_n[2]), .Y(rdata[2]));
    rebank_inv_1 rdi3 (.A(rd_n[3]), .Y(rdata[3]));
endmodule
