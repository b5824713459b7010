# xschem setup for the Bantra leaf cells
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH ${XSCHEM_SHAREDIR}/xschem_library/devices
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/cells/symbols
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/cells
set netlist_type spice
set top_subckt 1
set spiceprefix 1
set undo_type memory
