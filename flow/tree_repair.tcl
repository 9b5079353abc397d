# Post-tree timing repair
# Repair hold, then setup, on the built tree in the global route step's fresh session
# (PRE_GLOBAL_ROUTE_TCL; SKIP_CTS_REPAIR_TIMING = 1 leaves the tree step's own call out). In the
# tree step's session, hold repair stalled 0.4 ps short on one endpoint until it ran out of buffers
# (RSZ-0060), whatever the call; on the same tree read back from its database it met its margin.
set_propagated_clock [all_clocks]
estimate_parasitics -placement
set margins [list -setup_margin $::env(SETUP_SLACK_MARGIN) -hold_margin $::env(HOLD_SLACK_MARGIN)]
# Repair hold to 30 ps first: in one call to the full margin on the logic with the measured start
# bands, the resizer's hold buffering stopped on ODB-1200 (a load pin it had already moved)
repair_timing -hold -setup_margin $::env(SETUP_SLACK_MARGIN) -hold_margin 30 -verbose
repair_timing -hold {*}$margins -verbose
repair_timing -setup {*}$margins -verbose
# Legalise what the repair moved
detailed_placement
check_placement -verbose
