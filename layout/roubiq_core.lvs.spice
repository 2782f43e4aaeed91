* roubiq_core as LVS compares it: the core's SPICE level and its three leaf cell variants
* as `make netlist` writes them from the schematics, without the estimated wire loads
* (never from the layout).
.include build/netlist/plain/zc_cfta_x1.spice
.include build/netlist/plain/zc_cfta_x2.spice
.include build/netlist/plain/zc_cfta_x3.spice
.include spice/roubiq_core.spice
