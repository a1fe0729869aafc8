# The line path with stepped codes, shared by the line bench and the lock
# bench's probe: receiver, coarse line, fine line, output buffer, the
# converter's load and the spine replica, with the loads the core puts on
# them. The codes are sources that step segment by segment; each segment's
# delay (ref_in rising to spine_end rising, at VDD/2) is read from its last
# edge, which has passed the new code (a tap change reaches the output within
# a period plus the tree and downstream delay; a fine change within the fine
# line, buffer and spine delay).
namespace eval linepath {
    variable refdrv [file normalize [file join [file dirname [info script]] .. .. spice refdrv.sp]]
    # The reference as a board drives it (spice/refdrv.sp): its port crosses
    # mid-supply at T/2 + 37.5 ps at tt, where the 75 ps ideal pulse did.
    proc refsrc {T vdd} {
        variable refdrv
        return ".include $refdrv\nXref ref_in refdrv period=$T vsup=$vdd cross=[expr {$T/2 + 37.5e-12}]\n"
    }
    # Include lines for design-time runs: each named cell's netlist (a drawn
    # cell's extraction), or its behavioural stand-in from spice/behav when
    # listed in behav.
    proc cells {root names behav} {
        set out ""
        foreach c $names {
            if {$c in $behav || ($c eq "tspc_dffr" && "tspc_dff" in $behav)} {
                if {$c ne "tspc_dffr"} { append out ".include $root/spice/behav/${c}_beh.sp\n" }
            } else {
                append out ".include [corners::netlist $root $c]\n"
            }
        }
        if {$behav ne ""} { append out ".include $root/spice/behav/bdel.sp\n" }
        return $out
    }
    proc bus {name hi lo} {
        set s {}
        for {set i $hi} {$i >= $lo} {incr i -1} { lappend s $name$i }
        return [join $s]
    }
    # PWL text for one code bit over the segments (list of {tap fine}).
    # Changes land a quarter period after a segment's start.
    # Start of segment s, in periods: the warm-up segment 0 lasts WARM
    # periods (long enough for the first edge to cross tap 31 at ss), the
    # others per periods.
    variable WARM 5
    proc start {s per} {
        variable WARM
        return [expr {$s == 0 ? 0 : $WARM + ($s - 1) * $per}]
    }
    # Options of a run: TAIL, the periods after the last segment ("" gives the
    # time for an edge launched at tap 31 to reach the spine end at ss, about
    # 6 ns: coarse line notes); BYPASS, when not "", the periods simulated
    # before device bypass goes on (the run stops there, turns it on and
    # resumes, one stop for benches/lib/ngrun.tcl, so the operating point is
    # taken without it).
    variable OPTIONS {tail "" bypass ""}
    proc pwl {segs per T vdd bitof} {
        set pts {}; set s 0; set prev ""
        foreach seg $segs {
            set v [expr {[apply $bitof $seg] ? $vdd : 0}]
            set t0 [expr {([start $s $per] + 0.25) * $T}]
            if {$prev eq ""} {
                lappend pts 0 $v
            } elseif {$v != $prev} {
                lappend pts [format %.5e $t0] $prev [format %.5e [expr {$t0 + 20e-12}]] $v
            }
            set prev $v; incr s
        }
        return "pwl([join $pts])"
    }
    # The deck: header and cells are text; segs a list of {tap fine}; per the
    # periods of each segment (a segment's tap change and its fine change
    # never come together: see delays); the waveform goes to NAME.dat. A warm-up
    # segment with the first codes comes first: the first edges after the
    # operating point differ from the steady ones by a few ps.
    # CORELOADS 1 (the lock bench's probe) puts the core's own detector on the
    # receiver's output and the spine end, and the alive divider on clk_out,
    # instead of their lumped stand-ins: the detector's splitter leg on ref_rx
    # acts as about 17 fF and moved the path by +25 ps at tt, which the lumped
    # deck missed (probe notes). The line bench keeps the lumped loads.
    proc deck {name header cells T vdd segs per steps {opts ""} {coreloads 0} {over {}}} {
        variable OPTIONS
        set run [dict merge $OPTIONS $over]
        set segs [linsert $segs 0 [lindex $segs 0]]
        set d "* line path with stepped codes ($name)\n$header$cells"
        append d ".option num_threads=1\nVdd vdd 0 $vdd\n"
        append d [refsrc $T $vdd]
        for {set i 0} {$i < 32} {incr i} {
            append d "Vs$i sel$i 0 [pwl $segs $per $T $vdd [list seg "expr {\[lindex \$seg 0\] == $i}"]]\n"
        }
        for {set i 0} {$i < 6} {incr i} {
            append d "Vf$i f$i 0 [pwl $segs $per $T $vdd [list seg "expr {(\[lindex \$seg 1\] >> $i) & 1}"]]\n"
        }
        append d "Xrx ref_in ref_rx vdd 0 rx\n"
        append d "* the core's other loads on the receiver: div8, the sign retiming's clock\n"
        append d "* inverter (15 fF) and the code register's clocks (6.6 fF)\n"
        append d "Crx ref_rx 0 22f\n"
        append d "Xcl ref_rx [bus sel 31 0] cout vdd 0 coarse_line\n"
        append d "Xfl cout [bus f 5 0] fout vdd 0 fine_line\n"
        if {$coreloads} {
            # the cell itself: as a lumped load neither 1.5 fF (the 31/32 runs of
            # commit 2667c62 settled 3-4 codes off the probe's placement) nor the
            # gate-area 14 fF (start errors 18.7-20.5 ps against 36 in the CI test
            # run of commit 58a3730) holds it: probe notes, failures 2 and 3
            append d "* the fine register's pulse generator and its six latches on the fine line's\n"
            append d "* output, as in the core (harnix_codereg), the latches' data held low\n"
            append d "Xfp fout fp fpb vdd 0 clkinv_pulse\n"
            for {set i 0} {$i < 6} {incr i} { append d "Xfq$i 0 fp fpb fq$i vdd 0 tspc_dff_pl\n" }
        } else {
            append d "* the fine register's pulse generator on the fine line's output: 10.8 um of\n"
            append d "* gate (its delay chain and two NANDs) at about 1.28 fF/um, as the fine line's\n"
            append d "* bit inputs measure (7.6 um, 9.7 fF; fine line notes): 14 fF, a gate-area\n"
            append d "* estimate that reads the path slower than the cell does (probe notes, failure 3)\nCfo fout 0 14f\n"
        }
        append d "Xob fout clk_out vdd 0 outbuf\n* the converter's spine driver input\n"
        append d "Cconv clk_out 0 '50e-15*wire'\n"
        append d "Xsp clk_out spine_end vdd 0 spine\n"
        if {$coreloads} {
            append d "* the core's detector (lock mode, thresholds at VDD/2) on ref_rx and the spine end\n"
            append d "Vtrim trim 0 0\nVpol pol 0 0\nVvth vth 0 [expr {$vdd/2}]\nVvmon vmon 0 [expr {$vdd/2}]\n"
            append d "Xdet ref_rx ref_in spine_end trim pol vth vmon sign mon_sign vdd 0 detector\n"
            append d "* the alive divider on clk_out (harnix_path), out of reset after 2.3 periods\n"
            append d "Vrst rst 0 pwl(0 $vdd [expr {2.3 * $T}] $vdd [expr {2.3 * $T + 50e-12}] 0)\n"
            append d "Xad clk_out rst a8 a8p vdd 0 div8\nXat an a8 rst alive vdd 0 tspc_dffr\nXai alive an vdd 0 clkinv\n"
        } else {
            append d "* the detector's fb input (17-23 fF: spine notes)\nCfb spine_end 0 20f\n"
        }
        set tstep [expr {$T / $steps}]
        set tail [dict get $run tail]
        if {$tail eq ""} { set tail [expr {int(ceil(6.5e-9 / $T)) + 1}] }
        append d ".option method=trap $opts\n.tran $tstep [expr {([start [llength $segs] $per] + $tail) * $T}] 0 $tstep\n"
        # only the written vectors are kept (memory: lock bench notes)
        append d ".save v(ref_in) v(spine_end) v(cout) i(vdd)\n"
        set bypass [dict get $run bypass]
        if {$bypass eq ""} {
            append d ".control\nrun\n"
        } else {
            append d ".control\nstop when time > [expr {$bypass * $T}]\nrun\noption bypass=1\ndelete all\nresume\n"
        }
        append d "rusage all\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
        append d "wrdata $name.dat v(ref_in) v(spine_end) v(cout) i(vdd)\n.endc\n.end\n"
        return $d
    }
    # Absolute delay of each segment (seconds). The coarse line is
    # entry-selected: a tap change applies to the edges that enter the line
    # after it, however many are still in the chain, while a fine change
    # applies to every edge that enters the fine line after it. So the edge
    # read for a segment depends on what changed at its start:
    # - the tap (fine code unchanged): the edge launched by the first
    #   reference rising edge after the change, wherever its spine edge falls
    #   (later tap changes do not touch an edge already in the chain);
    # - the fine code (tap unchanged): the spine edge made by the last rising
    #   edge at the coarse output that entered the fine line at least SETTLE
    #   after the change and CLEAR before the next one (a fine code that
    #   changes shortly before an edge moves that edge; fine line notes).
    # The first spine edge of the run is launched by the first ref edge (the
    # run starts from rest), which fixes the first delay; later ones are
    # known modulo T and unwrapped to the nearest prediction from codes
    # already measured (taps about step_est apart, fine codes about lsb_est
    # apart).
    variable SETTLE 0.6e-9
    variable CLEAR 0.5e-9
    proc delays {w segs per T vdd {step_est 100e-12} {lsb_est 3e-12}} {
        variable SETTLE
        variable CLEAR
        set segs [linsert $segs 0 [lindex $segs 0]]
        set t [dict get $w time]
        set tr [wave::crossings $t [dict get $w v(ref_in)] [expr {$vdd/2}] rise]
        set ts [wave::crossings $t [dict get $w v(spine_end)] [expr {$vdd/2}] rise]
        set tc [wave::crossings $t [dict get $w v(cout)] [expr {$vdd/2}] rise]
        if {[llength $tr] == 0 || [llength $ts] == 0} { error "no edges in the line path run" }
        # the first spine edge after the first ref edge (an edge before it
        # would come from the operating point, not from the line)
        set first ""
        foreach e $ts { if {$e > [lindex $tr 0]} { set first [expr {$e - [lindex $tr 0]}]; break } }
        if {$first eq ""} { error "no spine edge after the first ref edge" }
        set known [dict create]
        set out {}
        set s 0
        set prevk ""
        foreach seg $segs {
            lassign $seg k f
            # the prediction of this code's delay from the codes measured
            set pred ""
            if {$s == 0} {
                set pred $first
            } else {
                dict for {key v} $known {
                    lassign $key kk ff
                    if {$kk == $k} { set pred [expr {$v + ($f - $ff) * $lsb_est}]; break }
                }
                if {$pred eq ""} {
                    dict for {key v} $known {
                        lassign $key kk ff
                        set p [expr {$v + ($k - $kk) * $step_est + ($f - $ff) * $lsb_est}]
                        if {$pred eq "" || abs($k - $kk) < $best} { set pred $p; set best [expr {abs($k - $kk)}] }
                    }
                }
            }
            set tcs [expr {([start $s $per] + 0.25) * $T}]
            if {$s == 0 || $k != $prevk} {
                # launch rule: the first ref rising edge after the change
                set r1 ""
                foreach r $tr { if {$r > $tcs} { set r1 $r; break } }
                if {$r1 eq ""} { error "no ref edge after the change of segment $s ($k, $f)" }
                set e ""
                foreach x $ts { if {$e eq "" || abs($x - $r1 - $pred) < abs($e - $r1 - $pred)} { set e $x } }
                if {$e eq "" || abs($e - $r1 - $pred) > $T / 2} { error "no spine edge for the edge launched in segment $s ($k, $f)" }
                set d [expr {$e - $r1}]
            } else {
                # fine rule: the last coarse-output edge inside the segment
                set ta [expr {$tcs + $SETTLE}]
                set tb [expr {([start [expr {$s + 1}] $per] + 0.25) * $T - $CLEAR}]
                set c ""
                foreach e $tc { if {$e >= $ta && $e < $tb} { set c $e } }
                if {$c eq ""} { error "no settled coarse-output edge in segment $s ($k, $f)" }
                set last ""
                foreach e $ts { if {$e > $c} { set last $e; break } }
                if {$last eq ""} { error "no spine edge after the coarse-output edge of segment $s ($k, $f)" }
                set rprev ""
                foreach r $tr { if {$r < $last} { set rprev $r } }
                set dmod [expr {$last - $rprev}]
                set n [expr {round(($pred - $dmod) / $T)}]
                set d [expr {$dmod + $n * $T}]
            }
            dict set known [list $k $f] $d
            lappend out $d
            set prevk $k
            incr s
        }
        return [lrange $out 1 end]
    }
}
