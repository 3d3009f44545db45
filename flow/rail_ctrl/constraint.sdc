# ------------------------------------------------------------------------------
# constraint.sdc    virtual clock on the en and trim paths
# ------------------------------------------------------------------------------

current_design rail_ctrl

# virtual clock
set period   20.0
set io_delay [expr {0.2 * $period}]
create_clock -name vclk -period $period

# ports
set_input_delay  $io_delay -clock vclk [all_inputs]
set_output_delay $io_delay -clock vclk [all_outputs]
set_input_transition 1.0 [all_inputs]
set_load 0.02 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
