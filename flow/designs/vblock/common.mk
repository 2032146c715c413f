# Settings shared by the vetrama and the sky130hd runs of vblock (same flow, same numbers).
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.65
export TNS_END_PERCENT = 100
export SKIP_LAST_GASP = 1
export SKIP_GATE_CLONING = 1
export OR_SEED = 1
# Bound the detailed router: a block it cannot clean in 10 iterations fails block-route
# instead of running its default 64 (18 min on a 44-instance probe whose pins were hard to
# reach; vblock then stayed at 52-70 violations from iteration 3 to 20, 8 min).
export DETAILED_ROUTE_END_ITERATION = 10
