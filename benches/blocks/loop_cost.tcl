#!/usr/bin/env tclsh
# Cost profile of the whole loop (design review RV2; benches notes, "Cost
# profile of the whole loop"): short decks cut from the lock bench's own
# deck, one block changed in each, to see what forces the time points and
# what costs per Newton iteration.
#   tclsh benches/blocks/loop_cost.tcl -deck build/lock/tt_800/lock.sp \
#         [-dir build/loop_cost] [-periods 30.3] VARIANT ...
#   tclsh benches/blocks/loop_cost.tcl -dir build/loop_cost -report base VARIANT ...
# The deck is the one `tclsh benches/lock.tcl -corner tt -fref 800` writes
# (stop that run by its process id once lock.sp exists). Each variant goes
# to DIR/VARIANT/prof.sp (with its bench-local core.sp or path.sp); run it
# there with `ngspice -b prof.sp -o prof.log` and the project's start-up
# file (SPICE_USERINIT_DIR=spice/init), one run a core. Every deck keeps
# the bench's run lines (T/200, trap, trtol=1, KLU, bypass after the first
# period) and stops after PERIODS reference periods (30.3: the bench's
# reset, 4 periods and 3 updates). -report prints ngspice's counts, the
# time points a period and the spine-end edges against the first deck named.
# Variants:
#   base       the lock deck, cut
#   line       the probe's line path (linepath::deck with the core's loads),
#              tap 1, fine 32 from sources
#   noxs       d_cosim and its bridges replaced by sources: strobe as the
#              logic makes it, codes at their reset values (tap 1, fine 32,
#              trim and monitor codes 128), flags 0
#   noxs0      the same with strobe held at 0
#   nodet      detector removed: 17 fF on ref_rx, 20 fF on the spine end,
#              sign and mon_sign from sources
#   idac       both dac8 replaced by ideal B sources of their codes
#   notapdec   tapdec removed, the selects from sources (tap 1)
#   nodiv      div8 and the sign retiming removed (clk_lgc from a pulse
#              source on div8's edges, the retimed signs from sources)
#   noalive    the alive divider removed, alive from a source
#   nobyp      base without device bypass
#   vrefb      the square inside the reference's driver (spice/refdrv.sp,
#              as every bench drives ref_in) as a B source of the same
#              trapezoid (no breakpoints at its corners)
#   nomon      the idle monitor's comparator (SA2), its retiming flop and
#              its DAC removed (vmon 0.9 V, mon_sign and mon_sign_q from sources)
#   vntol4     base with vntol=1e-4 set with the bypass
#   abstol9    base with abstol=1e-9 set with the bypass
set root [pwd]
source [file join $root benches lib corners.tcl]
source [file join $root benches lib linepath.tcl]
source [file join $root benches lib wave.tcl]
array set opt {-deck "" -dir build/loop_cost -periods 30.3 -report 0}
set names {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "-report"} { set opt(-report) 1 } elseif {[string index $a 0] eq "-"} {
        incr i; set opt($a) [lindex $argv $i]
    } else { lappend names $a }
}
# the lock deck's settings (tt, 800 MHz)
set T 1.25e-9
set vdd 1.80
set tstop [expr {$opt(-periods) * $T}]
set VECS "v(ref_in) v(spine_end) v(clk_lgc) v(sign_q) v(fcode) v(tapc) v(tcode) v(trim) v(strobe) v(xcore.ref_rx)"

