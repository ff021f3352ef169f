###############################################################################
# Created by write_sdc
###############################################################################
current_design adc_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_max_delay\
    -ignore_clock_latency\
    -from [get_ports {cmp[0]}] 5.0000
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
