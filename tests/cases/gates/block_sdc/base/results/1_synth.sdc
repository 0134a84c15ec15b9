# gate fixture (tests/block_sdc_gate.py): the block's constraints before CTS as write_sdc restates them (the
# synth step's restatement of the design's own SDC): ideal clocks; each case of cases.txt changes one statement.
###############################################################################
# Created by write_sdc
###############################################################################
current_design rebank_regfile
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name wclk -period 10.0000 [get_ports {clk}]
create_generated_clock -name p_gen0 -source [get_pins {gen0/CLK}] -master_clock [get_clocks {wclk}] -edges {1 1 2} [get_pins {gen0/P}]
create_generated_clock -name p_gen1 -source [get_pins {gen1/CLK}] -master_clock [get_clocks {wclk}] -edges {1 1 2} [get_pins {gen1/P}]
create_generated_clock -name p_gen2a -source [get_pins {gen2a/CLK}] -master_clock [get_clocks {wclk}] -edges {1 1 2} [get_pins {gen2a/P}]
create_generated_clock -name p_gen2b -source [get_pins {gen2b/CLK}] -master_clock [get_clocks {wclk}] -edges {1 1 2} [get_pins {gen2b/P}]
create_generated_clock -name p_gen3a -source [get_pins {gen3a/CLK}] -master_clock [get_clocks {wclk}] -edges {1 1 2} [get_pins {gen3a/P}]
create_generated_clock -name p_gen3b -source [get_pins {gen3b/CLK}] -master_clock [get_clocks {wclk}] -edges {1 1 2} [get_pins {gen3b/P}]
set_input_delay 2.0000 -clock [get_clocks {wclk}] -add_delay [get_ports {raddr[0]}]
set_input_delay 2.0000 -clock [get_clocks {wclk}] -add_delay [get_ports {raddr[1]}]
set_input_delay 2.0000 -clock [get_clocks {wclk}] -add_delay [get_ports {waddr[0]}]
set_input_delay 2.0000 -clock [get_clocks {wclk}] -add_delay [get_ports {waddr[1]}]
set_input_delay 2.0000 -clock [get_clocks {wclk}] -add_delay [get_ports {wdata[0]}]
set_input_delay 2.0000 -clock [get_clocks {wclk}] -add_delay [get_ports {wdata[1]}]
set_input_delay 2.0000 -clock [get_clocks {wclk}] -add_delay [get_ports {wdata[2]}]
set_input_delay 2.0000 -clock [get_clocks {wclk}] -add_delay [get_ports {wdata[3]}]
set_input_delay 2.0000 -clock [get_clocks {wclk}] -add_delay [get_ports {we}]
set_output_delay 2.0000 -clock [get_clocks {wclk}] -add_delay [get_ports {rdata[0]}]
set_output_delay 2.0000 -clock [get_clocks {wclk}] -add_delay [get_ports {rdata[1]}]
set_output_delay 2.0000 -clock [get_clocks {wclk}] -add_delay [get_ports {rdata[2]}]
set_output_delay 2.0000 -clock [get_clocks {wclk}] -add_delay [get_ports {rdata[3]}]
###############################################################################
# Environment
###############################################################################
###############################################################################
# Design Rules
###############################################################################
