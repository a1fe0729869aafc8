# Duty measurement
namespace eval duty {
    # Read a wrdata waveform with every vector in names. Fails on a missing
    # file or vector, and on a line that wave::read would skip (a wrong
    # number of columns), a value that is not a number or a time that goes
    # back, so that a truncated or garbled file is never read as a short one.
    proc load {file names} {
        if {![file exists $file]} { error "no waveform $file" }
        set fh [open $file]
        set head [gets $fh]
        set cols [llength $head]
        set n 0
        set last ""
        while {[gets $fh line] >= 0} {
            incr n
            if {[llength $line] != $cols} { error "$file line [expr {$n + 1}]: [llength $line] columns where the head names $cols" }
            foreach x $line {
                if {![string is double -strict $x]} { error "$file line [expr {$n + 1}]: '$x' is not a number" }
            }
            set t [lindex $line 0]
            if {$last ne "" && $t < $last} { error "$file line [expr {$n + 1}]: time goes back" }
            set last $t
        }
        close $fh
        if {$n < 2} { error "$file holds $n time points" }
        set w [wave::read $file]
        foreach v $names {
            if {![dict exists $w $v]} { error "no vector $v in $file" }
        }
        return $w
    }

    # High time over period of y at level, over the first `periods` whole
    # periods whose rising edge comes after `from`. A period is rising edge
    # to rising edge; its high time runs from that rising edge to the
    # falling edge after it. Fails on fewer periods, on edges that do not
    # alternate, and on a period more than 10 % off T (a pulse lost or a
    # glitch). Returns duty_pct (total high time over total period), the
    # least and greatest single high time (%), the mean period and the
    # edges used.
    proc cycles {t y level from periods T} {
        set edges {}
        foreach e [wave::crossings $t $y $level rise] { if {$e > $from} { lappend edges [list $e r] } }
        foreach e [wave::crossings $t $y $level fall] { if {$e > $from} { lappend edges [list $e f] } }
        set edges [lsort -real -index 0 $edges]
        while {[llength $edges] > 0 && [lindex $edges 0 1] ne "r"} { set edges [lrange $edges 1 end] }
        set need [expr {2 * $periods + 1}]
        if {[llength $edges] < $need} {
            error "[expr {max(0, [llength $edges] - 1) / 2}] whole periods after [format %.4g $from] s where $periods are needed"
        }
        set edges [lrange $edges 0 [expr {$need - 1}]]
        set i 0
        foreach e $edges {
            set want [expr {$i % 2 ? "f" : "r"}]
            if {[lindex $e 1] ne $want} {
                error "edges do not alternate at [format %.5g [lindex $e 0]] s (two [expr {$want eq "r" ? "falling" : "rising"}] edges)"
            }
            incr i
        }
        set rises {}; set falls {}
        foreach {a b} [lrange $edges 0 end-1] { lappend rises [lindex $a 0]; lappend falls [lindex $b 0] }
        lappend rises [lindex $edges end 0]
        set high 0.0; set lo ""; set hi ""
        for {set k 0} {$k < $periods} {incr k} {
            set r [lindex $rises $k]
            set p [expr {[lindex $rises [expr {$k + 1}]] - $r}]
            if {abs($p - $T) > 0.1 * $T} {
                error "period [format %.1f [expr {$p * 1e12}]] ps at [format %.5g $r] s where T is [format %.1f [expr {$T * 1e12}]] ps"
            }
            set h [expr {[lindex $falls $k] - $r}]
            set pct [expr {100.0 * $h / $p}]
            if {$lo eq "" || $pct < $lo} { set lo $pct }
            if {$hi eq "" || $pct > $hi} { set hi $pct }
            set high [expr {$high + $h}]
        }
        set span [expr {[lindex $rises end] - [lindex $rises 0]}]
        return [dict create duty_pct [expr {100.0 * $high / $span}] high_min_pct $lo high_max_pct $hi \
                    period [expr {$span / $periods}] rises [lrange $rises 0 end-1] falls $falls]
    }

    # Mean delay from each edge in `launch` to the edge in `all` that it
    # makes, for the edges `used` (a subset of `all`). The line starts from
    # rest, so the i-th edge of `all` is made by the i-th edge of `launch`;
    # a delay outside 0 .. limit fails (an edge out of the count).
    proc delay {launch all used limit} {
        set sum 0.0
        foreach e $used {
            set i [lsearch -exact -real $all $e]
            if {$i < 0 || $i >= [llength $launch]} { error "edge at [format %.5g $e] s has no launching edge" }
            set d [expr {$e - [lindex $launch $i]}]
            if {$d <= 0 || $d > $limit} { error "delay [format %.1f [expr {$d * 1e12}]] ps at [format %.5g $e] s out of 0 .. [format %.0f [expr {$limit * 1e12}]] ps" }
            set sum [expr {$sum + $d}]
        }
        return [expr {$sum / [llength $used]}]
    }

    # Lock codes from the probe, as the lock bench chooses them: N periods
    # (the first multiple of T the line reaches past tau0), then among the
    # taps measured at fine 32 (abs: tap -> delay) that have a measured
    # neighbour, the one whose lock code, 32 + (N T - delay) / lsb, lies
    # within 0 .. 63 nearest 31.5. Returns tap, N and the lock code
    # (fractional).
    proc lockcodes {T tau0 lsb abs} {
        set N [expr {max(1, int(ceil(($tau0 + 2e-12) / $T)))}]
        set best ""
        foreach k [lsort -integer [dict keys $abs]] {
            if {![dict exists $abs [expr {$k - 1}]] && ![dict exists $abs [expr {$k + 1}]]} { continue }
            set f [expr {32 + ($N * $T - [dict get $abs $k]) / $lsb}]
            if {$f < 0 || $f > 63} { continue }
            if {$best eq "" || abs($f - 31.5) < abs($bestf - 31.5)} { set best $k; set bestf $f }
        }
        if {$best eq ""} { error "no tap holds the lock point inside the fine range" }
        return [list $best $N $bestf]
    }
}
