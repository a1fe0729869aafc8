#!/usr/bin/env tclsh
# Tests of the benches' measurements
set repo [file normalize [file join [file dirname [info script]] ..]]
set work [file join $repo build tests]
file mkdir $work
source [file join $repo benches lib wave.tcl]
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

# Reads a case file: a dict, comment lines dropped
proc read_case {name} {
    global repo
    set fh [open [file join $repo tests cases $name]]
    set text [read $fh]
    close $fh
    return [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
}

# Run each group of tests
foreach group {wave line lock} {
    puts "bench tests: $group"
    source [file join $repo tests ${group}_test.tcl]
}
puts "bench tests: model (python3)"
if {[catch {exec python3 [file join $repo tests model_test.py] 2>@1} out]} { }
foreach line [split $out \n] {
    puts $line
    if {[regexp {^\s+ok\s} $line]} { incr passed }
    if {[regexp {^\s+FAIL\s} $line]} { incr failed }
}
if {![regexp -line {^model tests done$} $out]} { result 0 "model tests" "python3 did not finish" }

puts "bench tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
