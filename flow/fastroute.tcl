# Global routing left Metal4 and Metal5 almost empty and crowded Metal2, where the detailed router
# must also reach every pin, so it is given far less of Metal2 and Metal3 than of the layers above.
set_global_routing_layer_adjustment Metal2 0.9
set_global_routing_layer_adjustment Metal3 0.6
set_global_routing_layer_adjustment Metal4-Metal5 0.1

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
