#!/usr/bin/env tclsh
# Sign retiming clock: div8's phase5 gating the receiver's falling edge
#   tclsh benches/blocks/sign_clk.tcl CORNER FREF_MHZ
# div8 (out into 20 fF, the logic's clock pin) on an ideal square with the
# receiver's edges (60 ps 10-90 %), clkinv_en and the two retiming flops of
# harnix_core, their data the inverse of the last sample. Prints, over 12
# output periods after reset: the retiming clock's pulses per output
# period, its shortest high time, the input edge it follows (in input
# periods after the rising edge that raises out), phase5's margins to the
# input edges that bound it, and the flops' output window around out's
# rising edges, in input periods.
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches lib corners.tcl]
source [file join $root benches lib wave.tcl]
lassign $argv corner fref
if {$corner eq ""} { set corner tt }
if {$fref eq ""} { set fref 800 }
set T [format %.6g [expr {1e-6 / $fref}]]
# times in the deck to 6 digits
proc g {x} { format %.6g $x }
set vdd [corners::get $corner vdd]
set dir [file join $root build blk sign_clk ${corner}_$fref]
file mkdir $dir
proc fail {msg} { puts stderr "sign_clk: $msg"; exit 1 }

# Build the deck
set d "* sign retiming clock at $corner, $fref MHz\n[corners::header $corner]"
foreach c {div8 clkinv_en tspc_dffr} { append d ".include [corners::netlist $root $c]\n" }
append d ".option num_threads=1\nVdd vdd 0 $vdd\n"
append d "Vin in 0 pulse(0 $vdd $T 75p 75p [g [expr {$T/2 - 75e-12}]] $T)\n"
append d "Vrst rst 0 pwl(0 $vdd [g [expr {8.75*$T}]] $vdd [g [expr {8.75*$T + 75e-12}]] 0)\n"
append d "* data: the inverse of q through 1 k and 20 fF, so that each sample differs from the last\n"
append d "Bd di 0 V = $vdd - v(q)\nRd di d 1k\nCd d 0 20f\n"
append d "X1 in rst out phase5 vdd 0 div8\nCl out 0 20f\n"
append d "Xsg in phase5 sclk vdd 0 clkinv_en\n"
append d "Xsq d sclk rst q vdd 0 tspc_dffr\nXmq d sclk rst mq vdd 0 tspc_dffr\n"
append d "Cq q 0 5f\nCmq mq 0 5f\n"
# The maximum step is T/201: at exactly T/200 (10 ps at 500 MHz, on the
# source's corners) the run stopped on a time step too small at an input edge.
append d ".option method=trap\n.tran [g [expr {$T/200}]] [g [expr {(10 + 8*13)*$T}]] 0 [g [expr {$T/201}]]\n"
append d ".control\nrun\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
append d "wrdata sign_clk.dat v(in) v(out) v(phase5) v(sclk) v(q)\n.endc\n.end\n"
set fh [open $dir/sign_clk.sp w]; puts $fh $d; close $fh

# Run it
set here [pwd]; cd $dir
catch {exec ngspice -b sign_clk.sp -o sign_clk.log 2>@1}
cd $here
if {![file exists $dir/sign_clk.dat]} { fail "no waveform (see $dir/sign_clk.log)" }
set w [wave::read $dir/sign_clk.dat]
set t [dict get $w time]
set h [expr {$vdd / 2}]

# Edges after reset
set trel [expr {8.75 * $T}]
proc since {list t0} { lmap x $list { if {$x > $t0} { set x } else { continue } } }
set inr [since [wave::crossings $t [dict get $w v(in)] $h rise] $trel]
set inf [since [wave::crossings $t [dict get $w v(in)] $h fall] $trel]
set outr [since [wave::crossings $t [dict get $w v(out)] $h rise] $trel]
set pr [since [wave::crossings $t [dict get $w v(phase5)] $h rise] $trel]
set pf [since [wave::crossings $t [dict get $w v(phase5)] $h fall] $trel]
set sr [since [wave::crossings $t [dict get $w v(sclk)] $h rise] $trel]
set sf [since [wave::crossings $t [dict get $w v(sclk)] $h fall] $trel]
set qc [since [concat [wave::crossings $t [dict get $w v(q)] $h rise] [wave::crossings $t [dict get $w v(q)] $h fall]] $trel]
set qc [lsort -real $qc]
if {[llength $outr] < 12} { fail "out rose [llength $outr] times after reset" }

# The retiming clock's pulses per output period and their edge
set pulses {}; set edge {}; set hmin 1.0
for {set i 0} {$i < [llength $outr] - 1} {incr i} {
    set a [lindex $outr $i]; set b [lindex $outr [expr {$i + 1}]]
    set n 0
    foreach x $sr { if {$x > $a && $x <= $b} { incr n } }
    lappend pulses $n
    # the input rising edge that raised out: the last one before it
    set r0 ""; foreach x $inr { if {$x < $a} { set r0 $x } }
    foreach x $sr {
        if {$x > $a && $x <= $b} {
            set fe ""; foreach y $inf { if {$y < $x} { set fe $y } }
            lappend edge [format %.1f [expr {($fe - $r0) / $T}]]
            set e2 ""; foreach y $sf { if {$y > $x} { set e2 $y; break } }
            if {$e2 ne ""} { set hmin [expr {min($hmin, ($e2 - $x) / $T)}] }
        }
    }
}
# phase5's margins: rise before the next input fall, fall after the input rise
set mr 1.0; set mf 1.0
foreach x $pr {
    set y ""; foreach z $inf { if {$z > $x} { set y $z; break } }
    if {$y ne ""} { set mr [expr {min($mr, ($y - $x) / $T)}] }
}
foreach x $pf {
    set y ""; foreach z $inr { if {$z < $x} { set y $z } }
    if {$y ne ""} { set mf [expr {min($mf, ($x - $y) / $T)}] }
}
# phase5 must fall before the input falls again
set mf2 1.0
foreach x $pf {
    set y ""; foreach z $inf { if {$z > $x} { set y $z; break } }
    if {$y ne ""} { set mf2 [expr {min($mf2, ($y - $x) / $T)}] }
}
# the flops' output window around out's rising edges
set setup 1e9; set hold 1e9
foreach c $qc {
    foreach o $outr { if {$o > $c} { set setup [expr {min($setup, ($o - $c) / $T)}]; break } }
    set p ""; foreach o $outr { if {$o < $c} { set p $o } }
    if {$p ne ""} { set hold [expr {min($hold, ($c - $p) / $T)}] }
}
puts "pulses_per_update: [join [lsort -unique $pulses]]"
puts "retiming_edge_periods: [join [lsort -unique $edge]]"
puts "sclk_high_min_t = [format %.3f $hmin]"
puts "phase5_rise_before_in_fall_t = [format %.3f $mr]"
puts "phase5_fall_after_in_rise_t = [format %.3f $mf]"
puts "phase5_fall_before_in_fall_t = [format %.3f $mf2]"
puts "q_setup_t = [format %.3f $setup]"
puts "q_hold_t = [format %.3f $hold]"
if {[lsort -unique $pulses] ne "1"} { fail "retiming clock pulses per update: $pulses" }
