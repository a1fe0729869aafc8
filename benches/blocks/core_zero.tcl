#!/usr/bin/env tclsh
# Design-time driver of benches/blocks/core_zero.sp: the detector's zero in trim mode against its
# zero in lock mode, inside the real harnix_core (receiver, line, register, spine, detector, dac8s),
# codes from sources. Runs the deck at one corner (one ngspice run), then reads its waveforms:
#   tclsh benches/blocks/core_zero.tcl CORNER [tap=K fine=F tc=C ntr=N nlk=N ...] [-reuse]
# (-reuse reads the last run's waveforms again without simulating; give the same ntr, nlk.)
# For the last two periods of each mode (trim = 1 first, then trim = 0 with the same codes):
#   d_trim_ps   hold edge (gn falling, vdd/2) less ref_in rising: the sampler path in trim mode
#   d_lock_ps   hold edge less the spine end rising: the sampler path in lock mode
#   sx_trim_ps, sx_lock_ps   the same to the trim mux node sx (after the input buffers, splitters, mux)
#   zero_error_ps = d_trim - d_lock: where the loop settles after a trim, spine end against ref_in
#               (negative: early); the ramp path is common to both modes and cancels
#   vhold_trim, vth_trim, vhold_lock, vth_lock   V_hold and vth 5 ps before SA1's clock rises
#   skew_lock_ps   spine end less ref_in in the lock periods; spine_edge_ps its 10-90 % rise
#   sign_trim, sign_lock   SA1's decision in the last period of each mode (1: V_hold above vth):
#               with tc held, sign_trim = 1 means the trim would end above tc, 0 below it
# A run of 15 periods at 500 MHz costs about 3.5 minutes at tt.
source [file join [file dirname [info script]] .. lib wave.tcl]
source [file join [file dirname [info script]] .. lib corners.tcl]
set corner [lindex $argv 0]
if {$corner eq ""} { set corner tt }
set kv [lrange $argv 1 end]
set reuse [expr {"-reuse" in $kv}]
set kv [lsearch -all -inline -not -exact $kv -reuse]
array set p {f 500e6 ntr 8 nlk 8}
foreach x $kv { lassign [split $x =] k v; set p($k) $v }
set here [file dirname [info script]]
if {!$reuse && [catch {exec tclsh [file join $here .. blk.tcl] [file join $here core_zero.sp] $corner {*}$kv} out]} {
    puts stderr "core_zero: the run failed\n$out"; exit 1
}
set w [wave::read build/blk/core_zero/$corner/core_zero.dat]
set vdd [corners::get $corner vdd]
set h [expr {$vdd / 2.0}]
set T [expr {1.0 / $p(f)}]
set t [dict get $w time]
set tend [lindex $t end]
proc X {n dir} { global w t h; return [wave::crossings $t [dict get $w $n] $h $dir] }
proc after1 {lst x} { foreach e $lst { if {$e > $x} { return $e } }; return "" }
set rin [X v(ref_in) rise]
set sp [X v(spine_end) rise]
set gn [X v(xcore.xdet.xfront.gn) fall]
set sx [X v(xcore.xdet.xfront.sx) rise]
set sa [X v(xcore.xdet.saclk) rise]
set tsw [expr {(9 + $p(ntr)) * $T}]
set trimk {}; set lockk {}
foreach e $rin {
    if {$e < $tsw && $e > $tsw - 2 * $T} { lappend trimk $e }
    if {$e > $tsw && $e + 0.8 * $T < $tend} { lappend lockk $e }
}
set lockk [lrange $lockk end-1 end]
if {[llength $trimk] != 2 || [llength $lockk] != 2} { puts stderr "core_zero: too few periods"; exit 1 }
proc mean {l} { return [expr {[tcl::mathop::+ {*}$l] / double([llength $l])}] }
foreach mode {trim lock} {
    set d {}; set dsx {}; set vh {}; set vt {}; set sk {}; set ed {}; set sg {}
    foreach e [set ${mode}k] {
        set s ""
        foreach x $sp { if {abs($x - $e) < $T / 2} { set s $x } }
        if {$s eq ""} { puts stderr "core_zero: no spine edge near $e"; exit 1 }
        lappend sk [expr {($s - $e) * 1e12}]
        set tin [expr {$mode eq "trim" ? $e : $s}]
        set g [after1 $gn $tin]
        lappend d [expr {($g - $tin) * 1e12}]
        lappend dsx [expr {([after1 $sx [expr {$tin - 30e-12}]] - $tin) * 1e12}]
        set a [expr {[after1 $sa $g] - 5e-12}]
        lappend vh [wave::at $t [dict get $w v(xcore.xdet.xcore.hold)] $a]
        lappend vt [wave::at $t [dict get $w v(xcore.vth)] $a]
        set sg [expr {[wave::at $t [dict get $w v(xcore.sign)] [expr {$a + 0.3e-9}]] > $h}]
        set t10 [after1 [X v(spine_end) rise] [expr {$s - 0.3 * $T}]]
        set lo [wave::crossings $t [dict get $w v(spine_end)] [expr {0.1 * $vdd}] rise]
        set hi [wave::crossings $t [dict get $w v(spine_end)] [expr {0.9 * $vdd}] rise]
        set a10 ""; foreach x $lo { if {$x < $s} { set a10 $x } }
        lappend ed [expr {([after1 $hi $s] - $a10) * 1e12}]
    }
    set D($mode) [mean $d]
    puts [format "d_%s_ps = %.2f" $mode [mean $d]]
    puts [format "sx_%s_ps = %.2f" $mode [mean $dsx]]
    puts [format "vhold_%s = %.4f" $mode [mean $vh]]
    puts [format "vth_%s = %.4f" $mode [mean $vt]]
    puts "sign_$mode = $sg"
    if {$mode eq "lock"} {
        puts [format "skew_lock_ps = %.2f" [mean $sk]]
        puts [format "spine_edge_ps = %.1f" [mean $ed]]
    }
}
puts [format "zero_error_ps = %.2f" [expr {$D(trim) - $D(lock)}]]
