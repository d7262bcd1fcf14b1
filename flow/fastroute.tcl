# Global routing: signal layers as the platform sets them, with 30 % of each layer's capacity
# held back (the platform's file holds back 5 %), which leaves the detailed router room on the
# tracks of make_tracks.tcl.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
