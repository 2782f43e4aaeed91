* roubiq_core as LVS compares it: the core's SPICE level and its leaf cell as
* `make netlist` writes it from the schematic, without the estimated wire loads (never
* from the layout).
.include build/netlist/plain/zc_cfta.spice
.include spice/roubiq_core.spice
