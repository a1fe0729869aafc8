# Duty bench measurement on synthetic clocks
set T 1.25e-9
set vdd 1.8
set dir [file join $work duty]
file mkdir $dir

# A clock of pulses, each a rise time and a width, in time order
proc duty_pulses {pulses} {
    set pts [synth::level 0.0]
    foreach p $pulses {
        lassign $p r h
        set pts [synth::step $pts $r $::vdd]
        set pts [synth::step $pts [expr {$r + $h}] 0.0]
    }
    return $pts
}
# A clock with one rising edge a period from first, each high for its own width
proc duty_clock {first widths} {
    global T
    set pulses {}
    set n 0
    foreach h $widths { lappend pulses [list [expr {$first + $n * $T}] $h]; incr n }
    return [duty_pulses $pulses]
}
proc duty_invert {pts} {
    set out {}
    foreach {t v} $pts { lappend out $t [expr {$::vdd - $v}] }
    return $out
}
# Signals sampled on one grid of 3000 points and every corner of each
proc duty_sampled {args} {
    global T
    set tend [expr {12 * $T}]
    set times {}
    for {set i 0} {$i <= 3000} {incr i} { lappend times [expr {$i * $tend / 3000.0}] }
    foreach pts $args {
        foreach {t v} $pts { if {$t <= $tend} { lappend times $t } }
    }
    set times [lsort -real -unique $times]
    set out [list $times]
    foreach pts $args { lappend out [synth::sample $pts $times] }
    return $out
}
proc duty_errors {script} {
    if {[catch {uplevel 1 $script} msg]} { return $msg }
    return ""
}

# Reference and output: 300 ps rise delay, 362.5 ps fall delay, so 55 % high
set first [expr {$T / 2 + 37.5e-12}]
set ref [duty_clock $first [lrepeat 11 [expr {$T / 2}]]]
set out [duty_clock [expr {$first + 300e-12}] [lrepeat 11 [expr {$T / 2 + 62.5e-12}]]]
lassign [duty_sampled $ref $out [duty_invert $out]] t yref yout yinv

# Known answer
set c [duty::cycles $t $yout [expr {$vdd / 2}] [expr {4 * $T}] 6 $T]
check "cycles: 55 % high time" [dict get $c duty_pct] 55.0 1e-6
check "cycles: period" [dict get $c period] $T 1e-18
check_true "cycles: six periods used" [expr {[llength [dict get $c rises]] == 6 && [llength [dict get $c falls]] == 6}] "rises [dict get $c rises]"
check "cycles: first rise after the start" [lindex [dict get $c rises] 0] [expr {$first + 300e-12 + 4 * $T}] 1e-15

# Swapped edges: the complement reads 45 %, not 55 %
check "cycles: the complement reads 45 %" [dict get [duty::cycles $t $yinv [expr {$vdd / 2}] [expr {4 * $T}] 6 $T] duty_pct] 45.0 1e-6

# Worst single high time, in both orders
foreach {name widths lo hi} {
    "narrow then wide" {0.6e-9 0.6e-9 0.6e-9 0.6e-9 0.58e-9 0.66e-9 0.6e-9 0.6e-9 0.6e-9 0.6e-9 0.6e-9}
    46.4 52.8
    "wide then narrow" {0.6e-9 0.6e-9 0.6e-9 0.6e-9 0.66e-9 0.58e-9 0.6e-9 0.6e-9 0.6e-9 0.6e-9 0.6e-9}
    46.4 52.8
} {
    lassign [duty_sampled [duty_clock $first $widths]] t y
    set c [duty::cycles $t $y [expr {$vdd / 2}] [expr {3 * $T}] 6 $T]
    check "cycles, $name: least high time" [dict get $c high_min_pct] $lo 1e-6
    check "cycles, $name: greatest high time" [dict get $c high_max_pct] $hi 1e-6
    check "cycles, $name: duty over the periods" [dict get $c duty_pct] [expr {100.0 * (4 * 0.6e-9 + 0.58e-9 + 0.66e-9) / (6 * $T)}] 1e-6
}

# Delays from the launching edges
set half [expr {$vdd / 2}]
lassign [duty_sampled $ref $out] t yref yout
set rr [wave::crossings $t $yref $half rise]
set rf [wave::crossings $t $yref $half fall]
set or [wave::crossings $t $yout $half rise]
set of [wave::crossings $t $yout $half fall]
set c [duty::cycles $t $yout $half [expr {4 * $T}] 6 $T]
check "delay: rise" [duty::delay $rr $or [dict get $c rises] [expr {2 * $T}]] 300e-12 1e-15
check "delay: fall" [duty::delay $rf $of [dict get $c falls] [expr {2 * $T}]] 362.5e-12 1e-15
set msg [duty_errors { duty::delay [lrange $rr 1 end] $or [dict get $c rises] [expr {2 * $T}] }]
check_true "delay: an edge out of the count fails" [string match "*out of 0 ..*" $msg] "got '$msg'"

