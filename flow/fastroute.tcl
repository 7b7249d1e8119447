# Global routing resources

# Leave half of every layer's tracks to the detailed router, and 70 % of M2 and M3
# With the platform's quarter, the global route crowds M2 and M3, and the detailed router's two full
# passes take about 15 CPU minutes each. With half, they take 10 and 12. M2 and M3 also carry every
# cell pin's access, so they keep more of their tracks free than the layers above.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.5
set_global_routing_layer_adjustment M2-M3 0.7
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
