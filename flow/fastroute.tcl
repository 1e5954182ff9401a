# Every cell pin is reached on Metal2, so the global router takes most of Metal2 and Metal3 away
# and moves the long wires up. With 0.3 on every layer it left Metal4 and Metal5 nearly empty, and
# the detailed router needed 46 CPU minutes to clear about 6,000 Metal2 shorts.
set_global_routing_layer_adjustment Metal2 0.75
set_global_routing_layer_adjustment Metal3 0.6
set_global_routing_layer_adjustment Metal4-Metal5 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
