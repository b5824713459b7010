###############################################################################
# Created by write_sdc
###############################################################################
current_design rx_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name CK1G75 -period 571.4300 [get_ports {CK1G75}]
create_generated_clock -name CK875 -source [get_ports {CK1G75}] -edges {2 4 6} [get_pins {_09584_/Y}]
set_input_delay 285.7150 -clock [get_clocks {CK875}] -add_delay [get_ports {BIAS_OK}]
###############################################################################
# Environment
###############################################################################
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
set_timing_derate -net_delay -early 0.9700
set_timing_derate -net_delay \
    -late 1.1000
set_timing_derate -cell_check -late 1.0000
###############################################################################
# Design Rules
###############################################################################
