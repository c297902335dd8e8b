# ==============================================================================
# constraint.sdc   20 MHz clock and port budgets of the sequencer
# ==============================================================================
current_design spanstep_seq

set clock_period 50.0
set io_share     0.2

create_clock -name clk -period $clock_period [get_ports clk]

set_input_delay  [expr {$clock_period * $io_share}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clock_period * $io_share}] -clock clk [all_outputs]

# 5% on every delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late  1.05
