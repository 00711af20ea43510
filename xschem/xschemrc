# xschem set-up for GASPIX
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Netlist the top as a subcircuit
set top_is_subckt 1
set spiceprefix 1
