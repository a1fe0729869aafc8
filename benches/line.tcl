#!/usr/bin/env tclsh
# Line bench: the coarse and fine lines open loop, in the line path (receiver
# to spine end), at 800 MHz reference edges.
#   coarse taps 0..31 at fine 0; fine codes 0..63 at taps 0, 15 and 31.
# Prints (specification, "How the figures are measured"):
#   coarse_range_ns   delay at tap 31 less tap 0, fine 0
#   fine_span_steps   smallest fine span (code 63 less 0) over the taps
#                     measured, over the largest coarse step
#   fine_step_ps      largest step between adjacent fine codes
#   fine_min_step_ps  smallest such step
# and tau0_ns (receiver to spine end at tap 0, fine 0; design review DR8),
# coarse step statistics, the fine LSB and cpu_seconds (ngspice's user and
# system time over the bench's four runs). The table of delays goes to
# line_delays.csv in the run folder.
#
# Sign-off: a command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR).
# Design time: tclsh benches/line.tcl -corner tt [-jobs 2] [-reuse 1]
#   [-bypass N] [-dir build/line/x]
# (-jobs caps the runs that run at once; -reuse 1 analyses the
# waveforms of the last run again without simulating; -bypass N runs
# with device bypass after N periods.)
set root [pwd]
set t_start [clock seconds]
source [file join $root benches lib all.tcl]

set FREF 800          ;# MHz: the edges in flight are the loop's
set TAP_PER 2         ;# periods a tap segment (one left the fine rule's read window 150 ps wide, missed at ff)
set FINE_PER 2        ;# periods a fine segment
set STEPS 200         ;# time points a period at least: edges timed to a fraction of a ps
set SOLVER klu        ;# doc/notes/benches.md, "Solver"
set BYPASS ""         ;# periods before device bypass goes on, "" for none (benches notes, "Cost of the line bench")
set FINE_TAIL 2       ;# periods after the last fine code: its edge reaches the spine end within one

array set opt [list -corner tt -behav "" -jobs 4 -reuse 0 -dir "" -bypass $BYPASS]
array set opt $argv
set BYPASS $opt(-bypass)
if {![corners::from_signoff]} {
    set corner $opt(-corner)
    set dir [expr {$opt(-dir) ne "" ? [file normalize $opt(-dir)] : [file join $root build line $corner]}]
    set header [corners::header $corner]
    set cells [linepath::cells $root {rx coarse_line fine_line outbuf spine} $opt(-behav)]
    set vdd [corners::get $corner vdd]
}
file mkdir $dir
set T [expr {1e-6 / $FREF}]
set started {}
set cpu 0.0
# On a failure, the runs this bench started are ended (by the ids of their
# shells) before it exits.
proc fail {msg} {
    global started
    foreach pid $started { catch {exec pkill -P $pid} }
    puts stderr "line bench: $msg"; exit 1
}

# Each run is an ngspice run of its own, one thread, in its own files of the
# run folder.
proc start {name segs per timing} {
    global dir header cells T vdd STEPS SOLVER BYPASS opt started
    if {$opt(-reuse)} { return }
    set fh [open $dir/$name.sp w]
    puts $fh [linepath::deck $name $header $cells $T $vdd $segs $per $STEPS $SOLVER 0 [dict merge [list bypass $BYPASS] $timing]]
    close $fh
    file delete -force $dir/$name.dat $dir/$name.log $dir/$name.cpu $dir/$name.done
    puts "line bench: $name started"
    # the shell writes NAME.cpu (bash's `times`) and NAME.done when ngspice
    # has ended, whatever its status. At nice 10: the six lock runs, the
    # sign-off run's long pole, each keep a whole core while the line runs
    # share what is left (benches notes, "Wall time in CI"). The priority
    # changes no figure, only who waits.
    lappend started [exec bash -c "cd '$dir' && nice -n 10 ngspice -b $name.sp -o $name.log > /dev/null 2>&1; times > $name.cpu; touch $name.done" &]
}
proc finish {name} {
    global dir cpu opt BYPASS
    if {!$opt(-reuse)} {
        while {![file exists $dir/$name.done]} { after 1000 }
        set fh [open $dir/$name.cpu]; set times [split [string trim [read $fh]] \n]; close $fh
        set run 0.0
        foreach {- m s} [regexp -all -inline {(\d+)m([\d.]+)s} [lindex $times end]] { set run [expr {$run + 60 * $m + $s}] }
        set cpu [expr {$cpu + $run}]
        set fh [open $dir/$name.log]; set log [read $fh]; close $fh
        set points ?; set iterations ?
        regexp {Accepted timepoints = (\d+)} $log - points
        regexp {Transient iterations = (\d+)} $log - iterations
        puts "line bench: $name ended, [format %.1f $run] s of CPU, $points time points, $iterations iterations"
    }
    set p [ngrun::problem $dir $name [expr {$BYPASS eq "" ? 0 : 1}]]
    if {$p ne ""} { fail "$name: $p" }
    return [wave::read $dir/$name.dat]
}

