// gate fixture (tests/block_sdc_gate.py): the block's ports and generator instances as OpenROAD's write_verilog
// writes them; the latches and logic between them are left out (the check reads ports and generators alone).
module rebank_regfile (clk,
    we,
    raddr,
    rdata,
    waddr,
    wdata);
 input clk;
 input we;
 input [1:0] raddr;
 output [3:0] rdata;
 input [1:0] waddr;
 input [3:0] wdata;

 rebank_dpgen_2 gen0 (.CLK(\gclk[0] ),
    .P(\p[0] ),
    .PB(\pb[0] ));
 rebank_dpgen_2 gen1 (.CLK(\gclk[1] ),
    .P(\p[1] ),
    .PB(\pb[1] ));
 rebank_dpgen_1 gen2a (.CLK(\gclk[2] ),
    .P(\p[2] ),
    .PB(\pb[2] ));
 rebank_dpgen_1 gen2b (.CLK(\gclk[2] ),
    .P(\p[3] ),
    .PB(\pb[3] ));
 rebank_dpgen_1 gen3a (.CLK(\gclk[3] ),
    .P(\p[4] ),
    .PB(\pb[4] ));
 rebank_dpgen_1 gen3b (.CLK(\gclk[3] ),
    .P(\p[5] ),
    .PB(\pb[5] ));
 sky130_fd_sc_hd__inv_1 inv0 (.A(clk),
    .Y(\gclk[0] ));
endmodule
