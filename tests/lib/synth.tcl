# Synthetic run folders
namespace eval synth {
    variable EDGE 20e-12

    # Piecewise-linear signal builder: a flat list of time, value pairs
    proc level {v} { return [list 0.0 $v] }

    # Step to a new value, the ramp centred on tc
    proc step {pts tc v} {
        variable EDGE
        set old [lindex $pts end]
        lappend pts [expr {$tc - $EDGE / 2}] $old [expr {$tc + $EDGE / 2}] $v
        return $pts
    }

    # A clock that rises at each time in rises and falls width later
    proc clock {rises width vhigh} {
        set pts [level 0.0]
        foreach r $rises {
            set pts [step $pts $r $vhigh]
            set pts [step $pts [expr {$r + $width}] 0.0]
        }
        return $pts
    }

    # Values of a PWL signal at ascending times
    proc sample {pts times} {
        set out {}
        set n [expr {[llength $pts] / 2}]
        set i 0
        foreach t $times {
            while {$i + 1 < $n && [lindex $pts [expr {2 * ($i + 1)}]] <= $t} { incr i }
            set ta [lindex $pts [expr {2 * $i}]]
            set va [lindex $pts [expr {2 * $i + 1}]]
            if {$i + 1 >= $n || $t <= $ta} { lappend out $va; continue }
            set tb [lindex $pts [expr {2 * $i + 2}]]
            set vb [lindex $pts [expr {2 * $i + 3}]]
            lappend out [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
        }
        return $out
    }

    # Writes a wrdata file (single scale, vector names) from named PWL
    # signals, on every corner of every signal plus a grid of spacing step
    # over the span grid_from to tend. Corners keep the crossings exact.
    proc write {file signals tend {step ""} {grid_from 0.0}} {
        set times {}
        foreach {name pts} $signals {
            foreach {t v} $pts { if {$t <= $tend} { lappend times $t } }
        }
        if {$step ne ""} {
            set n [expr {int(floor(($tend - $grid_from) / $step))}]
            for {set i 0} {$i <= $n} {incr i} { lappend times [expr {$grid_from + $i * $step}] }
        }
        lappend times $tend
        set times [lsort -real -unique $times]
        set cols [list $times]
        set names {time}
        foreach {name pts} $signals {
            lappend names $name
            lappend cols [sample $pts $times]
        }
        set fh [open $file w]
        puts $fh [join $names " "]
        set nrow [llength $times]
        for {set r 0} {$r < $nrow} {incr r} {
            set row {}
            foreach c $cols { lappend row [format %.15e [lindex $c $r]] }
            puts $fh [join $row " "]
        }
        close $fh
    }

    # A scratch project root under which a bench runs from its own sources
    # without netlists or a logic model: benches and spice are links, the
    # cell netlists and the logic library empty files (the -reuse path only
    # checks that they exist).
    proc root {repo dir cells} {
        file delete -force $dir
        file mkdir $dir/build/sch $dir/build/extracted $dir/build/cosim
        foreach d {benches spice} { file link -symbolic $dir/$d [file join $repo $d] }
        foreach c $cells {
            close [open $dir/build/sch/$c.spice w]
            close [open $dir/build/extracted/$c.spice w]
        }
        close [open $dir/build/cosim/harnix_cosim.so w]
        return $dir
    }

    # Runs a bench script in root as a design-time run; returns its exit
    # status (0 or 1) and its output
    proc bench {root script args} {
        foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
        if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /nonexistent }
        set here [pwd]
        cd $root
        set status [catch {exec tclsh $script {*}$args 2>@1} out]
        cd $here
        return [list $status $out]
    }

    # The figures of a bench's output (name = number lines)

    proc figures {out} {
        set d [dict create]
        foreach line [split $out \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { dict set d $k $v }
        }
        return $d
    }
}
