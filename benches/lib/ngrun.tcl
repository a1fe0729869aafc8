# Checks of an ngspice batch run, shared by the benches. A run fails on an
# error line in its log (a d_cosim library that did not load prints "Cannot
# open shared library" and the run goes on with the logic's outputs at 0), on
# an interrupted run or too small a time step, and when it wrote no waveform.
namespace eval ngrun {
    # The reason run NAME in DIR failed, or "" when it ended cleanly. STOPS is
    # the number of stops the deck itself asks for (`stop when ...` then
    # `resume`, as the lock bench does to turn on device bypass after the
    # operating point): ngspice prints each as three lines, "condition met:
    # stop ...", "doAnalyses: Too many iterations without convergence" and
    # "run simulation interrupted"; the last two are taken as the stop's own
    # once each after a "condition met" line, and only STOPS times (a stop
    # met after `resume` prints "simulation interrupted"). Any other
    # such line, or a count of stops other than STOPS, fails the run.
    proc problem {dir name {stops 0}} {
        if {![file exists $dir/$name.log]} { return "no log $dir/$name.log" }
        set fh [open $dir/$name.log]; set log [read $fh]; close $fh
        set seen 0; set own 0
        foreach line [split $log \n] {
            if {[regexp -nocase {condition met: stop} $line]} {
                incr seen
                if {$seen > $stops} { return "unexpected stop: $line (see $dir/$name.log)" }
                set own 2
                continue
            }
            if {$own > 0 && [regexp -nocase {^doAnalyses: Too many iterations without convergence$|^(run )?simulation interrupted$} [string trim $line]]} {
                incr own -1
                continue
            }
            if {[regexp -nocase {error|cannot open shared library|simulation interrupted|timestep too small} $line]
                && ![regexp -nocase {warning} $line]} {
                return "$line (see $dir/$name.log)"
            }
        }
        if {$seen != $stops} { return "$seen stops where the deck asks for $stops (see $dir/$name.log)" }
        if {![file exists $dir/$name.dat]} { return "no waveform written (see $dir/$name.log)" }
        return ""
    }
}
