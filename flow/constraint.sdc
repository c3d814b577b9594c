# ctrl: clk is f_ref/2, 114.3 MHz at most
set clk_period 8.75
create_clock -name clk -period $clk_period [get_ports clk]
# jitter and margin
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate on cells and nets at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs

# Inputs and outputs are static CMOS levels to and from the analog blocks (lo and hi are
# synchronised, q is read with fcnt's gate shut) and the 8-bit register bus in the clk
# domain; each gets 30 % of the period outside at most and none at least, against the
# registers' mean clock arrival.
source /opt/signoff/sdc.tcl
set io_delay [expr {0.3 * $clk_period}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $io_delay $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max $io_delay $outputs
set_output_delay {*}$outside -min 0.0 $outputs
