set XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]/sym:${XSCHEM_SHAREDIR}/xschem_library/devices
set netlist_type spice
set top_is_subckt 1
