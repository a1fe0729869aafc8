# Waveform library on small tables
# (tests/cases/wave_table.dat: 5.0 appears twice, as ngspice writes a breakpoint)
set w [wave::read [file join $repo tests cases wave_table.dat]]
check_true "read: columns" [expr {[lsort [dict keys $w]] eq [lsort {time v(a) v(b)}]}] "keys [dict keys $w]"
check_true "read: every line" [expr {[dict get $w time] eq {0.0 1.0 2.0 3.0 4.0 5.0 5.0 6.0}}] "time [dict get $w time]"
check_true "read: a column by name" [expr {[dict get $w v(b)] eq {1.8 1.8 1.0 0.6 0.6 1.0 1.0 1.8}}] "v(b) [dict get $w v(b)]"

# Garbled tables stop the read with an error naming the file and the line
set garbled [file join $work wave_garbled.dat]
set head "time v(a) v(b)\n0.0 0.0 1.8\n"
foreach {what text want} [list \
    "a column missing" "${head}1.0 0.4\n2.0 1.2 1.0\n" "line 3: 2 columns" \
    "a column too many" "${head}1.0 0.4 1.8 0.1\n2.0 1.2 1.0\n" "line 3: 4 columns" \
    "an empty line" "${head}\n2.0 1.2 1.0\n" "line 3: 0 columns" \
    "an unbalanced brace" "${head}1.0 \{0.4 1.8\n" "line 3: unreadable columns" \
    "a value that is not a number" "${head}1.0 0.4 1.8x\n" "line 3: '1.8x' is not a number" \
    "NaN" "${head}1.0 nan 1.8\n" "line 3: not a number" \
    "the last line cut short" "${head}1.0 0.4 1.8\n2.0 1.2 1.0" "line 4: no newline" \
    "a header and no data" "time v(a) v(b)\n" "line 1: a header and no data" \
    "no header" "0.0 0.0 1.8\n1.0 0.4 1.8\n" "line 1: not a header" \
    "an empty file" "" "line 1: not a header"] {
    set fh [open $garbled w]; puts -nonewline $fh $text; close $fh
    set status [catch {wave::read $garbled} msg]
    check_true "read: $what fails" [expr {$status == 1 && [string first "$garbled $want" $msg] == 0}] \
        "status $status, message '$msg', want '$garbled $want'"
}
file delete $garbled
check_true "read: a missing file fails" [expr {[catch {wave::read $garbled} msg] == 1 && [string first $garbled $msg] >= 0}] "message '$msg'"
set t [dict get $w time]
set a [dict get $w v(a)]
set b [dict get $w v(b)]

# Crossings, interpolated, in each direction
set up [wave::crossings $t $a 0.6 rise]
check_true "crossings: two rises of a" [expr {[llength $up] == 2}] "got $up"
check "crossings: a rises through 0.6 at 1.25" [lindex $up 0] 1.25 1e-12
check "crossings: a rises to exactly 0.6 at the repeated 5.0" [lindex $up 1] 5.0 1e-12
set down [wave::crossings $t $a 0.6 fall]
check_true "crossings: one fall of a" [expr {[llength $down] == 1}] "got $down"
check "crossings: a falls through 0.6 at 3.6" [lindex $down 0] 3.6 1e-12
set bdown [wave::crossings $t $b 0.6 fall]
check_true "crossings: b reaching 0.6 and staying counts once" [expr {[llength $bdown] == 1}] "got $bdown"
check "crossings: b falls to 0.6 at 3.0" [lindex $bdown 0] 3.0 1e-12
check "crossings: b rises through 1.4 at 5.5" [lindex [wave::crossings $t $b 1.4 rise] 0] 5.5 1e-12
check_true "crossings: none above the top" [expr {[wave::crossings $t $a 2.0 rise] eq ""}] "got crossings above 1.8"

# Interpolated values
check "at: inside a segment" [wave::at $t $a 3.25] 0.95 1e-12
check "at: on a point" [wave::at $t $a 2.0] 1.2 1e-12
check "at: before the first point" [wave::at $t $a -1.0] 0.0
check "at: after the last point" [wave::at $t $a 7.0] 1.8
check "at: just after the repeated 5.0" [wave::at $t $a 5.5] 1.2 1e-12

# Means by trapezoids
check "mean: b over the whole table" [wave::mean $t $b 0.0 6.0] [expr {6.8 / 6.0}] 1e-12
check "mean: a over part segments" [wave::mean $t $a 0.5 1.5] 0.45 1e-12
check "mean: a ramp is its midpoint" [wave::mean {0 10} {0 5} 2.0 8.0] 2.5 1e-12

# Skews against the nearest reference edge: later edges positive
set sk [wave::skews {0 10 20 30} {1 12 18.9 29 41}]
check_true "skews: one pair an edge" [expr {[llength $sk] == 5}] "got $sk"
foreach pair $sk want {1 2 -1.1 -1 11} {
    check "skews: edge at [lindex $pair 0]" [lindex $pair 1] $want 1e-9
}
check "skews: a tie goes to the later reference" [lindex [wave::skews {0 10} {5}] 0 1] -5
check "skews: early edges are negative" [lindex [wave::skews {10 20} {8.5}] 0 1] -1.5 1e-12
check_true "skews: no reference, no pairs" [expr {[wave::skews {} {1 2}] eq ""}] "got pairs"
