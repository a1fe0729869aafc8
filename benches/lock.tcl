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
# 2. Lock: the core with the logic (d_cosim), reset for RESET updates; the
#    logic's configuration writes (test mode a: preset codes, with C), its
#    bias settle and its rising trim on the transistors (8 updates), then
#    tracking from the preset codes PRESET_PS from the probed lock point
#    until the logic's lock rises (one update more), or to the update limit:
#    the approach (one a fine code) to the first of the logic's aligned
#    blocks of LOCK_WIN after it, and LOCK_SPARE blocks more. The whole run
#    at 200 time steps a period or finer.
# 3. Figures (specification, "How the figures are measured"): start_error_ps,
#    locked, static_error_ps, dj_pp_ps, power_mw, lock_flag (the logic's lock
#    rose) and lock_update; the trim codes before and
#    after; plus the per-update log lock_log.csv (update, time, state, sign,
#    tap, fine, skew) in the run folder. The static error, DJ and power are
#    read over the logic's own lock block (the 16 updates up to lock_update),
#    or over the first window of the specification's rule when lock never rose.
# -mode 3132 (the project's row dj_31_32): test mode b adds a trim-code
#    offset, from the detector's gain K measured by a short detector deck, so
#    that the limit cycle sits across fine 31/32; the figures are the same
#    (design review RV16).
# -mode agree (the agreement bench, run by benches/model.py -agreement): the
#    loop preset at its probed lock point, held HOLD updates, then a +STEP_PS
#    step in the spine delay that the detector sees, applied in a low phase,
#    and enough updates to resettle. The step: a bench-local copy of
#    harnix_core (text substitution here, no product file changes) whose
#    detector takes fb from a port; the bench drives it with the spine end
#    through an ideal delay (a lossless line behind an ideal buffer) that a
#    behavioural mux switches from 0 to STEP_PS while both are low, and puts a
#    copy of the detector's fb input gate on the spine end instead. Writes
#    step_log.csv (update, time, sign, tap, fine, port skew, the skew the
#    detector sees, post-step flag) and prints the applied step measured
#    from the edges.
# -mode startup -start ramp|zeros|ones|dead|stuck (design review DR3): the start-up
#    bench, benches/lib/startup.tcl: no probe; the same core and logic
#    (coredeck below) from a supply ramp or from an operating point with
#    the code register forced to all-0 or all-1 selects, about 5 clk_lgc;
#    dead and stuck kill the running line after the logic has armed its
#    watchdog (stuck holds it dead until the watchdog's preset); prints the
#    clk_lgc edges to the loaded codes and the running line.
set root [pwd]
set t_start [clock seconds]
source [file join $root benches lib all.tcl]

# ---- settings (counts, not times) ----
set PROBE_PER 2        ;# periods per probe segment (the line bench reads fine codes at 2)
set PROBE_STEPS 200    ;# the probe's time steps a period at most (the lock run's)
set PROBE_K 4          ;# the probe's second tap (the mean coarse step over PROBE_K taps)
set RESET 1            ;# updates with the logic in reset (the register is preset from the start)
set PRE_UPDATES 12     ;# configuration writes 3, bias settle 1 (CTRL.fast), rising trim 8: tracking from edge 13 (rtl/harnix_cosim.v)
set STEPS 200          ;# time steps a reference period at most, over the whole run (specification, dj:
                       ;# 200 a cycle or finer). A maximum step costs 1.0-1.13 times the edges' own
                       ;# steps (T/50), where a breakpoint source every T/200 over a window cost 6.3
                       ;# times: benches notes, "Cost of a whole-loop update"
set SOLVER klu         ;# KLU: doc/notes/benches.md, "Solver"
set NUMDGT 10          ;# digits of the written waveform (time to 1e-16 s in a microsecond run)
set BYPASS_AFTER 1     ;# periods simulated without device bypass (the operating point and the first
                       ;# edges); bypass from there on (benches notes, "The 200-step grid and
                       ;# device bypass after the operating point")
set PRESET_PS 42.0     ;# preset distance from the probed lock point: the row lock_start's 30 ps,
                       ;# plus the probe's error and the static error after trim (3 ps each),
                       ;# plus 6 ps: with the pulse generator's cell in the probe the loop settles
                       ;# 1.1-1.2 fine codes (about 5 ps) beyond the probe's point at ss and tt,
                       ;# 800 MHz (probe notes, failure 3), which left 36 ps about 31 ps from it
set LOCK_WIN 16        ;# lock window length (updates), specification
set LOCK_WITHIN 64     ;# the window must start within this many updates
set LOCK_SPARE 1       ;# the logic's lock blocks the run allows beyond the first one that starts
                       ;# after the approach, before it ends with lock_flag = 0
# -mode agree only
set STEP_PS 40.0       ;# the step in the spine delay the loop sees (specification, model_agreement)
set HOLD 8             ;# updates held at the lock point before the step (fewer when the count needs it)
set HOLD_MIN 5         ;# never fewer: the probe's error of a code or two and a limit cycle to average
set STEP_LATENCY 1     ;# updates beyond one a fine code to resettle (the logic's latency, at most one)
set STEP_TAIL 3        ;# updates after that, to show the skew stays settled
set AGREE_MAX 40       ;# whole-loop updates of the agreement run at most (architecture, "Budgets")
# the leaf cells of the core (signoff/harnix.toml lists the same for this bench)
set CELLS {rx coarse_line tapdec fine_line outbuf spine detector_front detector_core dac8 tspc_dff tspc_dffr tspc_dff_pl tspc_dff_tl clkinv clkinv_buf clkinv_en clkinv_pulse clkinv_tl clkinv_drv div8}

