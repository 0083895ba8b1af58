# Power of the routed block at the typical library corner, with the routed parasitics, both clocks at the
# 4.0 GHz operating point and the switching activity of a gate-level simulation of the routed netlist (a bench
# of our own around an ideal loop, not a measurement). Run by ORFS's make target 'run', which sets the
# library lists and RESULTS_DIR.
foreach library $::env(TC_NLDM_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# CLOCKS
# N = 16 at 4.0 GHz, so DIVCLK runs at REF's 4 ns.
create_clock -name REF -period 4000 [get_ports ref_clk]
create_clock -name DIVCLK -period 4000 [get_ports div_clk]
set_propagated_clock [all_clocks]

# ACTIVITY
read_vcd -scope mamvo_ctrl_activity/dut $::env(MAMVO_VCD)
report_activity_annotation > $::env(MAMVO_ACTIVITY)

report_power > $::env(MAMVO_REPORT)
