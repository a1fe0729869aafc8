#!/usr/bin/env tclsh
# Flow bench of the Harnix controller

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib flowreports.tcl]
set t_start [clock milliseconds]

# Read the options: -cores N sets the flow's NUM_CORES
set cores 2
foreach {key value} $argv {
    switch -- $key {
        -cores  { set cores $value }
        default { puts stderr "flow bench: unknown option $key"; exit 2 }
    }
}

# Work in $SIGNOFF_DIR under signoff, else in build/flow
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}

# Check the environment
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} { puts stderr "flow bench: $name is not set"; exit 1 }
}

# Start from an empty run folder so that no stage is taken from before
set orfs [file join $work orfs]
set final [file join $work final]
file delete -force $orfs $final
file mkdir $orfs $final
set ::env(TMPDIR) /tmp

# Runs a tool under /usr/bin/time and returns its wall and CPU seconds. A
# tool that fails stops the bench with exit status 1 and no figure.
proc run {name log args} {
    set times [file rootname $log].time
    puts "flow bench: $name"
    if {[catch {exec /usr/bin/time -f "%e %U %S" -o $times {*}$args > $log 2>@1}]} {
        puts stderr "flow bench: $name failed, see $log"
        exec tail -n 20 $log >@ stderr
        exit 1
    }
    lassign [string trim [flowrpt::read $times]] wall user system
    return [list $wall [expr {$user + $system}]]
}

# ---- the stock flow to the final GDS and its KLayout DRC
set flow_times [run "OpenROAD flow" [file join $work flow.log] \
    make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$orfs HARNIX_ROOT=$root NUM_CORES=$cores finish drc]

# ---- final timing at slow and fast, power at typical
set ::env(FLOW_RESULTS) [file join $orfs results sky130hd harnix_ctrl base]
set ::env(FLOW_REPORTS) $final
set ::env(HARNIX_ROOT) $root
set sta_times {0 0}
foreach part {timing power} {
    set ::env(FLOW_PART) $part
    set times [run "final $part" [file join $work final_$part.log] \
        openroad -exit -no_splash -threads 1 [file join $root flow final.tcl]]
    set sta_times [list [expr {[lindex $sta_times 0] + [lindex $times 0]}] [expr {[lindex $sta_times 1] + [lindex $times 1]}]]
}

# ---- read the reports
set reports [file join $orfs reports sky130hd harnix_ctrl base]
set logs [file join $orfs logs sky130hd harnix_ctrl base]
if {[catch {
    set slow [flowrpt::slacks [flowrpt::read $final/timing_slow.rpt]]
    set fast [flowrpt::slacks [flowrpt::read $final/timing_fast.rpt]]
    set worst [flowrpt::worst_slacks $slow $fast]
    set power [flowrpt::power_mw [flowrpt::read $final/power_typical.rpt]]
    set markers [flowrpt::route_markers [flowrpt::read $reports/5_route_drc.rpt]]
    set route_log [flowrpt::read $logs/5_2_route.log]
    set route_left [flowrpt::route_violations $route_log]
    set antenna [flowrpt::antenna_nets $route_log]
    set klayout [flowrpt::drc_count [flowrpt::read $reports/6_drc_count.rpt]]
    set design [flowrpt::figures [flowrpt::read $final/design.rpt]]
    set setup_warnings [flowrpt::check_setup [flowrpt::read $final/check_setup.rpt]]
} message]} {
    puts stderr "flow bench: $message"
    exit 1
}
if {$setup_warnings > 0} {
    puts stderr "flow bench: check_setup reports $setup_warnings lines (final/check_setup.rpt): the slacks leave paths out"
    exit 1
}
if {$markers != $route_left} {
    puts stderr "flow bench: the routing DRC report holds $markers markers, its log $route_left"
    exit 1
}

puts "setup_slack_ns = [dict get $worst max]"
puts "hold_slack_ns = [dict get $worst min]"
puts "setup_slack_slow_ns = [dict get $slow max]"
puts "setup_slack_fast_ns = [dict get $fast max]"
puts "hold_slack_slow_ns = [dict get $slow min]"
puts "hold_slack_fast_ns = [dict get $fast min]"
puts "route_drc_markers = $markers"
puts "antenna_nets = $antenna"
puts "klayout_drc = $klayout"
puts "drc_violations = [expr {$markers + $antenna + $klayout}]"
puts "power_mw = [format %.4f $power]"
puts "check_setup_warnings = $setup_warnings"
dict for {key value} $design { puts "$key = $value" }
puts "flow_wall_s = [lindex $flow_times 0]"
puts "flow_cpu_s = [format %.1f [lindex $flow_times 1]]"
puts "final_cpu_s = [format %.1f [lindex $sta_times 1]]"
puts "bench_seconds = [expr {([clock milliseconds] - $t_start) / 1000}]"
