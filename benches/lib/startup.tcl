# Start-up mode of the lock bench (design review DR3), sourced by
# benches/lock.tcl with -mode startup; uses its procs (coredeck, runtail,
# lockrun, fail, cost_figures) and settings, and ends the bench.
#
#   tclsh benches/lock.tcl -mode startup -corner C -fref F -start ramp|zeros|ones|dead|stuck
#
# The whole core (spice/harnix_core.sp) with the logic in d_cosim, as the lock
# run builds it; no probe (no lock point is sought). The logic's configuration
# is the lock run's with the preset codes equal to its reset codes (tap 1,
# fine 32) and C left at its reset value.
#  ramp   vdd (vddc) from 0 to the corner's supply over RAMP reference
#         periods; ref_in runs from time 0 (full swing, as the lock run's);
#         the core's reset, the register's preset and the logic's reset as in
#         the lock run, shifted by the ramp (released after it).
#  zeros  the operating point with the five tap latches holding q = qb = 1:
#         the bit drivers give t = tn = 0, every NAND2/NAND3 of tapdec
#         outputs 1 and every sel (NOR2) is 0 (no entry into the coarse
#         line, DR3's dead line); the fine staging and fine registers at 0.
#  ones   q = qb = 0: t = tn = 1, every sel is 1; staging and fine at 63.
#         The forcing is `.ic` on the latch nodes and the fine nodes, held
#         in the operating point and released at time 0, with the resets
#         and the preset from time 0 as in the lock run.
#  dead   a dead line after the boot preset has ended, where only the
#         logic's watchdog can act (DR3's capture mid tap change): the run
#         starts normally (the boot preset, tap 1 / fine 32, the line runs,
#         the logic leaves reset and leaves IDLE at its fourth clk_lgc edge,
#         which arms the watchdog); KILL_AT reference periods after that edge,
#         in the middle of the reference's low phase (where the tap latches
#         are written), bench-only ideal switches (`sw` to an ideal source at
#         vdd) force the five tap latches to q = qb = 1 for KILL_PER periods,
#         as in start zeros (every sel 0: no entry, no line edge, no alive
#         toggle), then open. The logic is in its start-up trim there (its
#         first update; trim = 1 is read back at the kill), where a watchdog
#         fire presets the codes and the register and the trim goes on.
#  stuck  the same kill, but the switches stay closed until the watchdog's
#         wd_pre rises (a hysteresis switch: set by the kill pulse, reset by
#         wd_pre): a dead state that nothing but the watchdog's preset
#         clears. The tap latches do not keep q = qb by themselves (they are
#         rewritten at every low phase of the reference, from td or from q),
#         so this is the dead state DR3 fears, held by the bench, and the run
#         shows the watchdog's own recovery path: detection, wd_pre, preset.
# The run: the lock run's timing with SU_UPDATES clk_lgc periods after div8
# starts (5 updates, 6 with the ramp), at most T/SU_STEPS a step.
# Figures, counted from t_ref (vdd at 90 % for ramp, time 0 for zeros and
# ones): clk_lgc rising edges until the register holds tap 1 (t and tn
# complementary, sel1 alone high) and fine 32 for good, and until the line's
# output (clk_out) toggles for good (every later rising edge within 1.5 T of
# the one before, to the end of the run); alive's edges and its changes at
# the logic's samples (clk_lgc edges after the logic's reset release); the
# watchdog's presets; the count of sel high at the end; the register's
# codes against the logic's at the end; pass = both within SU_WITHIN edges
# and SU_WITHIN clk_lgc periods of t_ref, alive seen to change, one sel high
# at the end.
# dead, stuck: the same figures counted from t_ref = the switches' release
# (dead) or the kill (stuck: the switches open at the preset), with the
# watchdog's presets after t_ref and the clk_lgc edges from t_ref to the
# first of them; the kill's own checks (the logic in trim at the kill, no
# sel high and no line edge while it holds); pass = the line toggling and the
# register at tap 1 / fine 32 within WD_WITHIN clk_lgc edges of t_ref, alive
# changing at the logic's samples after that, one sel high at the end, the
# register at the logic's codes, and the kill effective (for stuck also
# exactly one watchdog preset: nothing else can open its switches).

