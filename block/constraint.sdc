# ------------------------------------------------------------------------------
# constraint.sdc  clock and port budgets of the wadsum blocks
# ------------------------------------------------------------------------------

current_design $::env(DESIGN_NAME)

set clk_period $::env(BLOCK_CLOCK_NS)
set io_budget  0.2

create_clock -name core_clock -period $clk_period [get_ports clk]

set_input_delay  [expr {$clk_period * $io_budget}] -clock core_clock [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_budget}] -clock core_clock [all_outputs]