# ---- report ----
if {$opt(-report)} {
    proc count {log key} {
        if {[regexp "$key\\s*=\\s*(\[0-9.\]+)" $log -> v]} { return $v }
        return ""
    }
    proc spine_edges {d} {
        set w [wave::read $d/prof.dat]
        return [list [dict get $w time] [wave::crossings [dict get $w time] [dict get $w v(spine_end)] 0.9 rise]]
    }
    set ref [lindex $names 0]
    lassign [spine_edges $opt(-dir)/$ref] - e0
    puts "| deck | accepted | rejected | iterations | a point | points a period (6 on) | equations | edges against $ref: largest, mean (ps) |"
    puts "|---|---|---|---|---|---|---|---|"
    foreach v $names {
        set d $opt(-dir)/$v
        set fh [open $d/prof.log]; set lg [read $fh]; close $fh
        set acc [count $lg {Accepted timepoints}]; set rej [count $lg {Rejected timepoints}]
        set it [count $lg {Transient iterations}]; set eq [count $lg {Circuit Equations}]
        lassign [spine_edges $d] t e
        # time points a period from the sixth period to the last whole one
        set n 0; set k0 6; set k1 [expr {int(floor([lindex $t end] / $T))}]
        foreach x $t { set k [expr {int(floor($x / $T))}]; if {$k >= $k0 && $k < $k1} { incr n } }
        set m [expr {min([llength $e], [llength $e0])}]
        set dmax 0.0; set dsum 0.0
        for {set i 0} {$i < $m} {incr i} {
            set dd [expr {([lindex $e $i] - [lindex $e0 $i]) * 1e12}]
            set dmax [expr {max($dmax, abs($dd))}]; set dsum [expr {$dsum + $dd}]
        }
        puts [format "| %s | %s | %s | %s | %.2f | %.1f | %s | %.3f, %+.3f |" $v $acc $rej $it \
            [expr {$it / double($acc + $rej)}] [expr {$n / double($k1 - $k0)}] $eq $dmax [expr {$dsum / $m}]]
    }
    exit 0
}

