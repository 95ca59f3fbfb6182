# xschem set-up of the fabric clock PLL: the project's own device symbols first, then xschem's stock library.
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file dirname [info script]]
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/devices
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set netlist_type spice
set spiceprefix 1
