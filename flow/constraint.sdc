# ============================================================================
# constraint.sdc    clock, port budgets and derates of the sequencer
# ============================================================================

current_design sequencer

set period 5.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition  0.15 [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set inputs [delete_from_list [all_inputs] [get_ports clk]]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

set_input_delay  -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay  -clock clk -min 0.1                    $inputs

# dout moves only after the sense enable that this block launches, and the
# column takes 0.51 ns from sense enable to dout at the fast corner (model
# bench, extracted column), so its hold budget starts there.  A 0.1 ns
# budget had the flow put 2.2 ns delay cells on the capture path.
set_input_delay  -clock clk -min 0.5 [get_ports dout*]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0                    [all_outputs]

set_max_transition 1.0 [current_design]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
