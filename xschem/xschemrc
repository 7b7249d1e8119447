# xschem settings for revolvingphase
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library
set netlist_type spice
set top_is_subckt 1
set spiceprefix 1
set undo_type memory
