// tests/cases/block_hooks: a synthesized netlist of three Rebank instances (one generator, two latches) and one
// kit cell, as ORFS's 1_2_yosys.v writes them
module fixture_block (clk, d, q);
  input clk;
  input d;
  output [1:0] q;
  wire p0;
  wire pb0;
  sky130_fd_sc_hd__clkbuf_1 buf0 (.A(clk), .X(clkb));
  rebank_dpgen_1 gen0 (.CLK(clkb), .P(p0), .PB(pb0));
  rebank_plat_1 \lat[0]  (.D(d), .P(p0), .PB(pb0), .Q(q[0]));
  rebank_plat_1 \lat[1]  (.D(d), .P(p0), .PB(pb0), .Q(q[1]));
endmodule
