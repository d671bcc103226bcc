# ------------------------------------------------------------------------------
# taucal_top.sdc  Timing constraints of the calibration logic
# ------------------------------------------------------------------------------

current_design taucal_top

# ------------------------------------------------------------------ clock
# Timed at 156.25 MHz, not at the link's 125 MHz: a wrong reference clock
# must still end in cal_error, so the logic must work correctly at that rate.
set clk_period 6.4
set io_delay   [expr {0.2 * $clk_period}]

create_clock -name clk_ref -period $clk_period [get_ports clk_ref]
set_clock_uncertainty 0.1 [get_clocks clk_ref]

# ------------------------------------------------------------------ derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------ ports
# rst_n, osc and trim_force enter through synchronisers.
set_false_path -from [get_ports {rst_n osc trim_force}]

set_input_delay  $io_delay -clock clk_ref [get_ports {trim_in[*]}]
set_output_delay $io_delay -clock clk_ref [all_outputs]
set_load 0.01 [all_outputs]
