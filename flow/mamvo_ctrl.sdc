# Constraints of mamvo_ctrl, in ps and fF (asap7)
current_design mamvo_ctrl

# CLOCKS
# REF is the 250 MHz reference. DIVCLK is shortest at 7 VCO periods just below 3.25 GHz.
create_clock -name REF -period 4000 [get_ports ref_clk]
create_clock -name DIVCLK -period 2160 [get_ports div_clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
# 5% early and late on cells and nets, at both library corners.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# DIVIDER MODULUS
# The divider loads P and EXT on its own DIVCLK rising edge, and they may change from that edge until 40 ps
# before the next. We give the DIVCLK wire from the analog divider to this block up to 320 ps, by which the
# divider's edge leads ours, so P and EXT must settle 2160 - 40 - 320 = 1800 ps after our edge. The earliest
# change is our own edge, the case of a wire of no delay.
set modulus [get_ports {p[*] ext[*]}]
set_output_delay -clock DIVCLK -max 360 $modulus
set_output_delay -clock DIVCLK -min 0 $modulus

# APB
# The bus master on REF launches a quarter cycle before our edge and samples a quarter cycle after it.
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock REF 1000 $apb_inputs
set_output_delay -clock REF 1000 [get_ports {prdata[*] pready}]

# ANALOG CONTROLS
# Levels to the ring, pump and filter, which settle over many REF cycles; a quarter cycle of wire.
set_output_delay -clock REF 1000 [get_ports {band[*] icp[*] cpen force_vctrl fsel[*] en}]

# STATUS
# Flags read on REF by the system.
set_output_delay -clock REF 1000 [get_ports {locked lol error}]

# RESET
# rst_n asserts at once and is released through the two-flop reset synchronisers of each clock
# (mamvo_reset_sync), so it is bounded by the shorter cycle and has no hold check.
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 2160
set_false_path -hold -from [get_ports rst_n]
set_input_delay -clock REF 0 [get_ports rst_n]

# LOADS AND DRIVERS
set_load 2 [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]

# CLOCK CROSSINGS
# Each crossing below is guarded, and bounded by one DIVCLK cycle of data path (no hold check), so that a word
# settles well before the two synchroniser cycles after which it is read, and a Gray count's bits arrive within
# one cycle of each other. Any other path between REF and DIVCLK is timed as it stands.
proc mamvo_cross {from cells} {
  set_max_delay -ignore_clock_latency -from [get_clocks $from] -to [get_cells $cells] 2160
  set_false_path -hold -from [get_clocks $from] -to [get_cells $cells]
}
# Toggle handshake of the register words (mamvo_cross): the held word waits for the synchronised request.
mamvo_cross REF {cross_words.target_data*}
# Its request and acknowledge, each into a two-flop synchroniser (mamvo_sync).
mamvo_cross REF {cross_words.sync_request.first*}
mamvo_cross DIVCLK {cross_words.sync_acknowledge.first*}
# Count window level into a two-flop synchroniser (mamvo_sync in mamvo_count).
mamvo_cross REF {count_unit.sync_window.first*}
# Count back to REF: the held count waits for its synchronised done toggle (mamvo_count).
mamvo_cross DIVCLK {count_unit.count*}
mamvo_cross DIVCLK {count_unit.sync_done.first*}
# Gray-coded DIVCLK edge count taken on REF's falling edge, then synchronised (mamvo_lockdet): any sample is
# the count before or after one edge.
mamvo_cross DIVCLK {lockdet.gray_fall*}