# ---- arguments and environment ----
array set opt {-corner "" -fref "" -updates "" -behav "" -reuse 0 -mode lock -start ramp -aim 31.5}
array set opt $argv
if {[corners::from_signoff]} {
    set mode signoff
    set fref $env(SIGNOFF_FREF_MHZ)
} else {
    set mode design
    set corner [expr {$opt(-corner) eq "" ? "tt" : $opt(-corner)}]
    set fref [expr {$opt(-fref) eq "" ? 800 : $opt(-fref)}]
    set dir [file join $root build lock [expr {$opt(-behav) eq "" ? "" : "beh_"}][expr {$opt(-mode) eq "lock" ? "" : "$opt(-mode)_"}][expr {$opt(-mode) eq "startup" ? "$opt(-start)_" : ""}]${corner}_$fref]
    set header [corners::header $corner]
    set cells [linepath::cells $root $CELLS $opt(-behav)]
}
append cells ".include $root/spice/detector.sp\n"
file mkdir $dir
set T [expr {1e-6 / $fref}]
set vdd [corners::get $corner vdd]
if {[info exists env(SIGNOFF_VDD)]} { set vdd $env(SIGNOFF_VDD) }
set tstep [expr {$T / $STEPS}]
proc fail {msg} { puts stderr "lock bench: $msg"; exit 1 }
if {$opt(-mode) ni {lock 3132 agree startup}} { fail "unknown -mode $opt(-mode) (lock, 3132, agree or startup)" }
proc bus {name hi lo} { linepath::bus $name $hi $lo }
# The simulator's cost of the lock run (benches notes, "Cost") and the
# bench's wall time (reported in the README, judged by no row); then the
# bench ends. The budget (architecture, "Budgets") is in seconds of one
# core: cpu_seconds_per_update, ngspice's user and system time. The wall
# seconds (sim_seconds, seconds_per_update) depend on what else the machine
# runs: the same tt, 800 MHz deck took 69.2 s an update of wall time beside
# some twenty other simulations and 21.4 s beside seven (benches notes,
# "Cost profile of the whole loop"); ngspice's own "analysis time" in the
# log is wall time too.
proc cost_figures {} {
    global dir sim_seconds sim_cpu total t_start
    set fh [open $dir/lock.log]; set lg [read $fh]; close $fh
    foreach {key name} {{Accepted timepoints} points_accepted {Rejected timepoints} points_rejected {Transient iterations} iterations} {
        if {[regexp "$key\\s*=\\s*(\\d+)" $lg -> v]} { puts "$name = $v" }
    }
    puts "sim_seconds = $sim_seconds"
    puts "seconds_per_update = [format %.1f [expr {$sim_seconds / double($total)}]]"
    if {[info exists sim_cpu] && $sim_cpu ne ""} {
        puts "cpu_seconds = [format %.1f $sim_cpu]"
        puts "cpu_seconds_per_update = [format %.1f [expr {$sim_cpu / double($total)}]]"
    }
    puts "bench_seconds = [expr {[clock seconds] - $t_start}]"
    exit 0
}

# Runs deck NAME.sp in the run folder (unless re-analysing) and fails on a
# failed run (benches/lib/ngrun.tcl). Sets sim_cpu: ngspice's user and
# system seconds (bash's `times`, its children's line), "" when not run.
# STOPS "marked": the stops the deck met, each echoed as a line
# "lock_bench_stop" by its control block (runtail).
proc simulate {name {stops 0}} {
    global dir opt sim_cpu
    set here [pwd]; cd $dir
    set sim_cpu ""
    if {!$opt(-reuse)} {
        catch {exec bash -c "ngspice -b $name.sp -o $name.log; times" 2>@1} out
        set cpu 0.0
        foreach {- m s} [regexp -all -inline {(\d+)m([\d.]+)s} [lindex [split [string trim $out] \n] end]] {
            set cpu [expr {$cpu + 60 * $m + $s}]
        }
        set sim_cpu $cpu
    }
    cd $here
    if {$stops eq "marked"} {
        set stops 0
        if {[file exists $dir/$name.log]} {
            set fh [open $dir/$name.log]; set stops [regexp -all -line {^lock_bench_stop } [read $fh]]; close $fh
        }
    }
    set p [ngrun::problem $dir $name $stops]
    if {$p ne ""} { fail "$name: $p" }
}

# The whole core with the logic in d_cosim, as the lock run and the start-up
# run build it (deck text up to the run's own lines): models and cells, the
# core's levels (mode agree: its bench-local copy), the supply line SUPPLY,
# the reference, the resets timed by trst (the core's) and trel (the
# logic's), the code register's preset, the logic's configuration (test mode
# a codes K FPRE and C, test mode b offset OFSBITS in mode 3132), the core
# instance XCORE ("" = harnix_core; mode agree passes its own with the
# step), the logic, and the monitors of its codes.
proc coredeck {supply k fpre C ofsbits xcore} {
    global header cells root opt T vdd trst trel cosim
    set lk "* lock bench: whole loop, logic in d_cosim ($opt(-mode))\n$header$cells"
    foreach f {harnix_codereg harnix_path harnix_core} {
        if {$opt(-mode) eq "agree" && $f eq "harnix_core"} { append lk [agree::core $root]; continue }
        append lk ".include $root/spice/$f.sp\n"
    }
    append lk ".option num_threads=1\n"
    append lk $supply
    append lk [linepath::refsrc $T $vdd]
    append lk "Vrst rst 0 pwl(0 $vdd $trst $vdd [expr {$trst + 50e-12}] 0)\n"
    append lk "* code register preset (DR3) from the start for two periods after reset, or by the logic's watchdog\n"
    append lk "Vpreb preb 0 pwl(0 $vdd [expr {$trst + 2*$T}] $vdd [expr {$trst + 2*$T + 50e-12}] 0)\n"
    append lk "Bpre pre 0 V = max(v(preb), v(wdpre))\n"
    append lk "Vrstn rstn 0 pwl(0 0 $trel 0 [expr {$trel + 50e-12}] $vdd)\n"
    # the logic's configuration (rtl/harnix_cosim.v): test mode a (preset codes
    # and C) always, test mode b (trim offset) in mode 3132
    set cfg [list mreq 0 tpre 1 tofs [expr {$opt(-mode) eq "3132"}] fast 1]
    foreach {name v} $cfg { append lk "V$name $name 0 [expr {$v ? $vdd : 0}]\n" }
    foreach {name val n} [list pt $k 5 pf $fpre 6 pc $C 6 po $ofsbits 6] {
        for {set i 0} {$i < $n} {incr i} {
            append lk "V$name$i $name$i 0 [expr {(($val >> $i) & 1) ? $vdd : 0}]\n"
        }
    }
    if {$xcore eq ""} {
        set xcore "Xcore ref_in clk_out spine_end clk_lgc sign_q mon_sign_q alive [bus td 4 0] [bus fd 5 0] strobe pre trim pol [bus tc 7 0] [bus mc 7 0] rst vddc 0 harnix_core\n"
    }
    append lk $xcore
    append lk [source [file join $root benches lib cosim.tcl]]
    # monitors of the logic's codes (ideal, cheap)
    set fc {}; for {set i 0} {$i < 6} {incr i} { lappend fc "(v(fd$i)>[expr {$vdd/2}]?[expr {1<<$i}]:0)" }
    set tc {}; for {set i 0} {$i < 5} {incr i} { lappend tc "(v(td$i)>[expr {$vdd/2}]?[expr {1<<$i}]:0)" }
    set cc {}; for {set i 0} {$i < 8} {incr i} { lappend cc "(v(tc$i)>[expr {$vdd/2}]?[expr {1<<$i}]:0)" }
    append lk "Bfc fcode 0 V = [join $fc +]\nBtc tapc 0 V = [join $tc +]\nBcc tcode 0 V = [join $cc +]\n"
    return $lk
}
# The run's own lines: the kept vectors VECS, the transient at most TSTEP a
# step to TSTOP, device bypass from TBYPASS on, the waveform lock.dat.
# trtol=1 makes the truncation-error control resolve each edge: on the line
# path it timed edges within 0.4 ps of a T/200 run at 55 % of its time points
# (benches notes, "Cost"); ngspice sets trtol to 1 in any deck with XSPICE
# devices anyway.
# Only the written vectors are kept: a whole run keeps every node otherwise,
# about 5 GB at 800 MHz, and six runs at once exceed the machine's 24 GB (the
# CI test run of 2026-12-21 01:24 lost its ss, 800 MHz run to the kernel's
# out-of-memory killer). .save changes what is stored, not the solution.
# Device bypass after the operating point: the operating point and the
# first BYPASS_AFTER periods without it (bypass gave a wrong operating point
# at ff in release 1), then the run stops, bypass goes on and it resumes.
# Edges against a run without bypass: within 0.84 ps, mean 0.00 ps, at 0.8
# of its time (benches notes, "The 200-step grid and device bypass after
# the operating point").
# LOCKTAIL (lock runs): the run also stops when the logic's lock rises and
# then goes on for LOCKTAIL seconds only, unless that passes TSTOP.
proc runtail {tstep tstop tbypass vecs {locktail ""}} {
    global SOLVER NUMDGT vdd
    set lk ".save $vecs\n"
    append lk ".option method=trap trtol=1 $SOLVER\n.tran $tstep $tstop 0 $tstep\n"
    append lk ".control\nstop when time > $tbypass\nrun\necho lock_bench_stop bypass\noption bypass=1\ndelete all\n"
    if {$locktail ne ""} {
        append lk "stop when v(lock) > [expr {$vdd / 2}]\nresume\nlet tlock = time\[length(time) - 1\]\n"
        append lk "if tlock < [expr {$tstop - $tstep}]\n  echo lock_bench_stop lock \$&tlock\n"
        append lk "  let tend = tlock + $locktail\n  if tend < [expr {$tstop - $tstep}]\n"
        append lk "    delete all\n    stop when time > \$&tend\n    resume\n    echo lock_bench_stop end\n"
        # run to the end: the lock's stop is deleted first, else it stops again at once
        append lk "  else\n    delete all\n    resume\n  end\nend\n"
    } else {
        append lk "resume\n"
    }
    append lk "rusage all\nset wr_singlescale\nset wr_vecnames\noption numdgt=$NUMDGT\n"
    append lk "wrdata lock.dat $vecs\n.endc\n.end\n"
    return $lk
}
# Writes the whole-loop deck TEXT as lock.sp, runs it (the one stop of the
# bypass switch), sets sim_seconds (wall; simulate sets sim_cpu) and returns
# its waveform.
proc lockrun {text} {
    global dir sim_seconds
    set fh [open $dir/lock.sp w]; puts $fh $text; close $fh
    set t_sim [clock seconds]
    simulate lock marked
    set sim_seconds [expr {[clock seconds] - $t_sim}]
    return [wave::read $dir/lock.dat]
}
if {$opt(-mode) eq "startup"} { source [file join $root benches lib startup.tcl] }

