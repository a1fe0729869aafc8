# Lock bench figures from a synthetic run folder
set lock_cells {rx coarse_line tapdec fine_line outbuf spine detector_front detector_core dac8 tspc_dff tspc_dffr tspc_dff_pl tspc_dff_tl clkinv clkinv_buf clkinv_en clkinv_pulse clkinv_tl clkinv_drv div8}

# Fine code at the register's pins at time t
proc lock_code_at {p ups t} {
    set T [expr {1e-6 / [dict get $p fref]}]
    set code [dict get $p preset]
    foreach e $ups c [dict get $p codes] {
        if {$e + 2.5 * $T + 10e-12 <= $t} { set code $c }
    }
    return $code
}

# Writes the run folder of case p: probe.txt, lock.log and lock.dat
proc lock_folder {p dir} {
    set T [expr {1e-6 / [dict get $p fref]}]
    set vdd [dict get $p vdd]
    set tend [expr {[dict get $p end_periods] * $T}]
    file mkdir $dir

    # Write the probe's results
    if {[dict get $p probe]} {
        set fh [open $dir/probe.txt w]
        puts $fh "tau0_ps [dict get $p tau0_ps] lsb_ps [dict get $p lsb_ps]"
        puts $fh "tap_delays_ps [dict get $p tap_delays]"
        close $fh
    }

    # Write the simulator's log
    set fh [open $dir/lock.log w]
    puts $fh "Circuit: * lock bench: whole loop, logic in d_cosim (lock)"
    foreach l [dict get $p log_extra] { puts $fh $l }
    puts $fh "condition met: stop when time > [format %g $T]"
    puts $fh "doAnalyses: Too many iterations without convergence"
    puts $fh "run simulation interrupted"
    puts $fh "lock_bench_stop bypass"
    puts $fh "Accepted timepoints = 41234\nRejected timepoints = 321\nTransient iterations = 98765"
    close $fh

    # Logic clock: two trim updates, then tracking
    set edges {}
    for {set e [expr {2.9 * $T}]} {$e < $tend} {set e [expr {$e + 8 * $T}]} { lappend edges $e }
    set trims [lrange $edges 1 2]
    set ups [lrange $edges 3 [expr {2 + [llength [dict get $p codes]]}]]

    # Logic outputs and states
    set sign [synth::level 0]
    set fcode [synth::level [dict get $p preset]]
    set freg [synth::level [dict get $p preset]]
    foreach e $ups c [dict get $p codes] s [dict get $p signs] {
        set sign [synth::step $sign [expr {$e - 2e-9}] [expr {$s ? $vdd : 0.0}]]
        set fcode [synth::step $fcode [expr {$e + 0.6e-9}] $c]
        set freg [synth::step $freg [expr {$e + 2.5 * $T + 10e-12}] $c]
    }
    set trim [synth::step [synth::level 0] [expr {[lindex $trims 0] - 2e-9}] $vdd]
    set trim [synth::step $trim [expr {[lindex $trims 1] + 2e-9}] 0.0]
    lassign [dict get $p trim_codes] before after
    set tcode [synth::step [synth::level $before] [expr {[lindex $trims 1] + 1e-9}] $after]
    set mon [synth::level 0]; set high 0
    foreach {u dt} [dict get $p mon_changes] {
        set high [expr {!$high}]
        set mon [synth::step $mon [expr {[lindex $ups $u] + $dt * $T}] [expr {$high ? $vdd : 0.0}]]
    }
    set lock [synth::level 0]
    if {[dict get $p lock_update] ne "none"} {
        set lock [synth::step $lock [expr {[lindex $ups [dict get $p lock_update]] + 1e-9}] $vdd]
    }
    set rstn [synth::step [synth::level 0] [expr {10.3 * $T}] $vdd]
    set current {}
    foreach {t i} [dict get $p current] {
        set current [expr {$current eq "" ? [synth::level $i] : [synth::step $current $t $i]}]
    }

    # Ref edges, fine line output and spine end
    set rises {}
    for {set n 0} {($n + 0.5) * $T < $tend} {incr n} { lappend rises [expr {($n + 0.5) * $T}] }
    set sk [dict get $p skew]
    set spine {}; set fout {}
    for {set n 0} {($n + 3.5) * $T < $tend} {incr n} {
        set code [lock_code_at $p $ups [expr {($n + 3.18) * $T}]]
        set s [expr {[dict get $sk base] + [dict get $sk per_code] * ($code - [dict get $sk centre])}]
        if {$n % [dict get $sk every] == 0} { set s [expr {$s + [dict get $sk ripple]}] }
        set ts [expr {($n + 3.5) * $T + $s * 1e-12}]
        lappend spine $ts
        lappend fout [expr {$ts - 0.4e-9}]
    }

    # Reuse the waveform of an earlier run with the same signals
    set key [dict remove $p runs log_extra probe]
    global lock_waves
    if {[info exists lock_waves] && [dict exists $lock_waves $key]} {
        file copy -force [dict get $lock_waves $key] $dir/lock.dat
        return
    }
    dict set lock_waves $key $dir/lock.dat

    set signals [list \
        v(ref_in) [synth::clock $rises [expr {$T / 2}] $vdd] \
        v(spine_end) [synth::clock $spine [expr {$T / 2}] $vdd] \
        v(clk_lgc) [synth::clock $edges [expr {4 * $T}] $vdd] \
        v(sign_q) $sign v(fcode) $fcode v(tapc) [synth::level [dict get $p tap]] \
        v(tcode) $tcode v(trim) $trim v(lock) $lock i(vcore) $current v(rstn) $rstn \
        v(freg) $freg v(xcore.xpath.fout) [synth::clock $fout [expr {$T / 2}] $vdd]]
    if {[dict get $p mon_signal]} { lappend signals v(mon_sign_q) $mon }
    synth::write $dir/lock.dat $signals $tend [expr {$T / [dict get $p grid_steps]}] [expr {20 * $T}]
}

