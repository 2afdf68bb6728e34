###############################################################################
# Created by write_sdc
###############################################################################
current_design akerin_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ref -period 3200.0000 [get_ports {clk_ref}]
set_propagated_clock [get_clocks {ref}]
create_clock -name fb -period 1263.0000 [get_ports {clk_fb}]
set_propagated_clock [get_clocks {fb}]
set_clock_groups -name ref_fb -asynchronous \
-allow_paths \
 -group [get_clocks {fb}]\
 -group [get_clocks {ref}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
