# Global routing on Metal2-Metal5 with a third of each layer's capacity held back (0.3), so that
# the detailed router finds room on the tracks that the global router counted.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
