#!/usr/bin/env tclsh
# Lock bench: the whole Harnix loop on transistors, the logic in d_cosim.
#
# As a sign-off command bench it reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST,
# $SIGNOFF_DIR, $SIGNOFF_FREF_MHZ. At design time:
#   tclsh benches/lock.tcl -corner tt -fref 800 [-updates 32] [-behav {rx ...}]
# (-behav takes the named cells from spice/behav instead of build/sch;
# -reuse 1 analyses the waveforms of the last run again without simulating.)
#
# 1. Probe: the line path alone (receiver, coarse and fine lines, output
#    buffer, spine replica, with the loads the core puts on them) with the codes
#    stepped by sources: tap 0 at fine 0 and 63, then taps 0..31 at fine 32,
#    PROBE_PER periods each. From it: the code (k, f) at which the delay is N
#    periods, and the fine LSB.
# 2. Lock: the core with the logic, reset for RESET updates, then released from
#    preset codes PRESET_PS before the lock point, for UPDATES updates.
# 3. Figures (specification, "How the figures are measured"): start_error_ps,
#    locked, static_error_ps, dj_pp_ps, power_mw; plus the per-update log
#    lock_log.csv (update, time, sign, tap, fine, skew) in the run folder.
set root [pwd]
set t_start [clock seconds]
source [file join $root benches lib corners.tcl]
source [file join $root benches lib wave.tcl]
source [file join $root benches lib linepath.tcl]
source [file join $root benches lib ngrun.tcl]

# ---- settings (counts, not times) ----
set PROBE_PER 2        ;# periods per probe segment (the line bench reads fine codes at 2)
set PROBE_FREF 800     ;# MHz: the probe runs at the line bench's reference whatever the loop's (shorter at 500 MHz)
set RESET 1            ;# updates with the logic in reset (loads the preset codes; the register is preset from the start)
set UPDATES 34         ;# updates after release (the logic steps from the third on)
set STEPS 50           ;# time points per reference period at most T/50, with trtol=1 (see below)
set SOLVER klu         ;# KLU, no device bypass: doc/notes/benches.md, "Solver"
set PRESET_PS 32.0     ;# preset distance from the probed lock point (row lock_start: at least 30)
set LOCK_WIN 16        ;# lock window length (updates), specification
set LOCK_WITHIN 64     ;# the window must start within this many updates

# ---- arguments and environment ----
array set opt {-corner "" -fref "" -updates "" -behav "" -reuse 0}
array set opt $argv
if {[info exists env(SIGNOFF_DIR)]} {
    set mode signoff
    set corner $env(SIGNOFF_CORNER)
    set fref $env(SIGNOFF_FREF_MHZ)
    set dir $env(SIGNOFF_DIR)
    set header ".include $env(SIGNOFF_HEADER)\n"
    set cells ".include $env(SIGNOFF_NETLIST)\n"
} else {
    set mode design
    set corner [expr {$opt(-corner) eq "" ? "tt" : $opt(-corner)}]
    set fref [expr {$opt(-fref) eq "" ? 800 : $opt(-fref)}]
    set dir [file join $root build lock [expr {$opt(-behav) eq "" ? "" : "beh_"}]${corner}_$fref]
    set header [corners::header $corner]
    set cells [linepath::cells $root {rx coarse_line fine_line outbuf spine detector dac8 tspc_dff tspc_dffr clkinv div8} $opt(-behav)]
}
if {$opt(-updates) ne ""} { set UPDATES $opt(-updates) }
file mkdir $dir
set T [expr {1e-6 / $fref}]
set vdd [corners::get $corner vdd]
if {[info exists env(SIGNOFF_VDD)]} { set vdd $env(SIGNOFF_VDD) }
set tstep [expr {$T / $STEPS}]
proc fail {msg} { puts stderr "lock bench: $msg"; exit 1 }
proc bus {name hi lo} { linepath::bus $name $hi $lo }

# Runs deck NAME.sp in the run folder (unless re-analysing) and fails on a
# failed run (benches/lib/ngrun.tcl).
proc simulate {name} {
    global dir opt
    set here [pwd]; cd $dir
    if {!$opt(-reuse)} { catch {exec ngspice -b $name.sp -o $name.log 2>@1} }
    cd $here
    set p [ngrun::problem $dir $name]
    if {$p ne ""} { fail "$name: $p" }
}