# ================= 1. probe =================
# Two short runs of the line path with the core's own loads on the receiver,
# the spine end and clk_out (linepath::deck, coreloads), at the loop's
# frequency and at T/PROBE_STEPS: (a) tap 0 at fine 0, 63 and 32, and tap
# PROBE_K at fine 32: tau0, the LSB and the mean coarse step, hence N and the
# tap nearest the lock point; (b) that tap and its two neighbours at fine 32.
# The tap is then chosen among the measured ones. (The first probe stepped
# all 32 taps at 800 MHz with lumped loads: 25 ps short of the loop at the
# same codes, probe notes.)
# N periods at lock: the first multiple of T that the line can reach
proc periods_in_line {tau0} {
    global T
    return [expr {max(1, int(ceil(($tau0 + 2e-12) / $T)))}]
}
proc probe_run {name segs step_est} {
    global dir header cells T vdd PROBE_PER PROBE_STEPS SOLVER
    set fh [open $dir/$name.sp w]
    puts $fh [linepath::deck $name $header $cells $T $vdd $segs $PROBE_PER $PROBE_STEPS "trtol=1 $SOLVER" 1]
    close $fh
    simulate $name
    set w [wave::read $dir/$name.dat]
    if {[catch {linepath::delays $w $segs $PROBE_PER $T $vdd $step_est} d]} { fail "$name: $d" }
    return $d
}
if {$opt(-reuse) && [file exists $dir/probe.txt]} {
    # re-analysis: the probe's results of the last run
    set fh [open $dir/probe.txt]; set pr [gets $fh]; set pt [gets $fh]; close $fh
    set tau0 [expr {[dict get $pr tau0_ps] * 1e-12}]
    set lsb [expr {[dict get $pr lsb_ps] * 1e-12}]
    set abs [dict create]
    foreach {k x} [lrange $pt 1 end] { dict set abs $k [expr {$x * 1e-12}] }
} else {
    set d [probe_run probe_a [list {0 0} {0 63} {0 32} [list $PROBE_K 32]] 100e-12]
    set tau0 [lindex $d 0]
    set lsb [expr {([lindex $d 1] - [lindex $d 0]) / 63.0}]
    if {$lsb <= 0} { fail "probe: the fine line gives no delay (lsb $lsb)" }
    set abs [dict create 0 [lindex $d 2] $PROBE_K [lindex $d 3]]
    set step_avg [expr {([lindex $d 3] - [lindex $d 2]) / double($PROBE_K)}]
    if {$step_avg <= 0} { fail "probe: the coarse line gives no delay (step $step_avg)" }
    set N [periods_in_line $tau0]
    # the tap whose delay at fine 31.5 is nearest N periods, by the mean step
    set kk [expr {int(round(($N * $T - [lindex $d 2] + 0.5 * $lsb) / $step_avg))}]
    set kk [expr {min(30, max(1, $kk))}]
    set segs [list [list [expr {$kk - 1}] 32] [list $kk 32] [list [expr {$kk + 1}] 32]]
    set d [probe_run probe_b $segs $step_avg]
    foreach s $segs x $d { dict set abs [lindex $s 0] $x }
    set fh [open $dir/probe.txt w]
    puts $fh "tau0_ps [expr {$tau0*1e12}] lsb_ps [expr {$lsb*1e12}]"
    puts $fh "tap_delays_ps [join [lmap k [lsort -integer [dict keys $abs]] {format "%d %.2f" $k [expr {[dict get $abs $k]*1e12}]}]]"
    close $fh
}
set N [periods_in_line $tau0]

