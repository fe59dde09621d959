# Hold is repaired once the closing copies of the window clocks exist. This
# session holds both corners, whose latencies the window clocks mix, so the
# repair is pessimistic and each corner is judged alone after the flow.
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
