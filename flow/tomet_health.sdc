# ============================================================================
# tomet_health.sdc    health test timing constraints
# ============================================================================

source /opt/signoff/sdc.tcl

# ---- clock ----
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- derates ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- drivers and loads ----
set inputs  [get_ports {rst_n sample_valid sample}]
set outputs [get_ports {rct_alarm apt_alarm alarm}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $outputs

# ---- port budgets ----
# BIT reaches the sample inputs up to 2.5 ns after CLK at the slowest corner.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 2.5 $inputs
set_input_delay  {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
