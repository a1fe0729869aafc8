#!/usr/bin/env tclsh
# Duty bench
#
#   tclsh benches/duty.tcl -corner tt [-fref 800] [-seed N] [-bypass ""] [-reuse 1] [-dir D]
# (-seed N > 0: the kit's mismatch with seed N; -reuse 1: the last run's
# waveforms analysed again)
set root [pwd]
source [file join $root benches lib all.tcl]
source [file join $root benches lib duty.tcl]

set PROBE_PER 2        ;# periods a probe segment, as the lock bench's probe
set PROBE_STEPS 200    ;# time steps a period at most, probe and duty run
set PROBE_K 4          ;# the probe's second tap
set PROBE_TAIL 3       ;# periods after the last probe segment: the lock taps at 800 MHz (8 at most)
                       ;# reach the spine end within two
set SOLVER klu
set BYPASS 1           ;# periods simulated before device bypass goes on, "" for none
set WARM 2             ;# periods before the first measured clk_out edge (the first is within 0.01 % of the rest)
set PERIODS 4          ;# periods measured
set CELLS {rx coarse_line tapdec fine_line outbuf spine detector_front detector_core clkinv_pulse tspc_dff_pl div8 tspc_dffr clkinv}

# Arguments and environment
array set opt [list -corner tt -fref 800 -seed 0 -reuse 0 -bypass $BYPASS -dir ""]
array set opt $argv
set BYPASS $opt(-bypass)
if {[corners::from_signoff]} {
    set fref $env(SIGNOFF_FREF_MHZ)
} else {
    set corner $opt(-corner)
    set fref $opt(-fref)
    set dir [file join $root build duty ${corner}_${fref}[expr {$opt(-seed) > 0 ? "_seed$opt(-seed)" : ""}]]
    if {$opt(-dir) ne ""} { set dir [file normalize $opt(-dir)] }
    set header [corners::header $corner [expr {max(1, $opt(-seed))}]]
    if {$opt(-seed) > 0} { set header [string map {MC_MM_SWITCH=0 MC_MM_SWITCH=1} $header] }
    if {[catch {linepath::cells $root $CELLS ""} cells]} { puts stderr "duty bench: $cells"; exit 1 }
    set vdd [corners::get $corner vdd]
}
append cells ".include $root/spice/detector.sp\n"
file mkdir $dir
set T [expr {1e-6 / $fref}]
set cpu 0.0
proc fail {msg} { puts stderr "duty bench: $msg"; exit 1 }

# Run deck NAME.sp in the run folder and check its log
proc simulate {name} {
    global dir opt cpu BYPASS
    if {!$opt(-reuse)} {
        set here [pwd]; cd $dir
        file delete -force $name.dat $name.log
        catch {exec bash -c "ngspice -b $name.sp -o $name.log; times" 2>@1} out
        cd $here
        set run 0.0
        foreach {- m s} [regexp -all -inline {(\d+)m([\d.]+)s} [lindex [split [string trim $out] \n] end]] {
            set run [expr {$run + 60 * $m + $s}]
        }
        set cpu [expr {$cpu + $run}]
        puts "duty bench: $name ended, [format %.1f $run] s of CPU"
    }
    set p [ngrun::problem $dir $name [expr {$BYPASS eq "" ? 0 : 1}]]
    if {$p ne ""} { fail "$name: $p" }
}

# Probe: the lock bench's two line-path runs with the core's loads
proc probe_run {name segs step_est} {
    global dir header cells T vdd PROBE_PER PROBE_STEPS PROBE_TAIL SOLVER BYPASS
    set fh [open $dir/$name.sp w]
    puts $fh [linepath::deck $name $header $cells $T $vdd $segs $PROBE_PER $PROBE_STEPS "trtol=1 $SOLVER" 1 [list tail $PROBE_TAIL bypass $BYPASS]]
    close $fh
    simulate $name
    if {[catch {duty::load $dir/$name.dat {v(ref_in) v(spine_end) v(cout)}} w]} { fail "$name: $w" }
    if {[catch {linepath::delays $w $segs $PROBE_PER $T $vdd $step_est} d]} { fail "$name: $d" }
    return $d
}
set d [probe_run probe_a [list {0 0} {0 63} {0 32} [list $PROBE_K 32]] 100e-12]
set tau0 [lindex $d 0]
set lsb [expr {([lindex $d 1] - [lindex $d 0]) / 63.0}]
if {$lsb <= 0} { fail "probe: the fine line gives no delay (lsb $lsb)" }
set step [expr {([lindex $d 3] - [lindex $d 2]) / double($PROBE_K)}]
if {$step <= 0} { fail "probe: the coarse line gives no delay (step $step)" }
set abs [dict create 0 [lindex $d 2] $PROBE_K [lindex $d 3]]
set N [expr {max(1, int(ceil(($tau0 + 2e-12) / $T)))}]
set kk [expr {min(30, max(1, int(round(($N * $T - [lindex $d 2] + 0.5 * $lsb) / $step))))}]
set segs [list [list [expr {$kk - 1}] 32] [list $kk 32] [list [expr {$kk + 1}] 32]]
foreach s $segs x [probe_run probe_b $segs $step] { dict set abs [lindex $s 0] $x }
if {[catch {duty::lockcodes $T $tau0 $lsb $abs} codes]} { fail "probe: $codes" }
lassign $codes k N flock
set f [expr {min(63, max(0, int(round($flock))))}]

