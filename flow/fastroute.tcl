# Global routing of rx_logic: signal layers Metal2 to Metal5
# Metal2 mostly held back: every Metal1 pin lands there, and its 0.144 um2 minimum area makes each stub long
set_global_routing_layer_adjustment Metal2 0.7
# Metal3 partly, so that long runs rise to Metal4
set_global_routing_layer_adjustment Metal3 0.4
# Metal4 and Metal5 nearly free: only the supply grid's via stacks cross them
set_global_routing_layer_adjustment Metal4-Metal5 0.1
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