# ================= 1b. detector gain (mode 3132 only) =================
# The limit cycle is placed across fine 31/32 by test mode b (a trim-code
# offset): the loop then settles where the held voltage is the trimmed
# threshold plus the offset. The held voltage against the spine end's skew,
# V(s), is measured here at the corner, one short transient a skew, with
# the detector as in lock mode (sampler clock from fb); in trim mode
# (sampler clock from ref_in) the same deck gives the trimmed threshold
# V_trim, so the trimmed zero s0 is where V(s0) = V_trim, and the offset
# that moves the settle point by z ps is V(s0 + z) - V_trim (the ramp is an
# RC charge: V(s) is read as a table, not as one slope). The held voltage is
# read 5 ps before the comparators' clock rises in the last period. The
# DAC's LSB is measured at codes 0 and 255. (The first form bisected SA1's
# flip at +-10 ps skew around an untrimmed zero, which lay below the DAC's
# range at tt and ff: K = 0, design-time runs 2026-12-21 11:27.)
set TOFS 0
if {$opt(-mode) eq "3132"} {
    set KPER 4          ;# periods a transient (the held value repeats every period)
    set SGRID {-120 -100 -80 -60 -40 -20 0 20 40 60 80 100 120 140}   ;# skews (ps) of V(s)
    proc kdeck {s trim} {
        global header cells T vdd KPER
        set d "* detector: held voltage at skew [format %.1f [expr {$s*1e12}]] ps, trim $trim\n$header$cells"
        append d ".option num_threads=1\nVdd vdd 0 $vdd\n"
        append d [linepath::refsrc $T $vdd]
        append d "Vfb fb 0 pulse(0 $vdd [expr {$T/2 + $s}] 75p 75p [expr {$T/2 - 75e-12}] $T)\n"
        # the receiver with the core's other loads on ref_rx (about 60 fF with
        # the detector's own, which is in the deck: signoff/pending, rx_budget)
        append d "Xrx ref_in ref_rx vdd 0 rx\nCrx ref_rx 0 43f\n"
        append d "Vtrim trim 0 [expr {$trim ? $vdd : 0}]\nVpol pol 0 0\nVth vth 0 [expr {$vdd/2}]\nVmon vmon 0 [expr {$vdd/2}]\n"
        append d "Xdet ref_rx ref_in fb trim pol vth vmon sign msign vdd 0 detector\n"
        append d ".option method=trap klu\n.tran [expr {$T/200}] [expr {($KPER + 0.5) * $T}] 0 [expr {$T/200}]\n"
        append d ".control\nrun\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\nwrdata kg.dat v(xdet.xcore.hold) v(xdet.saclk)\n.endc\n.end\n"
        return $d
    }
    proc vhold {s trim} {
        global dir vdd
        set fh [open $dir/kg.sp w]; puts $fh [kdeck $s $trim]; close $fh
        simulate kg
        set w [wave::read $dir/kg.dat]
        set t [dict get $w time]
        set tc [wave::crossings $t [dict get $w v(xdet.saclk)] [expr {$vdd/2}] rise]
        if {[llength $tc] < 2} { fail "detector gain: the comparators' clock rose [llength $tc] times at skew $s, trim $trim" }
        return [wave::at $t [dict get $w v(xdet.xcore.hold)] [expr {[lindex $tc end] - 5e-12}]]
    }
    # V(s) in ps -> V by linear interpolation in the table; fails outside it
    proc vofs {sps} {
        global SGRID vtab
        if {$sps < [lindex $SGRID 0] || $sps > [lindex $SGRID end]} {
            fail "detector gain: skew $sps ps outside the measured V(s) ([lindex $SGRID 0] to [lindex $SGRID end] ps)"
        }
        return [wave::at $SGRID $vtab $sps]
    }
    if {$opt(-reuse)} {
        # re-analysis: the table of the last run (its kg.dat holds one skew only)
        set fh [open $dir/vhold.txt]; set vt [read $fh]; close $fh
        if {![regexp {v_trim_v (\S+)} $vt -> vtrim]} { fail "detector gain: no V_trim in $dir/vhold.txt" }
        set vtab [lmap s $SGRID {
            if {![regexp "skew_ps $s v_hold_v (\\S+)" $vt -> v]} { fail "detector gain: no skew $s in $dir/vhold.txt" }
            set v
        }]
    } else {
        set vtrim [vhold 0 1]
        set vtab [lmap s $SGRID {vhold [expr {$s * 1e-12}] 0}]
        set fh [open $dir/vhold.txt w]
        puts $fh "v_trim_v $vtrim"
        foreach s $SGRID v $vtab { puts $fh "skew_ps $s v_hold_v $v" }
        close $fh
    }
    # the trimmed zero s0: V(s) rises with s (a later spine end samples the
    # ramp later); the first crossing of V_trim
    set s0 [lindex [wave::crossings $SGRID $vtab $vtrim rise] 0]
    if {$s0 eq ""} { fail "detector gain: V_trim $vtrim V not crossed by V(s) (see $dir/vhold.txt)" }
    # the slope at the zero (printed; the offset uses the table)
    set K [expr {([vofs [expr {$s0 + 10}]] - [vofs [expr {$s0 - 10}]]) / 20e-12}]
    if {$K <= 0} { fail "detector gain: K = $K V/s at the trimmed zero $s0 ps" }
    # the DAC's LSB at the corner
    set d "* dac8 LSB\n$header$cells.option num_threads=1\nVdd vdd 0 $vdd\nVhi hi 0 $vdd\n"
    append d "X0 0 0 0 0 0 0 0 0 v0 vdd 0 dac8\nX1 hi hi hi hi hi hi hi hi v1 vdd 0 dac8\n"
    append d ".control\nop\nprint v(v0) v(v1)\n.endc\n.end\n"
    set fh [open $dir/dac.sp w]; puts $fh $d; close $fh
    set here [pwd]; cd $dir; catch {exec ngspice -b dac.sp -o dac.log 2>@1}; cd $here
    set fh [open $dir/dac.log]; set dl [read $fh]; close $fh
    if {![regexp {v\(v0\)\s*=\s*([-+0-9.eE]+)} $dl -> v0] || ![regexp {v\(v1\)\s*=\s*([-+0-9.eE]+)} $dl -> v1]} {
        fail "dac8 LSB: no operating point (see $dir/dac.log)"
    }
    set dlsb [expr {($v1 - $v0) / 255.0}]
    puts "detector_k_mv_ps = [format %.3f [expr {$K * 1e-9}]]"
    puts "detector_zero_ps = [format %.2f $s0]"
    puts "dac_lsb_mv = [format %.3f [expr {$dlsb * 1e3}]]"
}

