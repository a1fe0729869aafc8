#!/usr/bin/env tclsh
# Design-time driver of benches/blocks/detector_trim.sp: runs its cases at one corner, one
# ngspice run at a time, and prints one line per case (trim code, offset after trim).
#   tclsh benches/blocks/detector_trim.tcl CORNER [case ...]
# Cases (architecture, "Detector, trim and monitor"; design review DR4, RV17, case 5):
#   nom            ref_in from the board's driver, spine end 60 ps 10-90 %, trim and read at the
#                  corner's temperature
#   rs95 rs175     ref_in's edge slowed by the driver's series resistance (95 and 175 ohm, about
#                  120 and 200 ps 10-90 % at the port: ref_edge_ps)
#   efb45 efb75    the spine end's edge
#   t5cold t5hot   case 5: trim at -40 C, read at 110 C; trim at 110 C, read at -40 C
#   dr4p dr4n      DR4: +20 ps path skew with +45 / -45 mV in series with SA1's threshold
#   fall           falling trim and falling lock (pol = 1), 60 ps edges
set corner [lindex $argv 0]
if {$corner eq ""} { set corner tt }
set cases [lrange $argv 1 end]
if {![llength $cases]} { set cases {nom rs95 rs175 efb45 efb75 t5cold t5hot dr4p dr4n} }
set params {
    nom     {}
    rs95    {rsref=95}
    rs175   {rsref=175}
    efb45   {efb=45p}
    efb75   {efb=75p}
    t5cold  {ttr=-40 trd=110}
    t5hot   {ttr=110 trd=-40}
    dr4p    {pskew=20p vos=0.045}
    dr4n    {pskew=20p vos=-0.045}
    fall    {polv=1}
}
set here [file dirname [info script]]
set bad 0
foreach c $cases {
    set kv [dict get $params $c]
    set t0 [clock seconds]
    catch {exec tclsh [file join $here .. blk.tcl] [file join $here detector_trim.sp] $corner {*}$kv} out
    set code ""; set off ""; set lo ""; set hi ""
    regexp -line {^trim_code = (\S+)} $out -> code
    regexp -line {^offset_ps = (\S+)} $out -> off
    regexp -line {^offset_lo_ps = (\S+)} $out -> lo
    regexp -line {^offset_hi_ps = (\S+)} $out -> hi
    set rail [expr {$code ne "" && ($code <= 0 || $code >= 255)}]
    if {$code eq "" || $off eq "" || $rail} { set bad 1 }
    puts [format "%s %-8s %-28s code = %s offset_ps = %s (%s .. %s) railed = %d seconds = %d" \
              $corner $c $kv $code $off $lo $hi $rail [expr {[clock seconds] - $t0}]]
    set log build/blk/detector_trim/$corner/run.log
    set fh [open $log]; set text [read $fh]; close $fh
    foreach l [split $text \n] { if {[string match "settle*" $l]} { puts "  $l" } }
    file copy -force $log build/blk/detector_trim/$corner/run_$c.log
}
exit $bad
