#!/usr/bin/env tclsh
# Tests of the benches' measurements
set repo [file normalize [file join [file dirname [info script]] ..]]
set work [file join $repo build tests]
file mkdir $work
source [file join $repo benches lib wave.tcl]
source [file join $repo benches lib linepath.tcl]
source [file join $repo benches lib duty.tcl]
source [file join $repo benches lib flowreports.tcl]
source [file join $repo tests lib synth.tcl]

set passed 0
set failed 0

# Record one result and print it
proc result {ok name detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "  ok    $name"
    } else {
        incr failed
        puts "  FAIL  $name: $detail"
    }
}

# A number against its answer, within tol (exactly when tol is 0)
proc check {name got want {tol 0}} {
    if {![string is double -strict $got]} {
        result 0 $name "got '$got', want $want"
    } else {
        result [expr {abs($got - $want) <= $tol}] $name "got $got, want $want (tol $tol)"
    }
}

# A bench figure as printed: the same text
proc check_figure {name figures key want} {
    if {![dict exists $figures $key]} {
        result 0 "$name: $key" "not printed (want $want)"
        return
    }
    set got [dict get $figures $key]
    result [expr {$got eq $want}] "$name: $key" "printed $got, want $want"
}

proc check_true {name cond detail} { result [expr {$cond ? 1 : 0}] $name $detail }

# A bench run against its case: the failure it must give, or its figures.
# Returns 1 and sets the figures when the run is one that must pass.
proc check_bench {name spec status out figures_var} {
    upvar 1 $figures_var figures
    if {[dict exists $spec fails]} {
        set why [dict get $spec fails]
        check_true "$name: fails" [expr {$status != 0 && [string first $why $out] >= 0}] \
            "status $status, want a failure with '$why'; output: [string range $out 0 300]"
        return 0
    }
    check_true "$name: exit status" [expr {$status == 0}] $out
    set figures [synth::figures $out]
    dict for {key want} [dict get $spec expect] { check_figure $name $figures $key $want }
    return 1
}

# Reads a case file: a dict, comment lines dropped
proc read_case {name} {
    global repo
    set fh [open [file join $repo tests cases $name]]
    set text [read $fh]
    close $fh
    return [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
}

# Run each group of tests
set start [clock milliseconds]
foreach group {wave line lock duty flow} {
    puts "bench tests: $group"
    if {[catch {source [file join $repo tests ${group}_test.tcl]} message]} {
        result 0 "$group tests" "stopped: $message"
    }
}
puts "bench tests: model (python3)"
# Count the Python results: its exit status only repeats its FAIL lines
catch {exec python3 [file join $repo tests model_test.py] 2>@1} out
foreach line [split $out \n] {
    puts $line
    if {[regexp {^\s+ok\s} $line]} { incr passed }
    if {[regexp {^\s+FAIL\s} $line]} { incr failed }
}
if {![regexp -line {^model tests done$} $out]} { result 0 "model tests" "python3 did not finish" }

set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
puts "bench tests: $passed passed, $failed failed ([format %.1f $seconds] s)"
exit [expr {$failed > 0}]