# ================= 1. probe =================
if {$opt(-reuse) && [file exists $dir/probe.txt]} {
    # re-analysis: the probe's results of the last run
    set fh [open $dir/probe.txt]; set pr [gets $fh]; close $fh
    set tau0 [expr {[dict get $pr tau0_ps] * 1e-12}]
    set lsb [expr {[dict get $pr lsb_ps] * 1e-12}]
    set N [dict get $pr N]; set k [dict get $pr tap]
    set fpre [dict get $pr preset_fine]; set C [dict get $pr C]
} else {
    set segs [list {0 0} {0 63}]
    for {set k 0} {$k < 32} {incr k} { lappend segs [list $k 32] }
    set fh [open $dir/probe.sp w]
    set Tp [expr {1e-6 / $PROBE_FREF}]
    puts $fh [linepath::deck probe $header $cells $Tp $vdd $segs $PROBE_PER $STEPS "trtol=1 $SOLVER"]
    close $fh
    simulate probe
    set w [wave::read $dir/probe.dat]
    if {[catch {linepath::delays $w $segs $PROBE_PER $Tp $vdd} d]} { fail "probe: $d" }
    set lsb [expr {([lindex $d 1] - [lindex $d 0]) / 63.0}]
    if {$lsb <= 0} { fail "probe: the fine line gives no delay (lsb $lsb)" }
    set abs [lrange $d 2 end]
    set tau0 [lindex $d 0]
    # N periods at lock: the first multiple of T that the line can reach.
    set N [expr {max(1, int(ceil(($tau0 + 2e-12) / $T)))}]
    set k ""
    for {set i 0} {$i < 32} {incr i} {
        if {[lindex $abs $i] + 31 * $lsb >= $N * $T} { set k $i; break }
    }
    if {$k eq ""} { fail "probe: no tap reaches $N periods" }
    set flock [expr {32 + ($N * $T - [lindex $abs $k]) / $lsb}]
    set dcode [expr {int(ceil($PRESET_PS * 1e-12 / $lsb))}]
    set fpre [expr {int(round($flock)) - $dcode}]
    if {$fpre < 0} { set fpre [expr {int(round($flock)) + $dcode}] }
    if {$fpre > 63} { fail "probe: preset out of the fine range (lock at fine $flock)" }
    set step [expr {$k > 0 ? [lindex $abs $k] - [lindex $abs [expr {$k-1}]] : [lindex $abs 1] - [lindex $abs 0]}]
    set C [expr {min(62, max(1, int(round($step / $lsb))))}]
    set fh [open $dir/probe.txt w]
    puts $fh "tau0_ps [expr {$tau0*1e12}] lsb_ps [expr {$lsb*1e12}] N $N tap $k fine_lock $flock preset_fine $fpre C $C"
    puts $fh "tap_delays_ps [lmap x $abs {format %.1f [expr {$x*1e12}]}]"
    close $fh
}

