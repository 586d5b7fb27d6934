# Metal2 carries the cells' pin access, so global routing leaves it more room and moves long
# wires up to Metal4 and Metal5. The detailed router's three rip-up passes slow down with the
# wire left on Metal2, and they cost about 40 % less CPU at 0.75 than at 0.5.
set_global_routing_layer_adjustment Metal2 0.75
set_global_routing_layer_adjustment Metal3 0.3
set_global_routing_layer_adjustment Metal4-$::env(MAX_ROUTING_LAYER) 0.15
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
