# ============================================================================
# fastroute.tcl  Global routing layers and capacity
# ============================================================================
# Metal2 to Metal5 lose 30 % of their capacity in global routing, against 5 %
# in the platform's script, to leave the detailed router room on the tracks
# of make_tracks.tcl.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