set RAMP 8            ;# supply ramp, reference periods
set SU_UPDATES 4      ;# clk_lgc periods from div8's start to the end (lock run's timing)
set SU_STEPS 50       ;# time steps a period at most: edges and codes, no jitter read here
set SU_WITHIN 3       ;# clk_lgc edges to the loaded codes and the running line (DR3)
# dead and stuck only
set KILL_AT 9         ;# reference periods from the arming edge (the logic's 4th clk_lgc edge
                      ;# after rst_n, state out of IDLE) to the kill, counted from the period
                      ;# the edge falls in, the kill at 0.35 of a period (the middle of
                      ;# ref_rx's low phase): 9.45 periods after the arming edge, 1.45 after
                      ;# the next edge, in the first update of the start-up trim
set KILL_PER 4        ;# periods the switches hold the latches (dead; stuck's setting pulse)
set WD_WITHIN 5       ;# clk_lgc edges from the update in which the line dies to the preset
                      ;# (rtl/harnix_ctrl.sv, watchdog): alive's last toggle in that update
                      ;# reaches a_sync[1] at its 2nd edge and a_prev at its 3rd (the last
                      ;# change seen), the 4th and 5th are the two quiet edges (a_quiet 1,
                      ;# then wd_fire); the asynchronous preset restarts the line about a
                      ;# line delay later, before the 6th. A second fire comes 4 edges
                      ;# later (a_hold 3): outside the count.
set WD_TAIL 2         ;# clk_lgc edges run after that, where alive must change at the samples
set KILL_RON 1        ;# ohm: the switches against the latches' pull-downs (about 1 mA): mV
set KILL_ROFF 1e10    ;# ohm: 0.2 nA into a latch node once open
set start $opt(-start)
if {$start ni {ramp zeros ones dead stuck logic}} { fail "unknown -start $start (ramp, zeros, ones, dead, stuck or logic)" }

