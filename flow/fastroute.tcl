# Global routing layers

# Derate Metal2 hardest and Metal3 next. Every pin is reached by a Via1 landing on Metal2, so
# wires routed there collide with the landings. The derating moves vertical wires up to Metal4
# and leaves Metal2 to the pin escapes, which cuts detailed routing's shorts on Metal2.
set_global_routing_layer_adjustment Metal2 0.75
set_global_routing_layer_adjustment Metal3 0.5
set_global_routing_layer_adjustment Metal4-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
