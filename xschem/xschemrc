# xschem set-up for Harnix: the kit's library, then this folder's own symbols.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
set netlist_type spice
