# Before the global route: M2's capacity cut by 80 % so that its tracks stay for the cells' pin access.
set_global_routing_layer_adjustment M2 0.8
