# ----------------------------------------------------------------------------
# fastroute: global routing's layer capacities for sb_ctrl (FASTROUTE_TCL of bench/flow/config.mk)
# ----------------------------------------------------------------------------
# Sourced by the stock flow's floorplan step in place of its one adjustment for M2-M7 (0.5). M2 carries the
# cells' pin access and most of detailed routing's end-of-line violations: with 0.5 on every layer, 502 were
# left after routing's first pass and 2897 of 7479 um of wire lay on M2; with a fifth of M2 for global routing,
# 382 and 1604 of 7397 um, and detailed routing took 857-913 s of CPU against 1050 (bench flow, 2026-12-21).
set_global_routing_layer_adjustment M2 0.8
set_global_routing_layer_adjustment M3-M7 0.5
set_routing_layers -signal M2-M7
