# ======================================================================
# fastroute.tcl    global routing layers and their capacity
# ======================================================================

# Global routing takes 30% off each layer's capacity, against the
# platform's 5%, which leaves the detailed router room beside the cells'
# Metal1 pins.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
