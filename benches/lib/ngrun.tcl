# Checks of an ngspice batch run, shared by the benches. A run fails on an
# error line in its log (a d_cosim library that did not load prints "Cannot
# open shared library" and the run goes on with the logic's outputs at 0), on
# an interrupted run or too small a time step, and when it wrote no waveform.
namespace eval ngrun {
    # The reason run NAME in DIR failed, or "" when it ended cleanly.
    proc problem {dir name} {
        if {![file exists $dir/$name.log]} { return "no log $dir/$name.log" }
        set fh [open $dir/$name.log]; set log [read $fh]; close $fh
        foreach line [split $log \n] {
            if {[regexp -nocase {error|cannot open shared library|simulation interrupted|timestep too small} $line]
                && ![regexp -nocase {warning} $line]} {
                return "$line (see $dir/$name.log)"
            }
        }
        if {![file exists $dir/$name.dat]} { return "no waveform written (see $dir/$name.log)" }
        return ""
    }
}