# Start the runs, at most -jobs at once: the tap sweep and the fine sweep at
# each of three taps, which need nothing from each other
set tapsegs {}
for {set k 0} {$k < 32} {incr k} { lappend tapsegs [list $k 0] }
foreach k {0 15 31} {
    set fs($k) {}
    for {set f 0} {$f < 64} {incr f} { lappend fs($k) [list $k $f] }
}
set queue {taps fine0 fine15 fine31}
proc next {} {
    global queue tapsegs fs TAP_PER FINE_PER FINE_TAIL
    if {[llength $queue] == 0} { return }
    set queue [lassign $queue name]
    if {$name eq "taps"} {
        start taps $tapsegs $TAP_PER {}
    } else {
        set k [string range $name 4 end]
        start $name $fs($k) $FINE_PER [list tail $FINE_TAIL]
    }
}
for {set i 0} {$i < $opt(-jobs)} {incr i} { next }

# Read the tap sweep
set w [finish taps]
next
if {[catch {linepath::delays $w $tapsegs $TAP_PER $T $vdd} dtap]} { fail "taps: $dtap" }
set steps {}
for {set k 1} {$k < 32} {incr k} { lappend steps [expr {[lindex $dtap $k] - [lindex $dtap [expr {$k-1}]]}] }
set smax [tcl::mathfunc::max {*}$steps]
set smin [tcl::mathfunc::min {*}$steps]
set smean [expr {([lindex $dtap 31] - [lindex $dtap 0]) / 31.0}]

# Read the fine sweeps; the tap run's mean step seeds the unwrapping
set dfine {}
foreach k {0 15 31} {
    set w [finish fine$k]
    next
    if {[catch {linepath::delays $w $fs($k) $FINE_PER $T $vdd $smean 3e-12} d]} { fail "fine at tap $k: $d" }
    lappend dfine {*}$d
}

# Tabulate and reduce
set spans {}; set fsteps {}
set fh [open $dir/line_delays.csv w]
puts $fh "tap,fine,delay_ps"
for {set k 0} {$k < 32} {incr k} { puts $fh [format "%d,0,%.3f" $k [expr {[lindex $dtap $k]*1e12}]] }
set i 0
foreach k {0 15 31} {
    set d0 [lindex $dfine $i]
    for {set f 0} {$f < 64} {incr f} {
        set d [lindex $dfine [expr {$i + $f}]]
        if {$f > 0} { lappend fsteps [expr {$d - [lindex $dfine [expr {$i + $f - 1}]]}] }
        puts $fh [format "%d,%d,%.3f" $k $f [expr {$d*1e12}]]
    }
    lappend spans [expr {[lindex $dfine [expr {$i + 63}]] - $d0}]
    incr i 64
}
close $fh
puts "coarse_range_ns = [format %.4f [expr {([lindex $dtap 31] - [lindex $dtap 0]) * 1e9}]]"
puts "fine_span_steps = [format %.4f [expr {[tcl::mathfunc::min {*}$spans] / $smax}]]"
puts "fine_step_ps = [format %.3f [expr {[tcl::mathfunc::max {*}$fsteps] * 1e12}]]"
puts "fine_min_step_ps = [format %.3f [expr {[tcl::mathfunc::min {*}$fsteps] * 1e12}]]"
puts "tau0_ns = [format %.4f [expr {[lindex $dtap 0] * 1e9}]]"
puts "coarse_step_max_ps = [format %.2f [expr {$smax * 1e12}]]"
puts "coarse_step_min_ps = [format %.2f [expr {$smin * 1e12}]]"
puts "coarse_step_mean_ps = [format %.2f [expr {$smean * 1e12}]]"
puts "fine_lsb_ps = [format %.3f [expr {[tcl::mathfunc::min {*}$spans] / 63.0 * 1e12}]]"
# cost and wall time of this run (judged by no row)
if {!$opt(-reuse)} { puts "cpu_seconds = [format %.1f $cpu]" }
puts "bench_seconds = [expr {[clock seconds] - $t_start}]"
exit 0
