# Global router's layers and capacities for mamvo_ctrl, sourced by the floorplan
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.25
# M2 holds the cells' rails and most pin access; derated to 0.9, the global router leaves it to the detailed router.
set_global_routing_layer_adjustment M2 0.9
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
