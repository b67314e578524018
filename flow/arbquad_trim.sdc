# ------------------------------------------------------------------------
# arbquad_trim.sdc         timing constraints of the trim logic
# ------------------------------------------------------------------------

current_design arbquad_trim

# Clock
set clk_period 5000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]

# Derates
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets
# trim_start, cmp and chop are synchronised, and rst_n reaches only the two flops
# of the reset synchroniser, whose output resets the rest from clk. Each
# input still gets a budget against clk, so that its first register keeps a
# setup, hold, recovery or removal check.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs  [get_ports {rst_n trim_start cmp chop}]
set io_max  [expr {0.2 * $clk_period}]

set_input_delay  {*}$outside -max $io_max $inputs
set_input_delay  {*}$outside -min 0       $inputs
set_output_delay {*}$outside -max $io_max [all_outputs]
set_output_delay {*}$outside -min 0       [all_outputs]
