* standin_detmux: a double-edge-triggered flip-flop made of kit cells (test input of the
* characterization flow until rebank_detff_1 exists).  dlxtn_1 is transparent while CLK = 0 and holds the
* bit captured at CLK rise; dlxtp_1 holds the bit captured at CLK fall; mux2_1 shows the holding latch.
* Needs the extracted kit netlists build/ext/sky130_fd_sc_hd__{dlxtn_1,dlxtp_1,mux2_1}/*.pex.spice.
.subckt standin_detmux CLK D Q VGND VNB VPB VPWR
Xa D CLK VGND VNB VPB VPWR qa sky130_fd_sc_hd__dlxtn_1
Xb D CLK VGND VNB VPB VPWR qb sky130_fd_sc_hd__dlxtp_1
Xm qb qa CLK VGND VNB VPB VPWR Q sky130_fd_sc_hd__mux2_1
.ends