# ================= 2. lock =================
set tlgc [expr {8 * $T}]
set total [expr {$RESET + $UPDATES}]
# div8 leaves reset after 2.3 periods and gives its first rising edge 0.6
# period later, then one every 8 periods; the logic leaves reset 7.4 periods
# after that first edge, 0.6 period before the next one, update 0. (With no
# update in reset, update 0 would come before the strobe that loads the
# bench's preset codes: the skew read there was that of the register's own
# preset, tap 1 and fine 32; design-time check, tt 800 MHz, 2026-12-20 16:54.)
set trst [expr {2 * $T + 0.3 * $T}]
set trel [expr {$trst + 4 * $T + ($RESET - 0.5) * $tlgc}]
set tstop [expr {$trst + 4 * $T + $total * $tlgc + 2 * $T}]
set cosim [file join $root build cosim harnix_cosim.so]
if {![file exists $cosim]} { fail "no logic model $cosim (make logic-model)" }
set lk "* lock bench: whole loop, logic in d_cosim\n$header$cells"
append lk ".include $root/spice/harnix_core.sp\n.option num_threads=1\n"
append lk "Vcore vddc 0 $vdd\nVio vio 0 $vdd\n"
append lk "Vref ref_in 0 pulse(0 $vdd [expr {$T/2}] 75p 75p [expr {$T/2 - 75e-12}] $T)\n"
append lk "Vrst rst 0 pwl(0 $vdd $trst $vdd [expr {$trst + 50e-12}] 0)\n"
append lk "* code register preset (DR3) until one update before the first strobe\n"
append lk "Vpre pre 0 pwl(0 $vdd [expr {$trst + 2*$T}] $vdd [expr {$trst + 2*$T + 50e-12}] 0)\n"
append lk "Vrstn rstn 0 pwl(0 0 $trel 0 [expr {$trel + 50e-12}] $vdd)\n"
append lk "Vtrim trim 0 0\nVpol pol 0 0\n"
# trim and monitor DAC codes at mid-scale (VDD/2): trim is release 2
foreach b {7 6 5 4 3 2 1 0} { append lk "Vtc$b tc$b 0 [expr {$b == 7 ? $vdd : 0}]\nVmc$b mc$b 0 [expr {$b == 7 ? $vdd : 0}]\n" }
# preset codes and C as constant inputs of the logic
set ptap [format %05b $k]; set pfine [format %06b $fpre]; set pc [format %06b $C]
foreach {name bits} [list ptap $ptap pfine $pfine pc $pc] {
    set n [string length $bits]
    for {set i 0} {$i < $n} {incr i} {
        set b [string index $bits [expr {$n - 1 - $i}]]
        append lk "V$name$i $name$i 0 [expr {$b ? $vdd : 0}]\n"
    }
}
append lk "Xcore ref_in clk_out spine_end clk_lgc sign_q mon_sign_q [bus seld 31 0] [bus fd 5 0] strobe pre trim pol [bus tc 7 0] [bus mc 7 0] rst vddc 0 harnix_core\n"
append lk [source [file join $root benches lib cosim.tcl]]
# monitors of the logic's codes (ideal, cheap)
set fc {}; for {set i 0} {$i < 6} {incr i} { lappend fc "(v(fd$i)>[expr {$vdd/2}]?[expr {1<<$i}]:0)" }
set tc {}; set nt {}
for {set i 0} {$i < 32} {incr i} { lappend tc "(v(seld$i)>[expr {$vdd/2}]?$i:0)"; lappend nt "(v(seld$i)>[expr {$vdd/2}]?1:0)" }
append lk "Bfc fcode 0 V = [join $fc +]\nBtc tapc 0 V = [join $tc +]\nBnt ntap 0 V = [join $nt +]\n"
# trtol=1 makes the truncation-error control resolve each edge: on the line
# path it timed edges within 0.4 ps of a T/200 run at 55 % of its time points
# (doc/notes/benches.md); T/200 throughout made a lock run too long for CI.
# ngspice sets trtol to 1 in any deck with XSPICE devices anyway.
append lk ".option method=trap trtol=1 $SOLVER\n.tran $tstep $tstop 0 $tstep\n"
append lk ".control\nrun\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
append lk "wrdata lock.dat v(ref_in) v(spine_end) v(clk_lgc) v(sign_q) v(fcode) v(tapc) v(ntap) i(vcore) v(rstn)\n.endc\n.end\n"
set fh [open $dir/lock.sp w]; puts $fh $lk; close $fh
simulate lock
set w [wave::read $dir/lock.dat]

