# Pin access and the rails crowd met1, so global routing leaves it more room.
set_global_routing_layer_adjustment met1 0.6
set_global_routing_layer_adjustment met2-met5 0.1

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
