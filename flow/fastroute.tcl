# luce_ctrl: global routing layers and their adjustment (FASTROUTE_TCL of flow/config.mk). ASAP7's
# M2 end-of-line rules, at the cells' pins, gave most of the detailed router's first-pass
# violations: global route leaves more of M2 and M3 free (80 % and 50 % of their tracks held back,
# against the platform's 25 % on every layer), so that nets climb to M4 and M5.
set_global_routing_layer_adjustment M2 0.8
set_global_routing_layer_adjustment M3 0.5
set_global_routing_layer_adjustment M4-$::env(MAX_ROUTING_LAYER) 0.25
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
