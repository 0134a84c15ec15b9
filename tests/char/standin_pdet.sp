* standin_pdet: a pulse-triggered double-edge flip-flop: the draft pulse generator rebank_dpgen_1
* (docs/pulse-family, generated and extracted into build/draft) enabling a kit dlxtp_1.  Test input only.
.subckt standin_pdet CLK D Q VGND VNB VPB VPWR
Xg CLK p pb VGND VNB VPB VPWR rebank_dpgen_1
Xl D p VGND VNB VPB VPWR Q sky130_fd_sc_hd__dlxtp_1
.ends
