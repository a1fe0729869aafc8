#!/usr/bin/env tclsh
# Runs one block bench deck at one corner, for design work:
#   tclsh benches/blk.tcl benches/blocks/NAME.sp [tt|ss|ff] [key=value ...]
# The deck names the leaf cells it needs on a line "* cells: a b c"; their
# netlists come from build/sch (make netlist), a drawn cell's from
# build/extracted (make extract; BLK_SCH=1 takes its schematic). key=value pairs
# become .param lines placed after the deck's own (they override them).
# Runs in build/blk/NAME/CORNER, one thread, and prints the lines
# "name = number" of the log. Exits non-zero on an ngspice error or a
# time step too small.
source [file join [file dirname [info script]] lib corners.tcl]
lassign $argv deck corner
if {$corner eq ""} { set corner tt }
set name [file rootname [file tail $deck]]
set dir build/blk/$name/$corner
file mkdir $dir
set fh [open $deck]; set body [read $fh]; close $fh
set cells {}
regexp -line {^\*[ \t]*cells:[ \t]*(.*)$} $body -> cells
set out "* $name at $corner\n[corners::header $corner]"
foreach c $cells {
    if {[info exists env(BLK_SCH)] && $env(BLK_SCH)} {
        set f build/sch/$c.spice
        if {![file exists $f]} { puts stderr "missing $f: run make netlist"; exit 2 }
    } elseif {[catch {corners::netlist [pwd] $c} f]} {
        puts stderr $f; exit 2
    }
    append out ".include [file normalize $f]\n"
}
append out ".option num_threads=1\n"
set body [regsub {^[^\n]*\n} $body ""]
# key=value overrides go after the deck's own .param lines (the last one wins)
set over ""
foreach kv [lrange $argv 2 end] { append over ".param $kv\n" }
if {![regsub -line {^\.end\s*$} $body "$over.end" body]} { append body $over }
append out $body
set fh [open $dir/run.sp w]; puts $fh $out; close $fh
cd $dir
catch {exec ngspice -b run.sp -o run.log 2>@1} msg
set fh [open run.log]; set log [read $fh]; close $fh
set bad 0
foreach line [split $log \n] {
    if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> k v]} { puts "$k = $v" }
    if {[regexp -nocase {error|simulation interrupted|failed|timestep too small} $line] && ![regexp -nocase {warning} $line]} {
        puts stderr "ngspice: $line"; set bad 1
    }
}
puts "log: $dir/run.log"
exit $bad
