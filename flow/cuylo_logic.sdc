# Cuylo logic constraints

set ref_period 20.0
set fb_period 4.76
set ref_budget 4.0
set fb_budget 0.95

# Bound every crossing below one fb period, so that a Gray word sampled in
# either domain is never more than one count away from its source
set crossing_bound 4.0

# Clocks
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# fb reaches 210 MHz in the band search at N = 8 in the fastest band at ff,
# its highest rate in any mode, so the feedback domain is timed there
create_clock -name fb -period $fb_period [get_ports fb]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Reference-domain ports
set ref_inputs [get_ports {paddr[*] psel penable pwrite pwdata[*] vlow vhigh}]
set ref_outputs [get_ports {prdata[*] pready band[*] cp_code[*] n[*] force_tap[*] realign wd_bound[*] en settle fine[*]}]
set_input_delay -clock ref_clk -max $ref_budget $ref_inputs
set_input_delay -clock ref_clk -min 0.0 $ref_inputs
set_output_delay -clock ref_clk -max $ref_budget $ref_outputs
set_output_delay -clock ref_clk -min 0.0 $ref_outputs

# Feedback-domain ports
set_input_delay -clock fb -max $fb_budget [get_ports late]
set_input_delay -clock fb -min 0.0 [get_ports late]
set_output_delay -clock fb -max $fb_budget [get_ports {lock lol late_clr}]
set_output_delay -clock fb -min 0.0 [get_ports {lock lol late_clr}]

# hold is the OR of the loop hold (falling ref_clk) and the watchdog (fb)
set_output_delay -clock ref_clk -max $ref_budget [get_ports hold]
set_output_delay -clock ref_clk -min 0.0 [get_ports hold]
set_output_delay -clock fb -max $fb_budget -add_delay [get_ports hold]
set_output_delay -clock fb -min 0.0 -add_delay [get_ports hold]

# The pump sees hold as a level, so each source is timed against its own
# clock only and the two mixed pairings through the port are false
set_false_path -from [get_clocks fb] -through [get_ports hold] -to [get_clocks ref_clk]
set_false_path -from [get_clocks ref_clk] -through [get_ports hold] -to [get_clocks fb]

# Asynchronous reset, released through reset_sync in each domain
set_max_delay $crossing_bound -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Reference count and resume into the feedback domain (sync_bits first stages)
set ref_to_fb [get_cells {u_lock.u_ref_sync.meta* u_lock.u_flag_sync.meta*}]
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks ref_clk] -to $ref_to_fb
set_false_path -hold -from [get_clocks ref_clk] -to $ref_to_fb

# Feedback count and flags into the reference domain (sync_bits first stages)
set fb_to_ref [get_cells {u_fb_sync.meta* u_flag_sync.meta*}]
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks fb] -to $fb_to_ref
set_false_path -hold -from [get_clocks fb] -to $fb_to_ref

# detect_en and lol_clear assert the feedback-domain reset synchronisers
set fb_resets [get_cells {u_detect_reset.* u_lol_reset.*}]
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks ref_clk] -to $fb_resets
set_false_path -hold -from [get_clocks ref_clk] -to $fb_resets

# Lock settings change on the start edge, where detect_en falls, and the
# detector leaves reset thousands of reference cycles later, so they are
# bounded by one reference period rather than by the crossing bound
set lock_settings [get_cells {u_sequencer.applied_window_length* u_sequencer.applied_lock_windows* u_sequencer.applied_unlock_windows*}]
set_max_delay $ref_period -ignore_clock_latency -from $lock_settings -to [get_clocks fb]
set_false_path -hold -from $lock_settings -to [get_clocks fb]
