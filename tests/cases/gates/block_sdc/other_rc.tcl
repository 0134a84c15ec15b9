# gate fixture (tests/block_sdc_gate.py, case rc_other): an RC script other than the one the block's spec states,
# with the kit platform's met1 capacitance doubled.
set_layer_rc -layer met1 -capacitance 3.4475E-04 -resistance 8.929e-04
set_wire_rc -signal -layer met1
