# ==============================================================================
# nevtal_cal.sdc -- timing constraints of the calibration logic
# ==============================================================================

# The flow takes ABC's target from clk_period, so keep the name.
set clk_period   1000.0
set output_share 0.2
set input_bound  [expr {0.1 * $clk_period}]

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name CAL_CLK -period $clk_period [get_ports CAL_CLK]
set_clock_uncertainty -setup 0.25 [get_clocks CAL_CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CAL_CLK]

# 5% on cells and nets, clock and data
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
set data_inputs [get_ports {RST_N WAIT_SHORT AMP_LO AMP_HI}]
set code_bus    [get_ports {CODE[*]}]
set flags       [get_ports {VALID FAIL IN_WINDOW}]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

# CODE drives the DAC's switch gates (up to 16 um wide) and their wiring. The
# flags leave the IP, so they get the rated load of its clock output.
set_load 0.05 $code_bus
set_load 0.2  $flags

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# None of the inputs is synchronous to CAL_CLK. AMP_LO and AMP_HI enter
# two-flop synchronisers and RST_N the reset synchroniser, while WAIT_SHORT is
# a test pin that may change only while RST_N is low. Their paths into the
# registers are bounded to a tenth of the period, with no hold check.
set_input_delay 0 -clock CAL_CLK $data_inputs
set_max_delay -ignore_clock_latency $input_bound -from $data_inputs
set_false_path -hold -from $data_inputs

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# Settled within 80% of the cycle
set_output_delay -max [expr {$output_share * $clk_period}] -clock CAL_CLK \
    [concat $code_bus $flags]
set_output_delay -min 0 -clock CAL_CLK [concat $code_bus $flags]
