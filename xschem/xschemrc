# Project symbols beside the stock device library
set XSCHEM_LIBRARY_PATH ${XSCHEM_SHAREDIR}/xschem_library:[file dirname [file normalize [info script]]]

# Leaves netlist as subcircuits
set top_is_subckt 1
