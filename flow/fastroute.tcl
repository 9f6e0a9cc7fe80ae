# ----------------------------------------------------------------------------
# fastroute.tcl : global routing layers and their capacity
# ----------------------------------------------------------------------------
# The global router keeps 30 % of each layer's tracks free, against the
# platform's 5 %, so that detailed routing starts with room to spare.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
