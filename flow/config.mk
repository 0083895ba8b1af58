# ORFS configuration of mamvo_ctrl on asap7
FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export PLATFORM     = asap7
export DESIGN_NAME  = mamvo_ctrl
export VERILOG_FILES = $(sort $(wildcard $(ROOT_DIR)/rtl/*.sv))
export SDC_FILE     = $(FLOW_DIR)/mamvo_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
# abc aims at the shorter clock, DIVCLK
export ABC_CLOCK_PERIOD_IN_PS = 2160

# CORNERS
# Synthesis on the slow library; repair and reports at the slow and fast ones.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
# Hold repaired to 20 ps past the derated need
export HOLD_SLACK_MARGIN = 20

# FLOORPLAN
# A square core at 40%: the router took about as long at 50%, and a third longer at 80% (density 0.94).
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.50

# PLACEMENT
# Padding in sites on each side of a cell; it spaces the pins that the detailed router's first passes must reach.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# TIMING REPAIR AFTER THE TREE
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export MAMVO_SDC    = $(FLOW_DIR)/mamvo_ctrl.sdc

# ROUTING
# Signals on M2 to M5, clocks on M4 and M5; the ports lie on M4 and M5.
export MIN_ROUTING_LAYER = M2
export MAX_ROUTING_LAYER = M5
# The global router's layers and capacities, with M2 derated
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# The detailed router's settings lie in a file of their own, whose change redoes only detailed routing.
export MAX_REPAIR_ANTENNAS_ITER_GRT = 3
include $(FLOW_DIR)/detail_route.mk

# REPORTS
# Nothing reads ORFS's timing reports at each stage or its IR drop: the flow bench times the routed block at
# both library corners (corners.tcl), and the kit's rails carry a few mW.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
