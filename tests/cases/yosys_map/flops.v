// tests/cases/yosys_map/flops.v: plain RTL storage for flow/yosys_map.py, which synthesizes it with Yosys
// against the Rebank Liberty (alone, and with the kit's as ORFS reads them) and fails if any Rebank cell
// appears in the netlist.  No logic on purpose: an inverter in the RTL may rightly map onto rebank_inv_*,
// so every Rebank cell in this netlist can only come from a flop or the latch.
module flops (
  input            clk,
  input            en,
  input      [3:0] d,
  output reg [3:0] q,
  output reg       l
);
  // four plain posedge flops ($_DFF_P_): what dfflibmap matches to ff(IQ,IQN){clocked_on:"CLK"}
  // of rebank_detff_* when its dont_use is gone
  always @(posedge clk) q <= d;
  // a level latch, transparent while en = 1 ($_DLATCH_P_)
  always @(*) if (en) l = d[0];
endmodule
