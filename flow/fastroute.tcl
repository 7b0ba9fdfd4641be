# Global routing layers
# Metal2 carries the pin access that global routing does not count, and detailed routing spent most
# of its time on Metal2 shorts and spacing with 0.3 on every layer, so Metal2 keeps half its tracks
# free and Metal4 and Metal5 take more of the long wires.
set_global_routing_layer_adjustment Metal2 0.5
set_global_routing_layer_adjustment Metal3 0.3
set_global_routing_layer_adjustment Metal4-Metal5 0.15
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
