# agaris_ctrl constraints
current_design agaris_ctrl

# Create the clocks
# fb_clk is the ring over 12 at the top of the band union at ff (2.164 GHz on the schematic
# with its wire loads, CI 8690429), rounded down to 5.5 ns. Both of its edges clock registers.
create_clock -name ref_clk -period 16.0 [get_ports ref_clk]
create_clock -name fb_clk -period 5.5 [get_ports fb_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# Derate cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budget the ports on the reference
set data_inputs [get_ports {rst_n reg_addr* reg_wdata* reg_write duty_hi duty_lo lock_win}]
set_input_delay 3.2 -clock ref_clk $data_inputs
set_output_delay 3.2 -clock ref_clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Bound the crossings
# The domains meet only at the first stages of the synchronisers: the reference ticker into
# ticker_sync1, the fb edge counts into rise_sync1 and fall_sync1, the loss flag into
# reference_lost_sync[0]. Each carries a Gray count or one flag, and no edge of one clock
# relates to the other. Their setup check is
# replaced by a 2 ns bound from the launching clock, well under the fb period, so every bit of
# a Gray count reaches the first stage in the same capture, and their hold check is dropped.
set ref_to_fb [get_cells {ticker_sync1*}]
set fb_to_ref [get_cells {rise_sync1* fall_sync1* reference_lost_sync[0]*}]
set_max_delay 2.0 -ignore_clock_latency -from [get_clocks ref_clk] -to $ref_to_fb
set_false_path -hold -from [get_clocks ref_clk] -to $ref_to_fb
set_max_delay 2.0 -ignore_clock_latency -from [get_clocks fb_clk] -to $fb_to_ref
set_false_path -hold -from [get_clocks fb_clk] -to $fb_to_ref

# rst_n is asynchronous, and its release reaches the fb domain through fb_reset_sync, whose
# first stage may go metastable. That path is bounded by one fb period after the port's budget.
set_max_delay 8.7 -from [get_ports rst_n] -to [get_cells {fb_reset_sync*}]
set_false_path -hold -from [get_ports rst_n] -to [get_cells {fb_reset_sync*}]

# hold and locked also pass reference_lost straight to the detector's asynchronous reset, so
# that a lost reference stops the pumps while the ref domain is frozen. That path is bounded
# by one fb period, which leaves 2.3 ns inside the block after the port's budget.
set loss_flag [get_cells {reference_lost$*}]
set_max_delay 5.5 -ignore_clock_latency -from $loss_flag -to [get_ports {hold locked}]
set_false_path -hold -from $loss_flag -to [get_ports {hold locked}]
