# Global routing layers

# Reserve 30% of each layer's capacity, where the platform reserves 5%, so
# that global routes spread out and leave the detailed router room.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

# route signals between the platform's layers
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
