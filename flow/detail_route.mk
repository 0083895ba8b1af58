# Detailed router of mamvo_ctrl, included by config.mk
# Iterations are bounded by count; the router has ended clean by its sixth.
export DETAILED_ROUTE_END_ITERATION = 12
export MAX_REPAIR_ANTENNAS_ITER_DRT = 3
# These replace ORFS's own arguments. The global route step has found the pins' access points already, and the
# router reuses them rather than searching again.
export DETAILED_ROUTE_ARGS = -droute_end_iter $(DETAILED_ROUTE_END_ITERATION) -no_pin_access -verbose 1 \
  -drc_report_iter_step 5
# Passes 1 and 2 rip up only the nets at violations (detail_route.tcl).
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/detail_route.tcl
