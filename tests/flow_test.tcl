# Flow bench's readers of the OpenROAD reports
set flow_cases [file join $repo tests cases flow]

# Reads a case file whole
proc flow_case {name} {
    global flow_cases
    return [flowrpt::read [file join $flow_cases $name]]
}

# A reader that must refuse its input
proc check_refused {name script} {
    set failed [catch {uplevel 1 $script} message]
    result $failed $name "read without an error, gave '$message'"
}

# Splits a report_checks report into its paths (each from its Startpoint)
proc flow_paths {text} {
    set paths {}
    set current ""
    foreach line [split $text \n] {
        if {[string match "Startpoint:*" $line] && $current ne ""} {
            lappend paths $current
            set current ""
        }
        append current $line \n
    }
    lappend paths $current
    return $paths
}

# Timing: the real report of one corner, four paths in two groups
set timing [flow_case timing_corner.rpt]
set slacks [flowrpt::slacks $timing]
check "timing: worst setup" [dict get $slacks max] -21.8708 1e-9
check "timing: worst hold" [dict get $slacks min] -0.2228 1e-9

# Check the same paths in the reverse order
set reversed [join [lreverse [flow_paths $timing]] ""]
set slacks [flowrpt::slacks $reversed]
check "timing reversed: worst setup" [dict get $slacks max] -21.8708 1e-9
check "timing reversed: worst hold" [dict get $slacks min] -0.2228 1e-9

# Check that a positive worst is not read as its negative
set met [string map {-21.8708 21.8708 VIOLATED MET -0.2228 0.2228} $timing]
set slacks [flowrpt::slacks $met]
check "timing met: worst setup" [dict get $slacks max] 4.0107 1e-9
check "timing met: worst hold" [dict get $slacks min] 0.2228 1e-9

# Worst of two corners, each order
set a [dict create max -0.5 min 0.3]
set b [dict create max 0.2 min -0.1]
set w [flowrpt::worst_slacks $a $b]
check "corners a b: setup" [dict get $w max] -0.5
check "corners a b: hold" [dict get $w min] -0.1
set w [flowrpt::worst_slacks $b $a]
check "corners b a: setup" [dict get $w max] -0.5
check "corners b a: hold" [dict get $w min] -0.1

# Refuse truncated, one-sided, garbled and missing timing reports
set lines [split $timing \n]
check_refused "timing: cut before its last slack" { flowrpt::slacks [join [lrange $lines 0 150] \n] }
check_refused "timing: max paths only" {
    flowrpt::slacks [join [lsearch -all -inline -regexp [flow_paths $timing] {Path Type: max}] ""]
}
check_refused "timing: garbled slack" { flowrpt::slacks [string map {-21.8708 -21.87x8} $timing] }
check_refused "timing: slack and state disagree" { flowrpt::slacks [string map {{-0.2228   slack (VIOLATED)} {-0.2228   slack (MET)}} $timing] }
check_refused "timing: empty report" { flowrpt::slacks "" }
check_refused "timing: missing report" { flowrpt::read [file join $flow_cases no_such.rpt] }

# Power: the real table, 3.760363e-03 W in all
set power [flow_case power_typical.rpt]
check "power: total" [flowrpt::power_mw $power] 3.760363 1e-9
check_refused "power: total twice its parts" { flowrpt::power_mw [string map {3.760363e-03 7.520726e-03} $power] }
check_refused "power: no Total line" { flowrpt::power_mw [join [lsearch -all -inline -not -regexp [split $power \n] {^Total}] \n] }
check_refused "power: no header" { flowrpt::power_mw [join [lsearch -all -inline -regexp [split $power \n] {^Total}] \n] }
check_refused "power: garbled total" { flowrpt::power_mw [string map {3.760363e-03 3.76O363e-03} $power] }

# Routing DRC: three markers; an empty report has none
check "route DRC: markers" [flowrpt::route_markers [flow_case route_drc.rpt]] 3
check "route DRC: empty report" [flowrpt::route_markers ""] 0
check_refused "route DRC: unread line" { flowrpt::route_markers "[flow_case route_drc.rpt]\nTotal 3 violations\n" }

# Routing log: the last count of each kind, in both orders
set log [flow_case route.log]
check "route log: violations left" [flowrpt::route_violations $log] 0
check "route log: antenna nets" [flowrpt::antenna_nets $log] 0
set swapped [string map {"= 0." "= 5." "Found 0 net" "Found 4 net"} $log]
check "route log later worse: violations left" [flowrpt::route_violations $swapped] 5
check "route log later worse: antenna nets" [flowrpt::antenna_nets $swapped] 4
check_refused "route log: no violation count" { flowrpt::route_violations "\[INFO DRT-0198\] Complete detail routing." }
check_refused "route log: no antenna check" { flowrpt::antenna_nets "\[INFO DRT-0198\] Complete detail routing." }
check_refused "route log: garbled count" { flowrpt::route_violations "\[INFO DRT-0199\]   Number of violations = x." }

# KLayout DRC count
check "KLayout DRC: zero" [flowrpt::drc_count [flow_case drc_count_zero.rpt]] 0
check "KLayout DRC: seven" [flowrpt::drc_count [flow_case drc_count_seven.rpt]] 7
check_refused "KLayout DRC: empty" { flowrpt::drc_count "" }
check_refused "KLayout DRC: text" { flowrpt::drc_count "DRC not supported on this platform" }

# Design figures
set design [flowrpt::figures [flow_case design.rpt]]
check "design: cells" [dict get $design cells] 3177
check "design: cell area" [dict get $design cell_area_um2] 30211.4 1e-9
check_refused "design: unread line" { flowrpt::figures "cells = 3177\narea 12" }

# check_setup: a clean design prints nothing
check "check_setup: clean" [flowrpt::check_setup "\n"] 0
check "check_setup: two lines" [flowrpt::check_setup "Warning: There are 2 unconstrained endpoints.\n  lock\n"] 2