# ================= 3. figures =================
set t [dict get $w time]
set half [expr {$vdd / 2}]
set tr [wave::crossings $t [dict get $w v(ref_in)] $half rise]
set ts [wave::crossings $t [dict get $w v(spine_end)] $half rise]
set tl [wave::crossings $t [dict get $w v(clk_lgc)] $half rise]
set skews [wave::skews $tr $ts]
# updates: clock edges after the logic's release
set ups {}
foreach e $tl { if {$e > $trel} { lappend ups $e } }
if {[llength $ups] < $LOCK_WIN + 2} { fail "only [llength $ups] updates after release" }
set log {}
set n 0
foreach e $ups {
    set sgn [expr {[wave::at $t [dict get $w v(sign_q)] [expr {$e - 20e-12}]] > $half}]
    set mid [expr {$e + $tlgc / 2}]
    set fine [expr {int(round([wave::at $t [dict get $w v(fcode)] $mid]))}]
    set tap [expr {int(round([wave::at $t [dict get $w v(tapc)] $mid]))}]
    set ntap [expr {int(round([wave::at $t [dict get $w v(ntap)] $mid]))}]
    set sk ""
    foreach p $skews { if {[lindex $p 0] < $e} { set sk [lindex $p 1] } }
    if {$sk eq ""} { fail "no spine edge before update $n" }
    lappend log [list $n $e $sgn $tap $ntap $fine $sk]
    incr n
}
set fh [open $dir/lock_log.csv w]
puts $fh "update,time_ns,sign,tap,taps_selected,fine,skew_ps"
foreach r $log {
    lassign $r n e s k nt f sk
    puts $fh [format "%d,%.3f,%d,%d,%d,%d,%.2f" $n [expr {$e*1e9}] $s $k $nt $f [expr {$sk*1e12}]]
}
close $fh
# start error: the skew read at the first update after release (preset codes)
set start [expr {abs([lindex $log 0 6]) * 1e12}]
# lock window: the first start s < LOCK_WITHIN from which LOCK_WIN or more
# updates keep the code (after the update) within +-2 of their mean, one tap
# selected and no coarse change; extended as far as it holds.
proc holds {log a b} {
    set codes {}; set tap [lindex $log $a 3]
    for {set i $a} {$i <= $b} {incr i} {
        if {[lindex $log $i 3] != $tap || [lindex $log $i 4] != 1} { return 0 }
        lappend codes [lindex $log $i 5]
    }
    set m [expr {[tcl::mathop::+ {*}$codes] / double([llength $codes])}]
    foreach c $codes { if {abs($c - $m) > 2.0} { return 0 } }
    return 1
}
set locked 0; set wa ""; set wb ""
set nl [llength $log]
for {set s 0} {$s < min($LOCK_WITHIN, $nl)} {incr s} {
    set e [expr {$s + $LOCK_WIN - 1}]
    if {$e >= $nl} { break }
    if {[holds $log $s $e]} {
        while {$e + 1 < $nl && [holds $log $s [expr {$e + 1}]]} { incr e }
        set locked 1; set wa $s; set wb $e; break
    }
}
puts "start_error_ps = [format %.3f $start]"
puts "locked = $locked"
puts "lsb_probe_ps = [format %.3f [expr {$lsb*1e12}]]"
puts "tau0_probe_ns = [format %.4f [expr {$tau0*1e9}]]"
puts "periods_in_line = $N"
if {$locked} {
    # the window's time span: from the edge of update wa to that of update wb
    set ta [lindex $log $wa 1]; set tb [lindex $log $wb 1]
    set sks {}
    foreach p $skews { if {[lindex $p 0] > $ta && [lindex $p 0] <= $tb} { lappend sks [expr {[lindex $p 1]*1e12}] } }
    set mean [expr {[tcl::mathop::+ {*}$sks] / double([llength $sks])}]
    set mx [tcl::mathfunc::max {*}$sks]; set mn [tcl::mathfunc::min {*}$sks]
    set p [expr {-$vdd * [wave::mean $t [dict get $w i(vcore)] $ta $tb] * 1e3}]
    # DR1: longest run of equal signs and the code's pk-pk inside the window
    set run 1; set best 1; set prev ""; set codes {}
    for {set i $wa} {$i <= $wb} {incr i} {
        set s [lindex $log $i 2]; lappend codes [lindex $log $i 5]
        if {$s eq $prev} { incr run } else { set run 1 }
        if {$run > $best} { set best $run }
        set prev $s
    }
    puts "static_error_ps = [format %.3f $mean]"
    puts "dj_pp_ps = [format %.3f [expr {$mx - $mn}]]"
    puts "power_mw = [format %.4f $p]"
    puts "window_updates = [expr {$wb - $wa + 1}]"
    puts "window_start = $wa"
    puts "sign_run_max = $best"
    puts "code_pp = [expr {[tcl::mathfunc::max {*}$codes] - [tcl::mathfunc::min {*}$codes]}]"
}
# wall time of this run (reported in the README, judged by no row)
puts "bench_seconds = [expr {[clock seconds] - $t_start}]"
exit 0