# A lost pulse, a glitch and a short run fail
set pulses {}
for {set n 0} {$n < 11} {incr n} { lappend pulses [list [expr {$first + $n * $T}] [expr {$T / 2}]] }
lassign [duty_sampled [duty_pulses [lreplace $pulses 6 6]]] t y
set msg [duty_errors { duty::cycles $t $y $half [expr {4 * $T}] 4 $T }]
check_true "cycles: a lost pulse fails" [string match "period *" $msg] "got '$msg'"
lassign [duty_sampled [duty_pulses [linsert $pulses 6 [list 7.7e-9 60e-12]]]] t y
set msg [duty_errors { duty::cycles $t $y $half [expr {4 * $T}] 4 $T }]
check_true "cycles: a glitch fails" [string match "period *" $msg] "got '$msg'"
lassign [duty_sampled $ref $out] t yref yout
set msg [duty_errors { duty::cycles $t $yout $half [expr {8 * $T}] 6 $T }]
check_true "cycles: too few periods fail" [string match "*whole periods*" $msg] "got '$msg'"
set msg [duty_errors { duty::cycles $t [lrepeat [llength $t] 0.0] $half 0 6 $T }]
check_true "cycles: a flat output fails" [string match "*whole periods*" $msg] "got '$msg'"

# Waveform files: whole, missing, garbled, a vector missing
set file [file join $dir clock.dat]
synth::write $file [list v(ref_in) $ref v(clk_out) $out] [expr {12 * $T}] 10e-12
set w [duty::load $file {v(ref_in) v(clk_out)}]
check "load: reads the clock" [dict get [duty::cycles [dict get $w time] [dict get $w v(clk_out)] $half [expr {4 * $T}] 6 $T] duty_pct] 55.0 1e-6
set msg [duty_errors { duty::load [file join $dir none.dat] {v(clk_out)} }]
check_true "load: a missing file fails" [string match "no waveform*" $msg] "got '$msg'"
set msg [duty_errors { duty::load $file {v(clk_out) v(spine_end)} }]
check_true "load: a missing vector fails" [string match "no vector v(spine_end)*" $msg] "got '$msg'"
set fh [open $file]; set lines [split [string trim [read $fh]] \n]; close $fh
foreach {name edit pattern} {
    "a column missing" {lreplace $line end end} "*columns*"
    "a garbled number" {lreplace $line 1 1 1.2e-3x} "*not a number*"
    "a line cut short" {string range $line 0 20} "*columns*"
} {
    set bad $lines
    set line [lindex $bad 500]
    lset bad 500 [eval $edit]
    set badfile [file join $dir garbled.dat]
    set fh [open $badfile w]; puts $fh [join $bad \n]; close $fh
    set msg [duty_errors { duty::load $badfile {v(clk_out)} }]
    check_true "load: $name fails" [string match $pattern $msg] "got '$msg'"
}
set fh [open $badfile w]; puts $fh [lindex $lines 0]; close $fh
set msg [duty_errors { duty::load $badfile {v(clk_out)} }]
check_true "load: a head with no data fails" [string match "*time points*" $msg] "got '$msg'"

# Lock codes as the lock bench chooses them
set abs [dict create 0 0.85e-9 2 1.10e-9 3 1.2175e-9 4 1.34e-9]
lassign [duty::lockcodes $T 0.8e-9 3.3e-12 $abs] k N f
check "lockcodes: tap nearest mid-range" $k 3
check "lockcodes: one period" $N 1
check "lockcodes: fine code" $f [expr {32 + 32.5 / 3.3}] 1e-9
lassign [duty::lockcodes $T 0.8e-9 3.3e-12 [dict create 4 1.23e-9 3 1.13e-9 2 1.02e-9]] k - f
check "lockcodes: the other tap when it is nearer" $k 4
check "lockcodes: its fine code" $f [expr {32 + 20.0 / 3.3}] 1e-9
lassign [duty::lockcodes $T 1.3e-9 3.3e-12 [dict create 0 2.40e-9 1 2.52e-9]] k N f
check "lockcodes: two periods past tau0" $N 2
check "lockcodes: tap 1 at two periods" $k 1
lassign [duty::lockcodes $T 0.8e-9 3.3e-12 [dict create 1 1.15e-9 2 1.26e-9 6 1.25e-9]] k
check "lockcodes: a tap with no measured neighbour is passed over" $k 2
set msg [duty_errors { duty::lockcodes $T 0.8e-9 3.3e-12 [dict create 0 0.5e-9 1 0.6e-9] }]
check_true "lockcodes: no tap in the fine range fails" [string match "no tap*" $msg] "got '$msg'"