# start logic: the logic's own start-up from reset with no preset codes and
# no preset C (test mode a off, C at its reset 30): trim, search, the
# measurement of C, tracking and lock, over -updates clk_lgc periods
# (SU_LOGIC unless given). The trace (the decision and alive read at each
# clk_lgc edge, and the codes, trim code, trim and lock that edge set) goes
# to startup_logic.txt; the logic is deterministic in these inputs, so the
# same decisions through the RTL give its registers (C, STATUS).
set SU_LOGIC 90
if {$start eq "logic"} {
    set n_lgc [expr {$opt(-updates) ne "" ? $opt(-updates) : $SU_LOGIC}]
    set tlgc [expr {8 * $T}]
    set RESET 1
    set trst [expr {2 * $T + 0.3 * $T}]
    set trel [expr {$trst + 4 * $T + ($RESET - 0.5) * $tlgc}]
    set tstop [expr {$trst + 4 * $T + $n_lgc * $tlgc + 2 * $T}]
    set total [expr {$tstop / $tlgc}]
    set cosim [file join $root build cosim harnix_cosim.so]
    if {![file exists $cosim]} { fail "no logic model $cosim (make logic-model)" }
    set su [coredeck "Vcore vddc 0 $vdd\n" 1 32 0 0 ""]
    # test mode a off: the logic searches and measures C itself
    if {![regsub {\nVtpre tpre 0 [^\n]*\n} $su "\nVtpre tpre 0 0\n" su]} { fail "no tpre source in the deck" }
    set vecs "v(clk_lgc) v(rstn) v(sign_q) v(alive) v(tapc) v(fcode) v(tcode) v(trim) v(lock) i(vcore)"
    append su [runtail [expr {$T / $SU_STEPS}] $tstop [expr {$BYPASS_AFTER * $T}] $vecs]
    set w [lockrun $su]
    set t [dict get $w time]
    set half [expr {$vdd / 2}]
    set tl [wave::crossings $t [dict get $w v(clk_lgc)] $half rise]
    # each edge: the decision and alive just before it, the codes set by it
    # (clock-to-output 500 ps) just before the next
    proc at {w t name x} {
        set v [dict get $w $name]
        set j [lsearch -sorted -real -bisect $t $x]
        if {$j < 0} { set j 0 }
        return [lindex $v $j]
    }
    set fh [open $dir/startup_logic.txt w]
    puts $fh "# edge time_ns rst_n sign alive tap fine trim_code trim lock"
    set n 0; set lock_at -1; set nrel -1
    for {set i 0} {$i < [llength $tl] - 1} {incr i} {
        set e [lindex $tl $i]
        set e2 [lindex $tl [expr {$i + 1}]]
        set r [expr {[at $w $t v(rstn) [expr {$e - 20e-12}]] > $half}]
        set sg [expr {[at $w $t v(sign_q) [expr {$e - 20e-12}]] > $half}]
        set al [expr {[at $w $t v(alive) [expr {$e - 20e-12}]] > $half}]
        set tp [expr {int(round([at $w $t v(tapc) [expr {$e2 - 50e-12}]]))}]
        set fn [expr {int(round([at $w $t v(fcode) [expr {$e2 - 50e-12}]]))}]
        set tc [expr {int(round([at $w $t v(tcode) [expr {$e2 - 50e-12}]]))}]
        set tr [expr {[at $w $t v(trim) [expr {$e2 - 50e-12}]] > $half}]
        set lk [expr {[at $w $t v(lock) [expr {$e2 - 50e-12}]] > $half}]
        if {$r && $nrel < 0} { set nrel $i }
        if {$lk && $lock_at < 0 && $nrel >= 0} { set lock_at [expr {$i - $nrel + 1}] }
        puts $fh "$i [format %.4f [expr {$e*1e9}]] $r $sg $al $tp $fn $tc $tr $lk"
        incr n
    }
    close $fh
    puts "lgc_edges = $n"
    puts "lock_edge_after_release = $lock_at"
    puts "tap_end = $tp"
    puts "fine_end = $fn"
    puts "trim_code_end = $tc"
    puts "lock_end = $lk"
    cost_figures
    exit 0
}
set killed [expr {$start in {dead stuck}}]
set tlgc [expr {8 * $T}]
set t0 [expr {$start eq "ramp" ? $RAMP * $T : 0.0}]
set RESET 1
# the lock run's reset timing (section 2 of benches/lock.tcl), after t0
set trst [expr {$t0 + 2 * $T + 0.3 * $T}]
set trel [expr {$trst + 4 * $T + ($RESET - 0.5) * $tlgc}]
set tstop [expr {$trst + 4 * $T + $SU_UPDATES * $tlgc + 2 * $T}]
if {$killed} {
    # div8's edges (benches/lock.tcl, section 2): the first 0.6 period after
    # the core's reset, one a clk_lgc period; the logic's first edge after
    # rst_n is edge 1 and it leaves IDLE at edge 4
    set e0 [expr {$trst + 0.6 * $T}]
    set tarm [expr {$e0 + 4 * $tlgc}]
    set tkill [expr {(int(floor($tarm / $T + 1e-6)) + 1 + $KILL_AT + 0.35) * $T}]
    set trelk [expr {$tkill + $KILL_PER * $T}]
    # the last edge before the line dies (the kill), and the run to the
    # watchdog's bound and the tail after it
    set rk [expr {int(floor(($tkill - $e0) / $tlgc))}]
    set tstop [expr {$e0 + ($rk + $WD_WITHIN + $WD_TAIL) * $tlgc + 2 * $T}]
}
set total [expr {$tstop / $tlgc}]
set cosim [file join $root build cosim harnix_cosim.so]
if {![file exists $cosim]} { fail "no logic model $cosim (make logic-model)" }

