# Line bench figures from synthetic runs
set line_cells {rx coarse_line fine_line outbuf spine}

# Delay of the coarse line at tap k
proc line_coarse {p k} {
    set d [expr {[dict get $p coarse_base_ns] * 1e-9}]
    set odd [dict get $p coarse_steps_odd]
    for {set i 1} {$i <= $k} {incr i} {
        set step [expr {[dict exists $odd $i] ? [dict get $odd $i] : [dict get $p coarse_step_ps]}]
        set d [expr {$d + $step * 1e-12}]
    }
    return $d
}

# Delay of the fine line, spine included, at tap k and fine code f
proc line_fine {p k f} {
    lassign [expr {[dict exists $p fine $k] ? [dict get $p fine $k] : {3.0 0}}] lsb extra
    return [expr {[dict get $p fine_base_ns] * 1e-9 + ($f * $lsb + ($f >= 32 ? $extra : 0.0)) * 1e-12}]
}

# Writes run NAME (segments segs of per periods, tail periods after them)
proc line_run {p dir name segs per tail} {
    set T [expr {1e-6 / [dict get $p fref]}]
    set vdd [dict get $p vdd]
    set segs [linsert $segs 0 [lindex $segs 0]]
    set tend [expr {([linepath::start [llength $segs] $per] + $tail) * $T}]
    if {[dict exists $p cut] && [lindex [dict get $p cut] 0] eq $name} {
        set tend [expr {$tend - [lindex [dict get $p cut] 1] * $T}]
    }

    # Segment change times
    set changes {}
    for {set s 0} {$s < [llength $segs]} {incr s} { lappend changes [expr {([linepath::start $s $per] + 0.25) * $T}] }

    # Launch, coarse output and spine end of every reference edge
    set rises {}; set couts {}; set spines {}
    for {set n 0} {$n * $T + $T / 2 + 37.5e-12 < $tend} {incr n} {
        set r [expr {$n * $T + $T / 2 + 37.5e-12}]
        set s 0
        foreach c $changes { if {$c <= $r} { incr s } }
        set k [lindex $segs [expr {max(0, $s - 1)} ] 0]
        set c [expr {$r + [line_coarse $p $k]}]
        set s 0
        foreach x $changes { if {$x <= $c} { incr s } }
        set f [lindex $segs [expr {max(0, $s - 1)}] 1]
        lappend rises $r; lappend couts $c; lappend spines [expr {$c + [line_fine $p $k $f]}]
    }
    if {[dict exists $p flat_spine] && [dict get $p flat_spine] eq $name} { set spines {} }

    set signals [list v(ref_in) [synth::clock $rises [expr {$T / 2}] $vdd] \
        v(spine_end) [synth::clock $spines [expr {$T / 2}] $vdd] \
        v(cout) [synth::clock $couts [expr {$T / 2}] $vdd] i(vdd) [synth::level -1e-3]]
    synth::write $dir/$name.dat $signals $tend

    if {![dict exists $p drop_log] || [dict get $p drop_log] ne $name} {
        set fh [open $dir/$name.log w]
        puts $fh "Circuit: * line path with stepped codes ($name)\nAccepted timepoints = 1234"
        close $fh
    }
}

set line_case [read_case line_tt.txt]
foreach {run spec} [dict get $line_case runs] {
    set p [dict merge $line_case [dict get $spec overrides]]
    set root [synth::root $repo [file join $work line_$run] $line_cells]
    set dir [file join $root build line synth]
    file mkdir $dir

    # Write the tap sweep and the three fine sweeps
    set segs {}
    for {set k 0} {$k < 32} {incr k} { lappend segs [list $k 0] }
    line_run $p $dir taps $segs 2 [expr {int(ceil(6.5e-9 * [dict get $p fref] * 1e6)) + 1}]
    foreach k {0 15 31} {
        set segs {}
        for {set f 0} {$f < 64} {incr f} { lappend segs [list $k $f] }
        line_run $p $dir fine$k $segs 2 2
    }

    lassign [synth::bench $root benches/line.tcl -corner tt -reuse 1 -dir $dir] status out
    set name "line $run"
    if {![check_bench $name $spec $status $out figs]} { continue }
    set fh [open $dir/line_delays.csv]; set rows [split [string trim [read $fh]] \n]; close $fh
    foreach row [dict get $spec csv_rows] {
        check_true "$name: line_delays.csv row $row" [expr {$row in $rows}] "not in line_delays.csv"
    }
}
