# xschem set-up for BOODLE's leaf cells: the project's own ASAP7 device symbols (cells/devices)
# and xschem's stock library (pins, labels, capacitors). Leaf cells netlist as a .subckt.
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set top_is_subckt 1
set netlist_type spice
set undo_type memory
