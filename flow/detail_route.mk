# Detailed router of mamvo_ctrl, included by config.mk
# Iterations are bounded by count; the router has ended clean by its fourth.
export DETAILED_ROUTE_END_ITERATION = 12
export MAX_REPAIR_ANTENNAS_ITER_DRT = 3
