# Metal 1 carries the cells' pins and rails, so the global router gets a tenth of its tracks and
# sends the horizontal wiring to metal 3. With half of them, the detailed router met four times
# as many metal 1 shorts in its first pass.
set_global_routing_layer_adjustment met1 0.9
set_global_routing_layer_adjustment met2-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
