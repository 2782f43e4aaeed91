# xschem settings of ROUBIQ: the kit's libraries, then cells/; leaf schematics netlist as subcircuits
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/cells
set top_is_subckt 1
