# Readers of the OpenROAD flow's reports

# Each reader takes a report's text and returns its figure, or raises an
# error when the text is not the report it should be.
namespace eval flowrpt {}

# Reads a file whole; a missing file is an error
proc flowrpt::read {path} {
    if {![file readable $path]} { error "no report $path" }
    set fh [open $path]
    set text [::read $fh]
    close $fh
    return $text
}

proc flowrpt::number {value what} {
    if {![string is double -strict $value]} { error "$what: '$value' is not a number" }
    return $value
}

# Worst slack of each path type (max, min) in a report_checks report: a dict
# {max S min S}. Every path must end in its slack line, and both types must
# be there.
proc flowrpt::slacks {text} {
    set worst [dict create]
    set type ""
    foreach line [split $text \n] {
        if {[regexp {^\s*Path Type:\s*(\S+)} $line -> t]} {
            if {$type ne ""} { error "a $type path without its slack" }
            if {$t ni {max min}} { error "path type '$t'" }
            set type $t
            continue
        }
        if {[regexp {^\s*(\S+)\s+slack\s+\((MET|VIOLATED)[^)]*\)\s*$} $line -> value state]} {
            if {$type eq ""} { error "a slack line outside a path: '$line'" }
            set value [number $value "slack of a $type path"]
            if {($state eq "MET") != ($value >= 0)} { error "slack $value marked $state" }
            if {![dict exists $worst $type] || $value < [dict get $worst $type]} {
                dict set worst $type $value
            }
            set type ""
        }
    }
    if {$type ne ""} { error "a $type path without its slack" }
    foreach t {max min} {
        if {![dict exists $worst $t]} { error "no $t path in the report" }
    }
    return $worst
}

# Worst of several corners' slacks: a dict {max S min S}
proc flowrpt::worst_slacks {args} {
    set worst [dict create]
    foreach corner $args {
        foreach t {max min} {
            set value [dict get $corner $t]
            if {![dict exists $worst $t] || $value < [dict get $worst $t]} { dict set worst $t $value }
        }
    }
    return $worst
}

# Total power of a report_power report, in mW
proc flowrpt::power_mw {text} {
    set header 0
    foreach line [split $text \n] {
        if {[regexp {^\s*Group\s+Internal\s+Switching\s+Leakage\s+Total} $line]} { set header 1 }
        if {[regexp {^\s*Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> internal switching leakage total]} {
            if {!$header} { error "a Total line without the power table's header" }
            foreach v [list $internal $switching $leakage $total] { number $v "power" }
            set sum [expr {$internal + $switching + $leakage}]
            if {abs($sum - $total) > 1e-3 * abs($total) + 1e-12} {
                error "total power $total is not the sum of its parts ($sum)"
            }
            return [expr {$total * 1e3}]
        }
    }
    error "no Total line in the power report"
}

# Markers of detailed routing's DRC report (-output_drc): one
# "violation type:" line each; an empty report has none.
proc flowrpt::route_markers {text} {
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^\s*violation type:} $line]} {
            incr count
        } elseif {[string trim $line] ne "" && ![regexp {^\s*(srcs:|bbox\s*=|comment:)} $line]} {
            error "unread line in the routing DRC report: '$line'"
        }
    }
    return $count
}

# Violations after the last iteration of detailed routing, from its log
proc flowrpt::route_violations {text} {
    set found [regexp -all -inline -line {Number of violations = (\S+?)\.?\s*$} $text]
    if {$found eq ""} { error "no violation count in the routing log" }
    return [number [lindex $found end] "routing violations"]
}

# Nets that break an antenna rule, from the last check_antennas in a log
proc flowrpt::antenna_nets {text} {
    set found [regexp -all -inline -line {Found (\S+) net violations} $text]
    if {$found eq ""} { error "no antenna check in the log" }
    return [number [lindex $found end] "antenna violations"]
}

# The flow's KLayout DRC count (one integer in 6_drc_count.rpt)
proc flowrpt::drc_count {text} {
    set value [string trim $text]
    if {![string is integer -strict $value] || $value < 0} { error "DRC count '$value'" }
    return $value
}

# `name = number` lines of the final script's design report
proc flowrpt::figures {text} {
    set d [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} { continue }
        if {![regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $line -> k v]} { error "unread line '$line'" }
        dict set d $k [number $v $k]
    }
    return $d
}

# Lines of check_setup -verbose (unconstrained endpoints, unclocked
# registers, loops and the like); a clean design prints none
proc flowrpt::check_setup {text} {
    set count 0
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} { incr count }
    }
    return $count
}
