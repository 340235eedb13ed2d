# stock devices only; the kit has no xschem library
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH /usr/local/share/xschem/xschem_library/devices
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/symbols
set netlist_type spice
