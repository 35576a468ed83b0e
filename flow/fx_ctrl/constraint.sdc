# fx_ctrl timing constraints

current_design fx_ctrl

# Virtual clock of the register bank that drives EN, RANGE and CODE
set period 20.0
create_clock -name bank_clock -period $period

# Pin budgets
# The inputs take 40 % of the period, for the bank's clock-to-output and the route across the
# receiver's die to the filter. The outputs keep 20 % for the RC of the distribution to the twelve
# banks, which the lumped loads below leave out, and for the switches to settle before the next edge.
set input_share 0.4
set output_share 0.2
set_input_delay [expr {$period * $input_share}] -clock bank_clock [all_inputs]
set_output_delay [expr {$period * $output_share}] -clock bank_clock [all_outputs]

# Input drive
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Switch gates and wiring on each output
source $::env(FLOW_LOADS)