if {$start eq "ramp"} {
    set supply "Vcore vddc 0 pwl(0 0 $t0 $vdd)\n"
} else {
    set supply "Vcore vddc 0 $vdd\n"
}
set su [coredeck $supply 1 32 0 0 ""]
set P xcore.xpath
set R $P.xreg
if {$start in {zeros ones}} {
    set lat [expr {$start eq "zeros" ? $vdd : 0}]
    set fin [expr {$start eq "zeros" ? 0 : $vdd}]
    append su "* forced code register (DR3's dead state, start $start): tap latches q = qb = $lat, fine staging and fine = $fin\n"
    set ic {}
    for {set i 0} {$i < 5} {incr i} { lappend ic "v($R.tq$i)=$lat" "v($R.tqb$i)=$lat" }
    for {set i 0} {$i < 6} {incr i} { lappend ic "v($R.s$i)=$fin" "v($P.f$i)=$fin" }
    append su ".ic [join $ic]\n"
}
if {$killed} {
    append su "* the dead line after the boot preset (DR3, start $start): ideal switches force the five tap\n"
    append su "* latches to q = qb = vdd (every sel 0) from [format %.4f [expr {$tkill*1e9}]] ns, [format %.2f [expr {($tkill - $tarm) / $T}]] periods after the arming edge,\n"
    if {$start eq "dead"} {
        append su "* for $KILL_PER periods, then open (bench only)\n"
        append su ".model swkill sw(vt=[expr {$vdd/2}] vh=0 ron=$KILL_RON roff=$KILL_ROFF)\n"
    } else {
        append su "* until the watchdog's wd_pre rises: set by the kill pulse, reset by wd_pre (hysteresis) (bench only)\n"
        append su ".model swkill sw(vt=0 vh=[expr {$vdd/2}] ron=$KILL_RON roff=$KILL_ROFF)\n"
    }
    append su "Vkq kq 0 $vdd\n"
    append su "Vkp kp 0 pwl(0 0 $tkill 0 [expr {$tkill + 20e-12}] $vdd $trelk $vdd [expr {$trelk + 20e-12}] 0)\n"
    set kc kp
    if {$start eq "stuck"} { append su "Bkc kc 0 V = v(kp) - 2 * v(wdpre)\n"; set kc kc }
    for {set i 0} {$i < 5} {incr i} {
        foreach n [list tq$i tqb$i] { append su "Sk$n $R.$n kq $kc 0 swkill\n" }
    }
}
set regv {}
for {set i 0} {$i < 5} {incr i} { lappend regv "v($P.t$i)" "v($P.tn$i)" }
for {set i 0} {$i < 6} {incr i} { lappend regv "v($P.f$i)" }
for {set i 0} {$i < 32} {incr i} { lappend regv "v($P.sel$i)" }
set vecs "v(vddc) v(ref_in) v(clk_out) v(clk_lgc) v(rstn) v(pre) v(wdpre) v(alive) v(tapc) v(fcode) i(vcore) [join $regv]"
if {$killed} { append vecs " v(kp) v(trim)" }
append su [runtail [expr {$T / $SU_STEPS}] $tstop [expr {$t0 + $BYPASS_AFTER * $T}] $vecs]
set w [lockrun $su]

