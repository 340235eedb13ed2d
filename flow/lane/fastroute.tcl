# Global routing layers and their adjustment for the lane block. M2 holds the cells' rails and
# most of their pin stubs, and global routing at the platform's 25% on every layer put 8.6 mm of
# the lane's 21 mm there, where detailed routing met most of its end-of-line faults. Removing half
# of M2 sends the longer runs to M4 and cut the lane's detailed routing by about a quarter (failure
# notes, Flow time, run 14).
set_global_routing_layer_adjustment M2 0.5
set_global_routing_layer_adjustment M3-$::env(MAX_ROUTING_LAYER) 0.25
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