# Check the sign window on its own: clock edges every 8, period 2. Changes
# 5.5 and 19 after 0 and 16 give setup 2.5 from the first and hold 3 from
# the second; in the other order the minima come from the other change.
set edges {0 8 16 24}
foreach {name changes want} {
    "sign window, setup first" {-1 5.5 19} {setup 1.25 hold 1.5 changes 2}
    "sign window, hold first" {3 13.5} {setup 1.25 hold 1.5 changes 2}
} {
    if {[catch {wave::window $changes $edges -0.5 2.0} got]} {
        result 0 $name $got
        continue
    }
    dict for {key value} $want { check "$name: $key" [dict get $got $key] $value 1e-9 }
}
# the clock edge before `from` is not the first edge: the change at 5.5 is
# then before it and left out
set got [wave::window {5.5 19} $edges 1.0 1.0]
check "sign window, from: hold" [dict get $got hold] 3.0 1e-9
check "sign window, from: changes" [dict get $got changes] 1
foreach {name changes edges from T why} {
    "sign window, no change" {} {0 8} 0 1 "no change"
    "sign window, change before the edges only" {0.5} {1 9} 0 1 "no change"
    "sign window, no edge" {3} {} 0 1 "no clock edge"
    "sign window, edges before the start only" {3} {0 8} 9 1 "no clock edge"
    "sign window, change after the last edge only" {12} {0 8} -1 1 "no clock edge after any change"
    "sign window, garbled change" {3 x} {0 8} -1 1 "not a time"
    "sign window, edges out of order" {3} {8 0 16} -1 1 "not ascending"
    "sign window, no period" {3} {0 8} -1 0 "not a positive number"
} {
    set bad [catch {wave::window $changes $edges $from $T} msg]
    check_true "$name fails" [expr {$bad && [string first $why $msg] >= 0}] "got '$msg'"
}

set lock_case [read_case lock_tt_800.txt]
foreach {run spec} [dict get $lock_case runs] {
    set p [dict merge $lock_case [dict get $spec overrides]]
    set root [synth::root $repo [file join $work lock_$run] $lock_cells]
    set fref [dict get $p fref]
    set dir [file join $root build lock tt_$fref]
    lock_folder $p $dir
    lassign [synth::bench $root benches/lock.tcl -corner tt -fref $fref -reuse 1] status out
    set name "lock $run"

    if {![check_bench $name $spec $status $out figs]} { continue }
    if {[dict exists $spec absent]} {
        foreach key [dict get $spec absent] {
            check_true "$name: no $key" [expr {![dict exists $figs $key]}] "printed $key"
        }
    }
    if {[dict exists $spec lines]} {
        foreach line [dict get $spec lines] {
            check_true "$name: '$line'" [expr {[lsearch -exact [split $out \n] $line] >= 0}] "not printed"
        }
    }

    # The probe's choice, appended to probe.txt
    if {[dict exists $spec probe_line]} {
        set fh [open $dir/probe.txt]; set lines [split [string trim [read $fh]] \n]; close $fh
        set got [lindex $lines end]
        check_true "$name: probe.txt choice" [string match [dict get $spec probe_line] $got] "got '$got'"
    }

    # Rows of the per-update log
    if {[dict exists $spec log_rows]} {
        set fh [open $dir/lock_log.csv]; set rows [split [string trim [read $fh]] \n]; close $fh
        foreach row [dict get $spec log_rows] {
            check_true "$name: lock_log.csv row $row" [expr {$row in $rows}] "not in lock_log.csv"
        }
    }
}
