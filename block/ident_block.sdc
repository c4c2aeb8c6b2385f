# ---------------------------------------------------------------
# ident_block.sdc : clock and port budgets of the first block
# ---------------------------------------------------------------

current_design ident_block

set period 10.0
create_clock -name clk -period $period [get_ports clk]

# ports at a fifth of the period
set_input_delay  [expr {$period * 0.2}] -clock clk [get_ports rst_n]
set_output_delay [expr {$period * 0.2}] -clock clk [all_outputs]