# Duty run: the probe's deck at the lock codes, the selects from tapdec
# The deck is the probe's own text with its select sources taken out and the
# decoder placed after every other instance, so that a mismatch sample draws
# the same devices in the same order as in its probe.
set ttotal [expr {($WARM + $PERIODS + 2) * $T}]
set deck [linepath::deck duty $header $cells $T $vdd [list [list $k $f]] 1 $PROBE_STEPS "trtol=1 $SOLVER" 1 [list bypass $BYPASS]]
set deck [regsub -all -line {^Vs\d+ sel\d+ 0 .*\n} $deck ""]
set dec ""
for {set b 4} {$b >= 0} {incr b -1} {
    set bit [expr {($k >> $b) & 1}]
    append dec "Vt$b t$b 0 [expr {$bit ? $vdd : 0}]\nVtn$b tn$b 0 [expr {$bit ? 0 : $vdd}]\n"
}
append dec "Xdec [linepath::bus t 4 0] [linepath::bus tn 4 0] [linepath::bus sel 31 0] vdd 0 tapdec\n"
set vecs "v(ref_in) v(ref_rx) v(cout) v(fout) v(clk_out) v(spine_end)"
foreach {pattern with} [list {^\.option method=trap} "$dec&" \
                            {^\.tran .*$} ".tran [expr {$T / $PROBE_STEPS}] $ttotal 0 [expr {$T / $PROBE_STEPS}]" \
                            {^\.save .*$} ".save $vecs" \
                            {^wrdata .*$} "wrdata duty.dat $vecs"] {
    if {![regsub -line $pattern $deck $with deck]} { fail "duty deck: no line '$pattern' in the probe's deck" }
}
set fh [open $dir/duty.sp w]; puts $fh $deck; close $fh
simulate duty
if {[catch {duty::load $dir/duty.dat [split $vecs]} w]} { fail "duty: $w" }

# High time at clk_out and along the path
set t [dict get $w time]
set half [expr {$vdd / 2}]
set from [expr {$WARM * $T}]
foreach node {ref_in ref_rx cout fout clk_out spine_end} {
    if {[catch {duty::cycles $t [dict get $w v($node)] $half $from $PERIODS $T} c($node)]} { fail "duty at $node: $c($node)" }
}
set out $c(clk_out)

# Delays from ref_in, each edge counted from the start (the line starts from rest)
set limit [expr {2 * $T}]
set y [dict get $w v(ref_in)]
set ref_r [wave::crossings $t $y $half rise]
set ref_f [wave::crossings $t $y $half fall]
set y [dict get $w v(clk_out)]
set out_r [wave::crossings $t $y $half rise]
set out_f [wave::crossings $t $y $half fall]
set spine_r [wave::crossings $t [dict get $w v(spine_end)] $half rise]
if {[catch {
    set rise [duty::delay $ref_r $out_r [dict get $out rises] $limit]
    set fall [duty::delay $ref_f $out_f [dict get $out falls] $limit]
    set used {}
    foreach e [dict get $out rises] { lappend used [lindex $spine_r [lsearch -exact -real $out_r $e]] }
    set loop [duty::delay $ref_r $spine_r $used $limit]
} msg]} { fail "delays: $msg" }

# Figures
proc pct {x} { return [format %.3f $x] }
proc ps {x} { return [format %.2f [expr {$x * 1e12}]] }
puts "tap = $k"
puts "fine = $f"
puts "periods_in_line = $N"
puts "fine_lock = [format %.2f $flock]"
puts "lsb_probe_ps = [format %.3f [expr {$lsb * 1e12}]]"
puts "tau0_probe_ns = [format %.4f [expr {$tau0 * 1e9}]]"
puts "period_ps = [ps [dict get $out period]]"
puts "rise_delay_ps = [ps $rise]"
puts "fall_delay_ps = [ps $fall]"
puts "loop_delay_ps = [ps $loop]"
puts "loop_error_ps = [ps [expr {$loop - $N * $T}]]"
puts "high_min_pct = [pct [dict get $out high_min_pct]]"
puts "high_max_pct = [pct [dict get $out high_max_pct]]"
# each block's share: the change of high time it makes (the fine line inverts, outbuf too)
set h(ref_in) [dict get $c(ref_in) duty_pct]
set h(ref_rx) [dict get $c(ref_rx) duty_pct]
set h(cout) [dict get $c(cout) duty_pct]
set h(fout) [expr {100.0 - [dict get $c(fout) duty_pct]}]
set h(clk_out) [dict get $out duty_pct]
set h(spine_end) [dict get $c(spine_end) duty_pct]
puts "ref_in_duty_pct = [pct $h(ref_in)]"
puts "rx_share_pct = [pct [expr {$h(ref_rx) - $h(ref_in)}]]"
puts "coarse_share_pct = [pct [expr {$h(cout) - $h(ref_rx)}]]"
puts "fine_share_pct = [pct [expr {$h(fout) - $h(cout)}]]"
puts "outbuf_share_pct = [pct [expr {$h(clk_out) - $h(fout)}]]"
puts "spine_end_duty_pct = [pct $h(spine_end)]"
puts "clk_out_duty_pct = [pct $h(clk_out)]"
if {!$opt(-reuse)} { puts "cpu_seconds = [format %.1f $cpu]" }
# Refer the figure to a 50 % input: the board driver's own high time (49.94-50.10 %
# over the corners, and its devices' mismatch in a sample) is not the path's.
puts "duty_pct = [pct [expr {$h(clk_out) - ($h(ref_in) - 50.0)}]]"
exit 0