# ---- decks ----
if {$opt(-deck) eq ""} { puts stderr "loop_cost: -deck LOCK.sp needed"; exit 1 }
set fh [open $opt(-deck)]; set lock [read $fh]; close $fh
# the deck up to its run lines, and the bench's run lines with the short stop
proc head {text} { return [string range $text 0 [expr {[string first ".save " $text] - 1}]] }
proc tail {vecs} {
    global tstop T
    set t ".save $vecs\n.option method=trap trtol=1 klu\n.tran [expr {$T/200}] $tstop 0 [expr {$T/200}]\n"
    append t ".control\nstop when time > $T\nrun\noption bypass=1\ndelete all\nresume\nrusage all\n"
    append t "set wr_singlescale\nset wr_vecnames\noption numdgt=12\nwrdata prof.dat $vecs\n.endc\n.end\n"
    return $t
}
proc write {name text} {
    global opt
    file mkdir $opt(-dir)/$name
    set fh [open $opt(-dir)/$name/prof.sp w]; puts -nonewline $fh $text; close $fh
}
# a project file with text substitutions (pairs old new)
proc filecopy {f subs} {
    global root
    set fh [open $root/spice/$f.sp]; set c [read $fh]; close $fh
    foreach {a b} $subs {
        if {[string first $a $c] < 0} { error "$f: no '$a'" }
        set c [string map [list $a $b] $c]
    }
    return $c
}
# the cut lock deck with bench-local copies of the core or the path, and
# substitutions in the deck itself
proc loopvar {name coresubs pathsubs decksubs} {
    global lock root VECS opt
    file mkdir $opt(-dir)/$name
    set d [head $lock]
    if {[llength $coresubs]} {
        set fh [open $opt(-dir)/$name/core.sp w]; puts $fh [filecopy harnix_core $coresubs]; close $fh
        set d [string map [list ".include $root/spice/harnix_core.sp" ".include core.sp"] $d]
    }
    if {[llength $pathsubs]} {
        set fh [open $opt(-dir)/$name/path.sp w]; puts $fh [filecopy harnix_path $pathsubs]; close $fh
        set d [string map [list ".include $root/spice/harnix_path.sp" ".include path.sp"] $d]
    }
    foreach {a b} $decksubs {
        if {[string first $a $d] < 0} { error "$name deck: no '$a'" }
        set d [string map [list $a $b] $d]
    }
    write $name "$d[tail $VECS]"
}
# the logic's block of the deck (benches/lib/cosim.tcl's text)
set i0 [string first "* --- logic: harnix_ctrl in d_cosim ---" $lock]
set i1 [string first "\n" $lock [string first ".model dacout" $lock]]
set LOGIC [string range $lock $i0 $i1]
proc logicsrc {strobe} {
    global vdd
    set s "* logic replaced by sources\n"
    if {$strobe} {
        # clk_lgc's rising edge (3.65 ns, then every 10 ns) + 10 ps + 500 ps, 15 ps ramps
        append s "Vstrobe strobe 0 pulse(0 $vdd 4.1625e-9 15p 15p 4.985e-9 10e-9)\n"
    } else { append s "Vstrobe strobe 0 0\n" }
    foreach n {trim pol lock lol wdpre} { append s "V$n $n 0 0\n" }
    foreach {b v n} {td 1 5 fd 32 6 tc 128 8 mc 128 8} {
        for {set i 0} {$i < $n} {incr i} { append s "V$b$i $b$i 0 [expr {(($v >> $i) & 1) ? $vdd : 0}]\n" }
    }
    return $s
}
proc lineonly {name coreloads} {
    global root T vdd
    set cells [linepath::cells $root {rx coarse_line tapdec fine_line outbuf spine detector_front detector_core dac8 tspc_dff tspc_dffr tspc_dff_pl tspc_dff_tl clkinv clkinv_buf clkinv_en clkinv_pulse clkinv_tl clkinv_drv div8} ""]
    append cells ".include $root/spice/detector.sp\n"
    set d [linepath::deck prof [corners::header tt] $cells $T $vdd {{1 32}} 2 200 "trtol=1 klu" $coreloads]
    write $name "[string range $d 0 [expr {[string first ".option method=trap" $d] - 1}]][tail {v(ref_in) v(spine_end) v(cout)}]"
}
foreach v $names {
    switch $v {
        base { write base "[head $lock][tail $VECS]" }
        line { lineonly line 1 }
        noxs { loopvar noxs {} {} [list $LOGIC [logicsrc 1]] }
        noxs0 { loopvar noxs0 {} {} [list $LOGIC [logicsrc 0]] }
        nodet {
            loopvar nodet [list "Xdet ref_rx ref_in spine_end trim pol vth vmon sign mon_sign vdd vss detector" \
                "* detector removed: its loads as capacitors, its signs from sources\nCdrx ref_rx vss 17f\nCdfb spine_end vss 20f\nVsg sign vss 0\nVmsg mon_sign vss 0"] {} {}
        }
        idac {
            set fd {}; set fm {}
            for {set i 0} {$i < 8} {incr i} { lappend fd "(v(tc$i)>0.9?[expr {1<<$i}]:0)"; lappend fm "(v(mc$i)>0.9?[expr {1<<$i}]:0)" }
            loopvar idac [list "Xdt tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0 vth vdd vss dac8\nXdm mc7 mc6 mc5 mc4 mc3 mc2 mc1 mc0 vmon vdd vss dac8" \
                "* DACs as ideal sources\nBdt vth vss V = 1.8*([join $fd +])/256\nBdm vmon vss V = 1.8*([join $fm +])/256"] {} {}
        }
        notapdec {
            set b "* tapdec removed: selects from sources (tap 1)\n"
            for {set i 0} {$i < 32} {incr i} { append b "Vsel$i sel$i vss [expr {$i == 1 ? 1.8 : 0}]\n" }
            loopvar notapdec {} [list "Xdec t4 t3 t2 t1 t0 tn4 tn3 tn2 tn1 tn0 [linepath::bus sel 31 0] vdd vss tapdec" $b] {}
        }
        nodiv {
            loopvar nodiv [list "Xsg ref_rx phase5 sclk vdd vss clkinv_en\nXsq sign sclk rst sign_q vdd vss tspc_dffr\nXmq mon_sign sclk rst mon_sign_q vdd vss tspc_dffr" \
                "* retiming removed: signs from sources\nVsq sign_q vss 0\nVmq mon_sign_q vss 0" \
                "Xd8 ref_rx rst clk_lgc phase5 vdd vss div8" \
                "* div8 removed: clk_lgc from a source (div8's edges: first rise at 3.65 ns)\nVclk clk_lgc vss pulse(0 1.8 3.6375e-9 25p 25p 4.975e-9 10e-9)"] {} {}
        }
        noalive {
            loopvar noalive {} [list "Xad clk_out rst a8 a8p vdd vss div8\nXat an a8 rst alive vdd vss tspc_dffr\nXai alive an vdd vss clkinv" \
                "* alive divider removed: alive from a source\nValive alive vss 0"] {}
        }
        nobyp { write nobyp [string map [list "option bypass=1\n" ""] "[head $lock][tail $VECS]"] }
        vrefb {
            # the reference driver's square in a bench-local copy of refdrv.sp
            set fh [open $root/spice/refdrv.sp]; set drv [read $fh]; close $fh
            set sq "Vsrc src 0 pulse(0 {vsup} {cross - 103p} 50p 50p {period/2 - 50p} {period})"
            if {[string first $sq $drv] < 0} { error "vrefb: no '$sq' in spice/refdrv.sp" }
            # A braced parameter in a B source is pasted in as text, so each
            # one is put in parentheses.
            set td "({cross - 103p})"
            set ph "(time-$td-({period})*floor((time-$td)/({period})))"
            file mkdir $opt(-dir)/vrefb
            set fh [open $opt(-dir)/vrefb/refdrv.sp w]
            puts -nonewline $fh [string map [list $sq \
                "Bsrc src 0 V = ({vsup})*u(time-$td)*max(0, min(1, min($ph, ({period/2 + 50p})-$ph)/50p))"] $drv]
            close $fh
            loopvar vrefb {} {} [list ".include $root/spice/refdrv.sp" ".include refdrv.sp"]
        }
        nomon {
            # the monitor's comparator SA2 (in the detector core's netlist), its
            # retiming flop and its DAC removed: what the idle monitor costs
            set fh [open $root/build/sch/detector_core.spice]; set det [read $fh]; close $fh
            set sa2 "XSA2 hold vmon saclk mon_sign vdd vss detector_sa"
            if {[string first $sa2 $det] < 0} { error "nomon: no SA2 in the detector's netlist" }
            file mkdir $opt(-dir)/nomon
            set fh [open $opt(-dir)/nomon/detector_core.spice w]
            puts -nonewline $fh [string map [list $sa2 "* SA2 removed\nVmsg mon_sign vss 0"] $det]; close $fh
            set lk [string map [list ".include $root/build/sch/detector_core.spice" ".include detector_core.spice"] $lock]
            set keep $lock; set lock $lk
            loopvar nomon [list "Xmq mon_sign ref_rxb rst mon_sign_q vdd vss tspc_dffr" "* monitor retiming removed\nVmq mon_sign_q vss 0" \
                "Xdm mc7 mc6 mc5 mc4 mc3 mc2 mc1 mc0 vmon vdd vss dac8" "* monitor DAC removed\nVvmon vmon vss 0.9"] {} {}
            set lock $keep
        }
        vntol4 { write vntol4 [string map [list "option bypass=1\n" "option bypass=1\noption vntol=1e-4\n"] "[head $lock][tail $VECS]"] }
        abstol9 { write abstol9 [string map [list "option bypass=1\n" "option bypass=1\noption abstol=1e-9\n"] "[head $lock][tail $VECS]"] }
        default { puts stderr "loop_cost: unknown variant $v"; exit 1 }
    }
}
