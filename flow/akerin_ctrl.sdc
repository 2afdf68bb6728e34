# Akerin logic constraints (ps, fF)

current_design akerin_ctrl

# Port budgets count from the clock's mean arrival at the registers, once the tree is built.
source /opt/signoff/sdc.tcl

# clocks
# fb at its fastest is 12 cycles of the ring at its highest frequency. The vco bench's highest at the
# five corners is 9.50055 GHz (f_high_ghz, ff_cold, CI run on c90d4cc): 1263.08 ps, rounded down.
set ref_period 3200
set fb_period 1263
create_clock -name ref -period $ref_period [get_ports clk_ref]
create_clock -name fb -period $fb_period [get_ports clk_fb]

# ref and fb are asynchronous. -allow_paths keeps their crossings timed, so that each crossing below
# gets its own bound and one left out shows as a violation.
set_clock_groups -name ref_fb -asynchronous -allow_paths -group [get_clocks ref] -group [get_clocks fb]

# derate, both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# bus and pins
set bus_inputs [get_ports {we addr[*] wdata[*]}]
set ref_outside [at_mean_arrival ref]
set_input_delay {*}$ref_outside -max 1600 $bus_inputs
set_input_delay {*}$ref_outside -min 0 $bus_inputs
set_output_delay {*}$ref_outside -max 500 [all_outputs]
set_output_delay {*}$ref_outside -min 0 [all_outputs]
set_load 2 [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]

# Synchronisers' first stages. Each crossing must settle within one fb period, the shorter clock, which
# also keeps the three bits of the Gray count within one ref period of each other.
set fb_firsts [get_pins {u_cal.u_win_sync.meta*/D u_lockdet.u_tog_sync.meta*/D u_refmon.u_gray_sync.meta*/D
                         u_refmon.u_pump_sync.meta*/D u_refmon.u_release_sync.meta*/D}]
set ref_firsts [get_pins {u_cal.u_ack_sync.meta*/D u_lockdet.u_ack_sync.meta*/D u_lor_sync.meta*/D}]
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks ref] -to $fb_firsts
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb] -to $ref_firsts
set_false_path -hold -to [concat $fb_firsts $ref_firsts]

# The fb domain's reset is asserted from ref (rst_ref_n and en) and released through u_rst_fb.
set fb_reset [get_pins {u_rst_fb.*/RESETN}]
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks ref] -to $fb_reset
set_false_path -hold -to $fb_reset

# The held counts cross as data. The handshakes keep them still for two ref cycles before they are
# read, so one ref period bounds them.
set held_counts [get_pins {u_cal.cnt[*/CLK u_lockdet.held[*/CLK}]
set_max_delay -ignore_clock_latency $ref_period -from $held_counts -to [get_clocks ref]
set_false_path -hold -from $held_counts -to [get_clocks ref]

# The loss-of-reference trip, an fb flop, gates lor, pump_en and locked with no ref edge.
set trip_outputs [get_ports {lor pump_en locked}]
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb] -to $trip_outputs
set_false_path -hold -from [get_clocks fb] -to $trip_outputs

# rst_n is asserted asynchronously and released through u_rst_ref.
set_max_delay -ignore_clock_latency $ref_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