# ---- figures ----
set t [dict get $w time]
set np [llength $t]
set half [expr {$vdd / 2}]
set vc [dict get $w v(vddc)]
set tref [expr {$start eq "ramp" ? [lindex [wave::crossings $t $vc [expr {0.9 * $vdd}] rise] 0] : 0.0}]
if {$start eq "dead"} { set tref $trelk }
if {$start eq "stuck"} { set tref $tkill }
if {$tref eq ""} { fail "vdd never reached 90 %" }
# the register's state at time point j (bits at half the supply of the moment)
# columns by name (a dict: the names hold parentheses)
set col [dict create]
foreach n $regv { dict set col $n [dict get $w $n] }
proc su_state {j} {
    global col P vc
    set h [expr {0.5 * [lindex $vc $j]}]
    set tap 0; set comp 1; set fine 0; set nsel 0
    for {set i 0} {$i < 5} {incr i} {
        set b [expr {[lindex [dict get $col v($P.t$i)] $j] > $h}]
        set bn [expr {[lindex [dict get $col v($P.tn$i)] $j] > $h}]
        if {$b == $bn} { set comp 0 }
        incr tap [expr {$b << $i}]
    }
    for {set i 0} {$i < 6} {incr i} { incr fine [expr {([lindex [dict get $col v($P.f$i)] $j] > $h) << $i}] }
    set sel1 [expr {[lindex [dict get $col v($P.sel1)] $j] > $h}]
    for {set i 0} {$i < 32} {incr i} { incr nsel [expr {[lindex [dict get $col v($P.sel$i)] $j] > $h}] }
    return [list $tap $comp $fine $nsel $sel1]
}
proc su_held {s} {
    lassign $s tap comp fine nsel sel1
    return [expr {$tap == 1 && $comp && $fine == 32 && $nsel == 1 && $sel1}]
}
# the operating point (zeros, ones: the forced state)
lassign [su_state 0] tap0 comp0 fine0 nsel0
# the last time point that does not hold tap 1 / fine 32: the load is the next one
set tload ""; set nmin 32; set nmax 0
if {[su_held [su_state [expr {$np - 1}]]]} { set tload $tref }
for {set j [expr {$np - 1}]} {$j >= 0} {incr j -1} {
    set tj [lindex $t $j]
    set s [su_state $j]
    if {![su_held $s] || $tj < $tref} {
        if {$j < $np - 1} { set tload [expr {max($tref, [lindex $t [expr {$j + 1}]])}] } else { set tload "" }
        break
    }
}
# sel high after the load (min, max) and at the end
if {$tload ne ""} {
    for {set j 0} {$j < $np} {incr j} {
        if {[lindex $t $j] < $tload} { continue }
        set ns [lindex [su_state $j] 3]
        set nmin [expr {min($nmin, $ns)}]; set nmax [expr {max($nmax, $ns)}]
    }
}
lassign [su_state [expr {$np - 1}]] tapE compE fineE nselE
# the line's output: rising edges after t_ref; running from the first edge
# after the last gap above 1.5 T, if it still runs at the end
set tco {}
foreach x [wave::crossings $t [dict get $w v(clk_out)] $half rise] { if {$x > $tref} { lappend tco $x } }
set ttog ""
if {[llength $tco] >= 2 && [lindex $tco end] > $tstop - 1.5 * $T} {
    set ttog [lindex $tco 0]
    for {set i 1} {$i < [llength $tco]} {incr i} {
        if {[lindex $tco $i] - [lindex $tco [expr {$i - 1}]] > 1.5 * $T} { set ttog [lindex $tco $i] }
    }
}
set tl [wave::crossings $t [dict get $w v(clk_lgc)] $half rise]
proc su_edges {tl a b} {
    if {$b eq ""} { return -1 }
    set n 0
    foreach e $tl { if {$e > $a && $e <= $b} { incr n } }
    return $n
}
set nload [su_edges $tl $tref $tload]
set ntog [su_edges $tl $tref $ttog]
# alive: its edges after t_ref, and its changes at the logic's samples (each
# clk_lgc edge after the logic's reset release, 10 ps before the edge)
set av [dict get $w v(alive)]
set aedges 0
foreach dirn {rise fall} { foreach x [wave::crossings $t $av $half $dirn] { if {$x > $tref} { incr aedges } } }
# changes of alive at the logic's samples after time FROM, and the samples
proc su_alive {tl t av half from} {
    set seen 0; set prev ""; set nsamp 0
    foreach e $tl {
        if {$e <= $from} { continue }
        set a [expr {[wave::at $t $av [expr {$e - 10e-12}]] > $half}]
        if {$prev ne "" && $a != $prev} { incr seen }
        set prev $a; incr nsamp
    }
    return [list $seen $nsamp]
}
lassign [su_alive $tl $t $av $half $trel] seen nsamp
set wd [llength [wave::crossings $t [dict get $w v(wdpre)] $half rise]]
set ltap [expr {int(round([lindex [dict get $w v(tapc)] end]))}]
set lfine [expr {int(round([lindex [dict get $w v(fcode)] end]))}]
set ok [expr {$nload >= 0 && $nload <= $SU_WITHIN && $ntog >= 0 && $ntog <= $SU_WITHIN
               && $tload - $tref <= $SU_WITHIN * $tlgc && $ttog - $tref <= $SU_WITHIN * $tlgc
               && $seen >= 1 && $nselE == 1}]
