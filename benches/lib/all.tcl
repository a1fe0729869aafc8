# Bench libraries
set libdir [file dirname [info script]]
foreach lib {corners wave linepath ngrun} { source [file join $libdir $lib.tcl] }
