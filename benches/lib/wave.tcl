# Waveform helpers for the Tcl benches: read an ngspice `wrdata` file and time
# crossings. Crossings are linearly interpolated between time points.
namespace eval wave {
    # Reads a wrdata file written with `set wr_singlescale` and `set wr_vecnames`:
    # one time column, then one column a vector. Returns a dict name -> list,
    # with the time under "time". A garbled file stops the read with an error
    # that names the file and the line: no header, a line whose columns differ
    # from the header's, a value that is not a number (NaN and Inf included),
    # no data, or a last line without its newline (a file cut short).
    proc read {file} {
        set fh [open $file]
        set names [gets $fh]
        if {[catch {llength $names} cols] || $cols < 2 || [string is double -strict [lindex $names 0]]} {
            close $fh
            error "$file line 1: not a header of vector names"
        }
        set lists [lrepeat $cols {}]
        set n 1
        while {[gets $fh line] >= 0} {
            incr n
            if {[catch {llength $line} got]} { set got "unreadable" }
            if {$got ne $cols} {
                close $fh
                error "$file line $n: $got columns, the header has $cols"
            }
            if {[regexp -nocase {nan|inf} $line]} {
                close $fh
                error "$file line $n: not a number in '$line'"
            }
            for {set i 0} {$i < $cols} {incr i} {
                set v [lindex $line $i]
                if {![string is double -strict $v]} {
                    close $fh
                    error "$file line $n: '$v' is not a number"
                }
                lset lists $i end+1 $v
            }
        }
        if {$n == 1} { close $fh; error "$file line 1: a header and no data" }
        chan seek $fh -1 end
        set last [::read $fh 1]
        close $fh
        if {$last ne "\n"} { error "$file line $n: no newline at its end, so the file is cut short" }
        set d [dict create]
        for {set i 0} {$i < $cols} {incr i} {
            set name [lindex $names $i]
            if {$i == 0} { set name time }
            dict set d $name [lindex $lists $i]
        }
        return $d
    }
    # Times at which y crosses level in the given direction (rise or fall).
    proc crossings {t y level dir} {
        set out {}
        set n [llength $t]
        set y0 [lindex $y 0]
        for {set i 1} {$i < $n} {incr i} {
            set y1 [lindex $y $i]
            if {($dir eq "rise" && $y0 < $level && $y1 >= $level) ||
                ($dir eq "fall" && $y0 > $level && $y1 <= $level)} {
                set ta [lindex $t [expr {$i-1}]]
                set tb [lindex $t $i]
                lappend out [expr {$ta + ($level - $y0) * ($tb - $ta) / ($y1 - $y0)}]
            }
            set y0 $y1
        }
        return $out
    }
    # Value of y at time tx (linear interpolation); t must be ascending.
    proc at {t y tx} {
        set lo 0; set hi [expr {[llength $t] - 1}]
        if {$tx <= [lindex $t 0]} { return [lindex $y 0] }
        if {$tx >= [lindex $t $hi]} { return [lindex $y $hi] }
        while {$hi - $lo > 1} {
            set mid [expr {($lo + $hi) / 2}]
            if {[lindex $t $mid] <= $tx} { set lo $mid } else { set hi $mid }
        }
        set ta [lindex $t $lo]; set tb [lindex $t $hi]
        set ya [lindex $y $lo]; set yb [lindex $y $hi]
        if {$tb == $ta} { return $ya }
        return [expr {$ya + ($yb - $ya) * ($tx - $ta) / ($tb - $ta)}]
    }
    # Mean of y between ta and tb (trapezoids over the time points).
    proc mean {t y ta tb} {
        set acc 0.0; set n [llength $t]
        set prevt $ta; set prevy [at $t $y $ta]
        for {set i 0} {$i < $n} {incr i} {
            set ti [lindex $t $i]
            if {$ti <= $ta} { continue }
            if {$ti >= $tb} { break }
            set yi [lindex $y $i]
            set acc [expr {$acc + 0.5 * ($yi + $prevy) * ($ti - $prevt)}]
            set prevt $ti; set prevy $yi
        }
        set yb [at $t $y $tb]
        set acc [expr {$acc + 0.5 * ($yb + $prevy) * ($tb - $prevt)}]
        return [expr {$acc / ($tb - $ta)}]
    }
    # The window of a retimed signal around a clock: the least time from a
    # change to the next clock edge (setup) and from an edge to the next
    # change (hold), in units of T, over the changes from the first edge
    # after `from` to the end. Both lists must be ascending times. Returns a
    # dict with setup, hold and changes; fails on no edge, no change, no edge
    # after any change, or a list that is not ascending numbers.
    proc window {changes edges from T} {
        if {![string is double -strict $T] || $T <= 0} { error "window: period '$T' is not a positive number" }
        if {![string is double -strict $from]} { error "window: start '$from' is not a number" }
        foreach name {changes edges} {
            set prev ""
            foreach x [set $name] {
                if {![string is double -strict $x]} { error "window: $name holds '$x', not a time" }
                if {$prev ne "" && $x < $prev} { error "window: $name not ascending ($prev then $x)" }
                set prev $x
            }
        }
        set clk [lmap e $edges { if {$e > $from} { set e } else { continue } }]
        if {[llength $clk] == 0} { error "window: no clock edge after [format %g $from] s" }
        set first [lindex $clk 0]
        set chg [lmap c $changes { if {$c > $first} { set c } else { continue } }]
        if {[llength $chg] == 0} { error "window: no change after the first clock edge" }
        set setup ""; set hold ""
        set j 0; set n [llength $clk]
        foreach c $chg {
            # clk(j) is the last edge at or before c
            while {$j + 1 < $n && [lindex $clk [expr {$j + 1}]] <= $c} { incr j }
            set h [expr {($c - [lindex $clk $j]) / $T}]
            if {$hold eq "" || $h < $hold} { set hold $h }
            if {$j + 1 < $n} {
                set s [expr {([lindex $clk [expr {$j + 1}]] - $c) / $T}]
                if {$setup eq "" || $s < $setup} { set setup $s }
            }
        }
        if {$setup eq ""} { error "window: no clock edge after any change" }
        return [dict create setup $setup hold $hold changes [llength $chg]]
    }
    # Skew of each edge in `late` against the nearest edge in `ref`:
    # a list of {time skew} pairs.
    proc skews {ref late} {
        set out {}
        set j 0; set nr [llength $ref]
        foreach ts $late {
            while {$j + 1 < $nr && abs([lindex $ref [expr {$j+1}]] - $ts) <= abs([lindex $ref $j] - $ts)} { incr j }
            if {$nr == 0} { break }
            lappend out [list $ts [expr {$ts - [lindex $ref $j]}]]
        }
        return $out
    }
}