if {$killed} {
    # the kill: the arming edge (the logic's 4th edge after rst_n) from the
    # waveform, the logic's trim flag at the kill, sel high while the
    # switches hold (from half a period in) and the line's edges there (from
    # 1.5 periods in: an edge already in the line leaves it)
    set el {}
    foreach e $tl { if {$e > $trel} { lappend el $e } }
    set tarmw [lindex $el 3]
    set trimk [expr {[wave::at $t [dict get $w v(trim)] $tkill] > $half}]
    # the watchdog: its presets after t_ref and the edges to the first
    set wdr [lmap x [wave::crossings $t [dict get $w v(wdpre)] $half rise] {expr {$x > $tref ? $x : [continue]}}]
    set twd [lindex $wdr 0]
    set nwd [su_edges $tl $tref $twd]
    # the switches open at the end of the pulse (dead) or at the preset (stuck)
    set kend [expr {$start eq "dead" ? $trelk : ($twd eq "" ? $tstop : $twd)}]
    set kmax 0; set kpts 0
    for {set j 0} {$j < $np} {incr j} {
        set tj [lindex $t $j]
        if {$tj < $tkill + 0.5 * $T || $tj >= $kend} { continue }
        set kmax [expr {max($kmax, [lindex [su_state $j] 3])}]; incr kpts
    }
    set kedges 0
    foreach x [wave::crossings $t [dict get $w v(clk_out)] $half rise] {
        if {$x > $tkill + 1.5 * $T && $x < $kend} { incr kedges }
    }
    set keff [expr {$kpts > 0 && $kmax == 0 && $kedges == 0}]
    # the register's state half a period after the release (dead: what the
    # latches resolve to by themselves)
    set jr 0
    while {$jr < $np - 1 && [lindex $t $jr] < $trelk + 0.5 * $T} { incr jr }
    lassign [su_state $jr] tapR compR fineR nselR
    # alive at the logic's samples after the line runs again
    if {$ttog eq ""} { set seen2 0; set nsamp2 0 } else { lassign [su_alive $tl $t $av $half $ttog] seen2 nsamp2 }
    set ok [expr {$keff && $trimk && $nload >= 0 && $nload <= $WD_WITHIN && $ntog >= 0 && $ntog <= $WD_WITHIN
                  && $seen2 >= 1 && $nselE == 1 && $tapE == $ltap && $fineE == $lfine && $compE}]
    if {$start eq "stuck" && [llength $wdr] != 1} { set ok 0 }
}
set fh [open $dir/startup.txt w]
puts $fh "corner $corner fref $fref start $start t_ref_ns [format %.3f [expr {$tref*1e9}]] load_ns [expr {$tload eq "" ? "none" : [format %.3f [expr {$tload*1e9}]]}] toggle_ns [expr {$ttog eq "" ? "none" : [format %.3f [expr {$ttog*1e9}]]}]"
puts $fh "clk_lgc_edges_ns [join [lmap e $tl {format %.3f [expr {$e*1e9}]}]]"
close $fh
if {$start in {zeros ones}} {
    puts "op_tap = $tap0"
    puts "op_tap_complementary = $comp0"
    puts "op_fine = $fine0"
    puts "op_sel_high = $nsel0"
}
if {$killed} {
    puts "arm_edge_ns = [format %.3f [expr {$tarmw*1e9}]]"
    puts "kill_ns = [format %.3f [expr {$tkill*1e9}]]"
    puts "kill_after_arm_periods = [format %.2f [expr {($tkill - $tarmw) / $T}]]"
    puts "release_ns = [format %.3f [expr {($start eq "dead" ? $trelk : ($twd eq "" ? -1e-9 : $twd))*1e9}]]"
    puts "logic_in_trim_at_kill = $trimk"
    puts "kill_sel_high_max = $kmax"
    puts "kill_line_edges = $kedges"
    puts "kill_effective = $keff"
    if {$start eq "dead"} {
        puts "tap_after_release = $tapR"
        puts "tap_complementary_after_release = $compR"
        puts "fine_after_release = $fineR"
        puts "sel_high_after_release = $nselR"
    }
    puts "wd_presets_after_ref = [llength $wdr]"
    puts "wd_preset_after_ref_ns = [expr {$twd eq "" ? -1 : [format %.3f [expr {($twd - $tref)*1e9}]]}]"
    puts "lgc_edges_to_wd_preset = $nwd"
    puts "lgc_edges_limit = $WD_WITHIN"
    puts "alive_samples_after_toggle = $nsamp2"
    puts "alive_toggles_seen_after_toggle = $seen2"
}
puts "t_ref_ns = [format %.3f [expr {$tref*1e9}]]"
puts "core_reset_release_ns = [format %.3f [expr {$trst*1e9}]]"
puts "logic_reset_release_ns = [format %.3f [expr {$trel*1e9}]]"
puts "load_after_ref_ns = [expr {$tload eq "" ? -1 : [format %.3f [expr {($tload - $tref)*1e9}]]}]"
puts "toggle_after_ref_ns = [expr {$ttog eq "" ? -1 : [format %.3f [expr {($ttog - $tref)*1e9}]]}]"
# the same in clk_lgc periods (div8 is held in reset with the core until
# core_reset_release, so an edge count alone reads 0 for anything before it)
puts "load_after_ref_lgc = [expr {$tload eq "" ? -1 : [format %.2f [expr {($tload - $tref) / $tlgc}]]}]"
puts "toggle_after_ref_lgc = [expr {$ttog eq "" ? -1 : [format %.2f [expr {($ttog - $tref) / $tlgc}]]}]"
puts "lgc_edges_to_load = $nload"
puts "lgc_edges_to_toggle = $ntog"
puts "lgc_edges = [su_edges $tl $tref $tstop]"
puts "line_edges_after_ref = [llength $tco]"
puts "alive_edges = $aedges"
puts "alive_samples = $nsamp"
puts "alive_toggles_seen = $seen"
puts "wd_presets = $wd"
puts "sel_high_min_after_load = [expr {$tload eq "" ? -1 : $nmin}]"
puts "sel_high_max_after_load = [expr {$tload eq "" ? -1 : $nmax}]"
puts "sel_high_end = $nselE"
puts "tap_end = $tapE"
puts "tap_complementary_end = $compE"
puts "fine_end = $fineE"
puts "logic_tap_end = $ltap"
puts "logic_fine_end = $lfine"
puts "codes_match_logic = [expr {$tapE == $ltap && $fineE == $lfine && $compE}]"
puts "pass = $ok"
cost_figures