# ================= 1c. the agreement step (mode agree only) =================
namespace eval agree {
    # The core with the detector's fb input on a port of its own (fbd): a
    # bench-local copy of spice/harnix_core.sp by text substitution.
    proc core {root} {
        set fh [open $root/spice/harnix_core.sp]; set c [read $fh]; close $fh
        foreach {old new} {
            ".subckt harnix_core ref_in clk_out spine_end clk_lgc " ".subckt harnix_core_agree ref_in clk_out spine_end fbd clk_lgc "
            "Xdet ref_rx ref_in spine_end trim " "Xdet ref_rx ref_in fbd trim "
            ".ends harnix_core" ".ends harnix_core_agree"
        } {
            if {[regexp -all -- [string map {. \\. ( \\( ) \\)} $old] $c] != 1} { ::fail "agree: harnix_core.sp has not one '$old'" }
            set c [string map [list $old $new] $c]
        }
        return "* --- bench-local copy of spice/harnix_core.sp: the detector's fb on port fbd ---\n$c"
    }
    # The nodes of a netlist line: the words before the first parameter; a
    # subcircuit call (X) drops its last word (the model or subcircuit), a
    # C or R keeps two.
    proc nodes {l} {
        set n {}
        foreach w [lrange $l 1 end] {
            if {[string first = $w] >= 0 || [string match '* $w]} { break }
            lappend n $w
        }
        if {[string match -nocase x* [lindex $l 0]]} { set n [lrange $n 0 end-1] }
        if {[string match -nocase {[cr]*} [lindex $l 0]]} { set n [lrange $n 0 1] }
        return $n
    }
    # The devices of the detector's fb input, from the detector's netlist in
    # the included cell files: every device with a terminal on fb, and every
    # device on a node of those (other than the supplies): the input gate,
    # its series devices and the gate it drives. Returns a subcircuit
    # fb_load (fb vdd vss).
    proc fbload {cells} {
        set text ""
        foreach {- f} [regexp -all -inline {\.include\s+(\S+)} $cells] {
            set fh [open $f]; append text [read $fh] "\n"; close $fh
        }
        # joined lines of the detector subcircuit
        set lines {}; set in 0
        foreach l [split [string map {"\n+" " "} $text] \n] {
            if {[regexp -nocase {^\.subckt\s+detector_front\s} $l]} { set in 1; continue }
            if {$in && [regexp -nocase {^\.ends} $l]} { break }
            if {$in && [regexp {^[XxMmCcRr]} $l]} { lappend lines $l }
        }
        if {$lines eq {}} { ::fail "agree: no detector subcircuit in the cells" }
        set take {}; set front {fb}
        foreach level {1 2} {
            set next {}
            foreach l $lines {
                if {$l in $take} { continue }
                set n [nodes $l]
                foreach x $front { if {$x in $n} { lappend take $l; foreach y $n { if {$y ni {fb vdd vss} && $y ni $front} { lappend next $y } }; break } }
            }
            set front $next
        }
        if {[llength $take] < 2} { ::fail "agree: the detector's fb input not found" }
        return ".subckt fb_load fb vdd vss\n[join $take \n]\n.ends fb_load\n"
    }
    # The step: fbd follows the spine end through an ideal buffer (Estp),
    # either directly or through a matched lossless line of delay STEP; a
    # behavioural mux moves from the first to the second in 20 ps at T_AT,
    # in a low phase of both. The spine end keeps the detector's input load
    # (a copy of the fb input gate, Xfbl) and its own edge; the detector
    # sees the same edge, STEP later from T_AT on.
    proc step {cells t_at step} {
        set d "* --- agreement step: [format %.1f [expr {$step*1e12}]] ps in the spine delay the detector sees, at [format %.4f [expr {$t_at*1e9}]] ns ---\n"
        append d "* the detector's fb input gate (copied from its netlist) as the spine end's load\n"
        append d [fbload $cells]
        append d "Xfbl spine_end vddc 0 fb_load\n"
        # rel/abs: the line sets a breakpoint one delay after every time point
        # where its ports' slope changes by more than rel x slope + abs (V/s);
        # at the default abs of 1 V/s every numerical wiggle of a real node
        # does, and the breakpoints cascade (design failure in the model notes)
        append d "Estp stp_a 0 spine_end 0 1\nTstp stp_a 0 stp_b 0 z0=50 td=$step rel=1 abs=1e12\nRstp stp_b 0 50\n"
        append d "Vstp stp_s 0 pwl(0 0 $t_at 0 [expr {$t_at + 20e-12}] 1)\n"
        append d "Bstp fbd 0 V = v(spine_end) * (1 - v(stp_s)) + v(stp_b) * v(stp_s)\n"
        return $d
    }
}

# ================= 2. lock =================
set tlgc [expr {8 * $T}]
# Test mode a: the tap whose lock code is nearest mid-range (the logic's
# tracking range both ways); mode 3132: the same tap, the settle point moved
# to fine 31.5 by the trim offset.
set best ""
foreach kk [lsort -integer [dict keys $abs]] {
    # only taps with a measured neighbour (the coarse step for C)
    if {![dict exists $abs [expr {$kk - 1}]] && ![dict exists $abs [expr {$kk + 1}]]} { continue }
    set fl [expr {32 + ($N * $T - [dict get $abs $kk]) / $lsb}]
    if {$fl < 0 || $fl > 63} { continue }
    if {$best eq "" || abs($fl - 31.5) < abs($bestf - 31.5)} { set best $kk; set bestf $fl }
}
if {$best eq ""} { fail "probe: no tap holds the lock point inside the fine range" }
set k $best; set flock $bestf
set fset $flock
if {$opt(-mode) eq "3132"} {
    # offset in trim codes (units of 4 in the wrapper: rtl/harnix_cosim.v)
    # z: the settle point's delay change, fine flock -> 31.5 (a later spine
    # end, a higher held voltage, when z > 0)
    # (-aim A, design time only: the offset aims the probe's placement at fine
    # A instead, where a run has shown the loop settling away from the probe's
    # placement; the run's own across_31_32 says whether it landed)
    set z [expr {($opt(-aim) - $flock) * $lsb}]
    set voff [expr {[vofs [expr {$s0 + $z * 1e12}]] - $vtrim}]
    set TOFS [expr {int(round($voff / $dlsb / 4.0))}]
    puts "trim_offset_mv = [format %.2f [expr {$voff * 1e3}]]"
    if {$TOFS < -32 || $TOFS > 31} { fail "trim offset $TOFS (units of 4 codes) out of the test mode's range" }
    set fset 31.5
    puts "trim_offset_codes = [expr {4 * $TOFS}]"
}
# The preset stands on the late side of the probed lock point (the loop
# walks down to it): the probe's error and a static error after trim have
# both come out early-going (the loop later than the probe by 2 to 6 ps, and
# settled 2.5 to 3.8 ps early at ss in the CI test run of commit 74bc937),
# which on the early side ate into the row lock_start's 30 ps (26.6 and
# 29.95 ps at ss) and on the late side add to it. The early side only where
# the late one leaves the fine range.
set dcode [expr {int(ceil($PRESET_PS * 1e-12 / $lsb))}]
set fpre [expr {int(round($fset)) + $dcode}]
if {$fpre > 63} { set fpre [expr {int(round($fset)) - $dcode}] }
# agreement: preset at the probed lock point itself (the probe is within a
# code or two of the loop), and the run leaves 40 ps / LSB updates of room
# above it for the resettle
if {$opt(-mode) eq "agree"} { set fpre [expr {int(round($fset))}] }
if {$fpre < 0} { fail "probe: preset out of the fine range (settle point at fine $fset)" }
# the coarse step at the lock tap, from its measured neighbour
if {[dict exists $abs [expr {$k - 1}]]} {
    set step [expr {[dict get $abs $k] - [dict get $abs [expr {$k - 1}]]}]
} else {
    set step [expr {[dict get $abs [expr {$k + 1}]] - [dict get $abs $k]}]
}
set C [expr {min(62, max(1, int(round($step / $lsb))))}]
set fh [open $dir/probe.txt a]
puts $fh "lock tap $k fine_lock $flock settle_fine $fset preset_fine $fpre C $C trim_offset_units $TOFS"
close $fh

# tracking updates at most: the approach from the preset (one fine code an
# update) to the start of the logic's next aligned block of LOCK_WIN (it
# counts its blocks from the first tracking update), that block and
# LOCK_SPARE more; the run ends one update after the logic's lock rises.
# -updates N sets the limit by hand.
set first_block [expr {$LOCK_WIN * int(ceil($dcode / double($LOCK_WIN)))}]
set UPDATES [expr {$first_block + $LOCK_WIN * (1 + $LOCK_SPARE)}]
if {$opt(-mode) eq "agree"} {
    # hold, then one update a fine code for the step, the latency and a tail;
    # the hold gives way (down to HOLD_MIN) to keep the run within AGREE_MAX
    set after [expr {int(ceil($STEP_PS * 1e-12 / $lsb)) + $STEP_LATENCY + $STEP_TAIL}]
    set hold [expr {max($HOLD_MIN, min($HOLD, $AGREE_MAX - $RESET - $PRE_UPDATES - $after))}]
    set UPDATES [expr {$hold + $after}]
}
if {$opt(-updates) ne ""} { set UPDATES $opt(-updates) }
set total [expr {$RESET + $PRE_UPDATES + $UPDATES}]
# div8 leaves reset after 2.3 periods and gives its first rising edge 0.6
# period later, then one every 8 periods; the logic leaves reset 7.4 periods
# after that first edge, 0.6 period before the next one.
set trst [expr {2 * $T + 0.3 * $T}]
set trel [expr {$trst + 4 * $T + ($RESET - 0.5) * $tlgc}]
set tstop [expr {$trst + 4 * $T + $total * $tlgc + 2 * $T}]
set cosim [file join $root build cosim harnix_cosim.so]
if {![file exists $cosim]} { fail "no logic model $cosim (make logic-model)" }
set ofsbits [expr {$TOFS & 0x3f}]
set xcore ""
if {$opt(-mode) eq "agree"} {
    set xcore "Xcore ref_in clk_out spine_end fbd clk_lgc sign_q mon_sign_q alive [bus td 4 0] [bus fd 5 0] strobe pre trim pol [bus tc 7 0] [bus mc 7 0] rst vddc 0 harnix_core_agree\n"
    # the step between two edges: mid-way between tracking updates hold-1
    # and hold, at the centre of the reference's low phase (ref_in is low
    # from mT to mT + T/2; the spine end at lock likewise, its copy 40 ps
    # later). Tracking update n comes at about trst + 0.6 T + (RESET +
    # PRE_UPDATES + 1 + n) clk_lgc periods (div8's first edge, above).
    set m [expr {int(floor(($trst + 0.6 * $T + ($RESET + $PRE_UPDATES + $hold) * $tlgc + 4 * $T) / $T))}]
    set tstep_at [expr {($m + 0.25) * $T}]
    append xcore [agree::step $cells $tstep_at [expr {$STEP_PS * 1e-12}]]
}
set lk [coredeck "Vcore vddc 0 $vdd\n" $k $fpre $C $ofsbits $xcore]
# the code register's fine outputs (the code at the fine line's pins, as
# fcode is the logic's) and the fine line's output: the lock window's edges
# are those whose code at the pins belongs to the window (below)
append lk "Bfr freg 0 V = [join [lmap i {0 1 2 3 4 5} {format "(v(xcore.xpath.f%d)>%g?%d:0)" $i [expr {$vdd/2}] [expr {1 << $i}]}] +]\n"
set vecs "v(ref_in) v(spine_end) v(clk_lgc) v(sign_q) v(mon_sign_q) v(fcode) v(tapc) v(tcode) v(trim) v(lock) i(vcore) v(rstn) v(freg) v(xcore.xpath.fout) v(xcore.sclk)"
# agreement: the detector's fb input too
if {$opt(-mode) eq "agree"} { set vecs "v(fbd) $vecs" }
append lk [runtail $tstep $tstop [expr {$BYPASS_AFTER * $T}] $vecs [expr {$opt(-mode) eq "agree" ? "" : $tlgc + 2 * $T}]]
set w [lockrun $lk]

# The retimed signs' window around every clk_lgc rising edge of the run
# (design review RV34), from the first one after the core's reset: the least
# time from a change to the next edge and from an edge to the next change,
# in periods. sign_q must change; mon_sign_q only when the monitor moved it.
proc sign_window {} {
    global w t tl trst T half
    set first ""
    foreach e $tl { if {$e > $trst} { set first $e; break } }
    if {$first eq ""} { fail "sign window: clk_lgc never rose after the reset" }
    foreach {node name must} {v(sign_q) sign 1 v(mon_sign_q) mon_sign 0} {
        if {![dict exists $w $node]} { fail "no $node in the waveform" }
        set y [dict get $w $node]
        set chg [lsort -real [concat [wave::crossings $t $y $half rise] [wave::crossings $t $y $half fall]]]
        set moved 0
        foreach c $chg { if {$c > $first} { set moved 1; break } }
        if {!$moved && !$must} { puts "${name}_q: no change over the run"; continue }
        if {[catch {wave::window $chg $tl $trst $T} r]} { fail "${name}_q $r" }
        puts "${name}_setup_t = [format %.3f [dict get $r setup]]"
        puts "${name}_hold_t = [format %.3f [dict get $r hold]]"
        puts "${name}_changes = [dict get $r changes]"
    }
}
# ================= 3. figures =================
set t [dict get $w time]
# updates simulated (a lock run ends one update after the logic's lock rose)
if {$opt(-mode) ne "agree"} { set total [format %.2f [expr {([lindex $t end] - $trst - 6 * $T) / $tlgc}]] }
set half [expr {$vdd / 2}]
set tr [wave::crossings $t [dict get $w v(ref_in)] $half rise]
set ts [wave::crossings $t [dict get $w v(spine_end)] $half rise]
set tl [wave::crossings $t [dict get $w v(clk_lgc)] $half rise]
set skews [wave::skews $tr $ts]
# every clk edge after the logic's release, with the logic's state: trim
# (the detector in trim mode) or not; tracking starts at the first edge
# after the trim (test mode a: the codes are the presets there)
set all {}
set tend [lindex $t end]
foreach e $tl { if {$e > $trel && $e + $tlgc / 2 < $tend} { lappend all $e } }
set seen_trim 0; set ups {}; set trim_before ""; set trim_after ""
foreach e $all {
    set tm [expr {[wave::at $t [dict get $w v(trim)] [expr {$e - 50e-12}]] > $half}]
    set code [expr {int(round([wave::at $t [dict get $w v(tcode)] [expr {$e - 50e-12}]]))}]
    if {$tm && !$seen_trim} { set seen_trim 1; set trim_before $code }
    if {$seen_trim && !$tm} { lappend ups $e }
    if {$seen_trim && !$tm && $trim_after eq ""} { set trim_after $code }
}
if {!$seen_trim} { fail "the logic never entered its trim" }
if {[llength $ups] < $LOCK_WIN + 2} { fail "only [llength $ups] tracking updates" }
set log {}
set n 0
foreach e $ups {
    set sgn [expr {[wave::at $t [dict get $w v(sign_q)] [expr {$e - 20e-12}]] > $half}]
    set mid [expr {$e + $tlgc / 2}]
    set fine [expr {int(round([wave::at $t [dict get $w v(fcode)] $mid]))}]
    set tap [expr {int(round([wave::at $t [dict get $w v(tapc)] $mid]))}]
    set lck [expr {[wave::at $t [dict get $w v(lock)] $mid] > $half}]
    set sk ""
    foreach p $skews { if {[lindex $p 0] < $e} { set sk [lindex $p 1] } }
    if {$sk eq ""} { fail "no spine edge before update $n" }
    lappend log [list $n $e $sgn $tap $lck $fine $sk]
    incr n
}
set fh [open $dir/lock_log.csv w]
puts $fh "update,time_ns,sign,tap,lock,fine,skew_ps"
foreach r $log {
    lassign $r n e s k2 l f sk
    puts $fh [format "%d,%.3f,%d,%d,%d,%d,%.2f" $n [expr {$e*1e9}] $s $k2 $l $f [expr {$sk*1e12}]]
}
close $fh
# ---- agreement: the step's log and figures (the settling is computed by
# benches/model.py -agreement from step_log.csv, as the model's) ----
if {$opt(-mode) eq "agree"} {
    # the step must fall where the spine end and its delayed copy are low
    foreach tx [list $tstep_at [expr {$tstep_at + 20e-12}]] {
        foreach node {v(spine_end) v(fbd)} {
            set v [wave::at $t [dict get $w $node] $tx]
            if {$v > 0.05 * $vdd} { fail "agree: $node at [expr {$v}] V at the step ([expr {$tx*1e9}] ns): not in a low phase" }
        }
    }
    set tf [wave::crossings $t [dict get $w v(fbd)] $half rise]
    set skf [wave::skews $tr $tf]
    # the applied step from the edges: each detector fb edge less the spine
    # edge it copies (the last one at or before it), after the step less before
    set pre {}; set post {}
    foreach x $tf {
        set y ""
        foreach e $ts { if {$e <= $x + 1e-13} { set y $e } else { break } }
        if {$y eq "" || $x - $y > $T / 2} { continue }
        if {$x < $tstep_at} { lappend pre [expr {$x - $y}] } elseif {$y > $tstep_at} { lappend post [expr {$x - $y}] }
    }
    if {[llength $pre] < 8 || [llength $post] < 8} { fail "agree: [llength $pre] fb edges before the step, [llength $post] after" }
    set dpre [expr {[tcl::mathop::+ {*}$pre] / double([llength $pre])}]
    set dpost [expr {[tcl::mathop::+ {*}$post] / double([llength $post])}]
    set fh [open $dir/step_log.csv w]
    puts $fh "update,time_ns,sign,tap,fine,skew_port_ps,skew_seen_ps,post_step"
    set first_post ""
    set n 0
    foreach r $log {
        lassign $r n e s k2 l f sk
        set te ""; set sf ""
        foreach p $skf { if {[lindex $p 0] < $e} { set te [lindex $p 0]; set sf [lindex $p 1] } }
        if {$sf eq ""} { fail "agree: no fb edge before update $n" }
        set ps [expr {$te > $tstep_at}]
        if {$ps && $first_post eq ""} { set first_post $n }
        puts $fh [format "%d,%.3f,%d,%d,%d,%.2f,%.2f,%d" $n [expr {$e*1e9}] $s $k2 $f [expr {$sk*1e12}] [expr {$sf*1e12}] $ps]
    }
    close $fh
    if {$first_post eq ""} { fail "agree: no update after the step" }
    puts "lsb_probe_ps = [format %.3f [expr {$lsb*1e12}]]"
    puts "tau0_probe_ns = [format %.4f [expr {$tau0*1e9}]]"
    puts "periods_in_line = $N"
    puts "lock_tap = $k"
    puts "preset_fine = $fpre"
    puts "trim_code_before = $trim_before"
    puts "trim_code_after = $trim_after"
    puts "applied_step_ps = [format %.3f [expr {($dpost - $dpre)*1e12}]]"
    puts "fb_copy_offset_ps = [format %.3f [expr {$dpre*1e12}]]"
    puts "step_at_ns = [format %.4f [expr {$tstep_at*1e9}]]"
    puts "hold_updates = $first_post"
    puts "updates_after_step = [expr {[llength $log] - $first_post}]"
    puts "tracking_updates = [llength $log]"
    puts "updates = $total"
    sign_window
    cost_figures
}
# the lock window: the first start s < LOCK_WITHIN from which LOCK_WIN or
# more updates keep the code (after the update) within +-2 of their mean with
# no coarse change; extended as far as it holds. Every update of the run is
# simulated at STEPS a period or finer (checked below), as the row dj asks.
proc holds {log a b} {
    set codes {}; set tap [lindex $log $a 3]
    for {set i $a} {$i <= $b} {incr i} {
        if {[lindex $log $i 3] != $tap} { return 0 }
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

# the logic's lock: the first update after which it is high
set lock_update ""
foreach r $log { if {[lindex $r 4]} { set lock_update [lindex $r 0]; break } }

# Place the figures' window on the block the logic judged when its lock
# rose, not on the first window above. The first window opens inside the
# approach (its last code or two lie within the band of the cycle's mean),
# so it read 3 codes and runs of 3 equal signs where the cycle is 2 codes
# with alternating signs (design review RV27). In its update u the logic
# takes the code of update u - 1 and the sign decided on it, so the block
# of updates L-15..L holds the codes of updates L-16..L-1.
set on_block 0
if {$lock_update ne ""} {
    set la [expr {$lock_update - $LOCK_WIN}]; set lb [expr {$lock_update - 1}]
    if {$la < 0} { fail "the logic's lock rose at update $lock_update, before a whole block of $LOCK_WIN" }
    if {$la >= $LOCK_WITHIN || ![holds $log $la $lb]} {
        fail "the logic's lock block (codes of updates $la to $lb) breaks the +-2 band or starts too late; the logic and the bench disagree"
    }
    set wa $la; set wb $lb; set on_block 1
}
# start error: the skew at the first update after release, or its distance
# from the static error where that is smaller (specification)
set sk0 [expr {[lindex $log 0 6] * 1e12}]
puts "locked = $locked"
puts "lsb_probe_ps = [format %.3f [expr {$lsb*1e12}]]"
puts "tau0_probe_ns = [format %.4f [expr {$tau0*1e9}]]"
puts "periods_in_line = $N"
puts "trim_code_before = $trim_before"
puts "trim_code_after = $trim_after"
if {$locked} {
    # every spine-end edge of the window: those that passed the fine line with
    # a code of the window's updates at its pins, from the register's load of
    # update wa's code to its load of update wb + 1's. A load comes 2-3 periods
    # after the logic's edge (the strobe's retiming on the line's output) and
    # in the quiet window between an edge's exit from the fine line and the
    # next one's entry, so the fine line's output edge tells which code an edge
    # saw. (The window's edges were timed from the logic's edges: the first
    # three edges carried the code before the window's first, which the
    # window's +-2 band does not hold; benches notes, "The lock window's
    # edges".) Load times: where a code changed, the first change of the
    # register's code after the logic's edge; elsewhere that edge plus the
    # median of those delays.
    set lds {}; set lat {}
    for {set u 1} {$u < $nl} {incr u} {
        set e [lindex $log $u 1]
        if {[lindex $log $u 5] == [lindex $log [expr {$u - 1}] 5]} { lappend lds ""; continue }
        set lv [expr {0.5 * ([lindex $log $u 5] + [lindex $log [expr {$u - 1}] 5])}]
        set sense [expr {[lindex $log $u 5] > [lindex $log [expr {$u - 1}] 5] ? "rise" : "fall"}]
        set x ""
        foreach c [wave::crossings $t [dict get $w v(freg)] $lv $sense] { if {$c > $e} { set x $c; break } }
        if {$x eq "" || $x - $e > $tlgc} { fail "update $u: the register did not load fine [lindex $log $u 5] within an update" }
        lappend lds $x; lappend lat [expr {$x - $e}]
    }
    if {[llength $lat] == 0} { fail "no code change among the tracking updates: no load time" }
    set lat [lsort -real $lat]; set lam [lindex $lat [expr {[llength $lat] / 2}]]
    proc loadat {u} {
        upvar log log lds lds lam lam nl nl tlgc tlgc
        if {$u >= $nl} { return [expr {[lindex $log end 1] + ($u - $nl + 1) * $tlgc + $lam}] }
        if {$u > 0 && [lindex $lds [expr {$u - 1}]] ne ""} { return [lindex $lds [expr {$u - 1}]] }
        return [expr {[lindex $log $u 1] + $lam}]
    }
    set ta [loadat $wa]; set tb [expr {min([loadat [expr {$wb + 1}]], [lindex $t end])}]
    puts "load_latency_periods = [format %.2f [expr {$lam / $T}]]"
    set tfo [wave::crossings $t [dict get $w v(xcore.xpath.fout)] $half rise]
    # the largest time step over the window: at most T/STEPS (ngspice's maximum
    # step; a run that broke it would not time its edges as the row dj asks)
    set hmax 0.0; set tp ""
    foreach x $t { if {$x >= $ta && $x <= $tb} { if {$tp ne "" && $x - $tp > $hmax} { set hmax [expr {$x - $tp}] }; set tp $x } }
    # (the written time's last digit: two units of it are allowed)
    set tres [expr {2 * pow(10, floor(log10($tstop)) - ($NUMDGT - 1))}]
    if {$hmax <= 0 || $hmax > $T / $STEPS + $tres} { fail "largest time step over the window [expr {$hmax*1e12}] ps, above T/$STEPS" }
    set sks {}
    # the fine line's output edge of each spine-end edge: the last before it
    # (both lists ascend, so one index walks them together)
    set j -1; set nfo [llength $tfo]
    foreach p $skews {
        while {$j + 1 < $nfo && [lindex $tfo [expr {$j + 1}]] < [lindex $p 0]} { incr j }
        if {$j < 0} { continue }
        set fo [lindex $tfo $j]
        if {$fo > $ta && $fo <= $tb} { lappend sks [expr {[lindex $p 1]*1e12}] }
    }
    if {[llength $sks] == 0} { fail "no spine-end edge in the lock window" }
    set mean [expr {[tcl::mathop::+ {*}$sks] / double([llength $sks])}]
    set mx [tcl::mathfunc::max {*}$sks]; set mn [tcl::mathfunc::min {*}$sks]
    set p [expr {-$vdd * [wave::mean $t [dict get $w i(vcore)] $ta $tb] * 1e3}]
    # DR1: the window's codes and the signs decided on them (update i's sign
    # was sampled with the code of update i - 1)
    set codes {}; set signs {}
    for {set i $wa} {$i <= $wb} {incr i} {
        lappend codes [lindex $log $i 5]
        if {$i + 1 < $nl} { lappend signs [lindex $log [expr {$i + 1}] 2] }
    }
    set run 1; set best 1; set prev ""
    foreach s $signs {
        if {$s eq $prev} { incr run } else { set run 1 }
        if {$run > $best} { set best $run }
        set prev $s
    }
    set start [expr {min(abs($sk0), abs($sk0 - $mean))}]
    puts "start_error_ps = [format %.3f $start]"
    puts "static_error_ps = [format %.3f $mean]"
    puts "dj_pp_ps = [format %.3f [expr {$mx - $mn}]]"
    puts "step_max_ps = [format %.3f [expr {$hmax * 1e12}]]"
    puts "power_mw = [format %.4f $p]"
    puts "window_updates = [expr {$wb - $wa + 1}]"
    puts "window_start = $wa"
    puts "window_on_lock_block = $on_block"
    puts "window_edges = [llength $sks]"
    puts "window codes: [join $codes]"
    puts "window signs: [join $signs {}]"
    puts "window_codes = [llength [lsort -unique -integer $codes]]"
    puts "window_max_equal_signs = $best"
    puts "sign_run_max = $best"
    puts "code_min = [tcl::mathfunc::min {*}$codes]"
    puts "code_max = [tcl::mathfunc::max {*}$codes]"
    puts "code_pp = [expr {[tcl::mathfunc::max {*}$codes] - [tcl::mathfunc::min {*}$codes]}]"
    if {$opt(-mode) eq "3132"} {
        # the limit cycle crosses 31/32 when the window holds both codes
        puts "across_31_32 = [expr {31 in $codes && 32 in $codes}]"
    }
} else {
    puts "start_error_ps = [format %.3f [expr {abs($sk0)}]]"
}
puts "lock_flag = [expr {$lock_update ne ""}]"
puts "updates_limit = $UPDATES"
puts "tracking_updates = $nl"
if {$lock_update ne ""} { puts "lock_update = $lock_update" }
sign_window
cost_figures
