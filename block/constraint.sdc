# rebank_regfile: a 10 ns clock, inputs and outputs at 20 % of it, and the pulse clocks of docs/using-rebank.md
# section 6: each generator's P as a generated clock, a pulse at every edge of the generator's CLK.
current_design rebank_regfile
set clk_period 10.0
create_clock -name wclk -period $clk_period [get_ports clk]
set_input_delay  [expr {0.2 * $clk_period}] -clock wclk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {0.2 * $clk_period}] -clock wclk [all_outputs]
foreach gen {gen0 gen1 gen2a gen2b gen3a gen3b} {
  create_generated_clock -name p_$gen -source [get_pins $gen/CLK] -master_clock wclk -edges {1 1 2} [get_pins $gen/P]
}
