#!/usr/bin/env tclsh
# Core delay: ref_in rising -> spine_end rising at VDD/2 with the codes held,
# in the real harnix_core (logic replaced by sources) and in the lock bench's
# probe deck (benches/lib/linepath.tcl) with the core's parts substituted one
# at a time, to find what the probe leaves out (doc/notes/probe.md).
#   tclsh benches/blocks/core_delay.tcl -corner tt -fref 500 -tap 10 -fine 5 \
#         -variant core|probe|parts [-rxl lump|real] [-sel src|dec] \
#         [-fb src|reg] [-alive 0|1] [-det 0|1] [-dir build/core_delay] [-per 16]
# core: harnix_core as the lock bench instantiates it. probe: the probe's
# line path (Crx 22 fF, sel and fine bits from sources, Cfo 14 fF, Cconv,
# Cfb 20 fF). parts: the probe with the chosen parts of the core in place:
#   -rxl real   div8, the sign retiming (clkinv + 2 flops) and the code
#               register (its clock cells on ref_rx, its pulse generator on
#               the fine line's output) instead of Crx and Cfo; the
#               register's outputs go to the line only with -sel dec / -fb reg
#   -sel dec    tapdec drives sel (its tap bits from the register with
#               -rxl real, else from sources)
#   -fb reg     the register's latches drive the fine bits (needs -rxl real)
#   -alive 1    the alive divider (div8, flop, inverter) on clk_out
#   -det 1      the detector and its two DACs (codes 128) on ref_rx and
#               spine_end instead of Cfb
#   -det 2      the detector on spine_end only (its ref_rx from its own
#               receiver, thresholds from sources) instead of Cfb
#   -det 3      the detector on ref_rx only (fb held low), Cfb kept
#   -det 4      as 1, thresholds from sources instead of the DACs
# ref_in comes from the board's driver (spice/refdrv.sp, linepath::refsrc)
# in every variant, and every delay is read at the ref_in port.
# Codes: the register is preset (tap 1, fine 32) for 4.3 periods with rst
# released at 2.3 periods, then loads td/fd on a strobe high for the first
# half of every 8-period update from 5.5 periods; trim = pol = 0. The figure
# is the mean over the spine edges of the last 4 periods (-per periods in all),
# printed as delay_ps (the delay near 1.9 ns, i.e. skew + n T) and skew_ps.
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches lib corners.tcl]
source [file join $root benches lib wave.tcl]
source [file join $root benches lib ngrun.tcl]
source [file join $root benches lib linepath.tcl]
array set o {-corner tt -fref 500 -tap 10 -fine 5 -variant core -rxl lump -sel src
             -fb src -alive 0 -det 0 -dir build/core_delay -per 16 -name "" -steps 50 -crx 22f -cfb 20f -extra "" -near 1.9e-9 -slew ""}
array set o $argv
# the run folder is read again after the cd below
set o(-dir) [file normalize $o(-dir)]
set corner $o(-corner)
set vdd [corners::get $corner vdd]
set T [expr {1e-6 / $o(-fref)}]
set per $o(-per)
if {$o(-variant) eq "parts" && $o(-fb) eq "reg" && $o(-rxl) ne "real"} { error "-fb reg needs -rxl real" }
set name $o(-name)
if {$name eq ""} {
    set name "$o(-variant)_${corner}_$o(-fref)_t$o(-tap)f$o(-fine)"
    if {$o(-variant) eq "parts"} { append name "_$o(-rxl)_$o(-sel)_$o(-fb)_a$o(-alive)_d$o(-det)" }
}
file mkdir $o(-dir)
proc bus {n hi lo} { set s {}; for {set i $hi} {$i >= $lo} {incr i -1} { lappend s $n$i }; join $s }
proc lv {b} { global vdd; expr {$b ? $vdd : 0} }

set cells {rx coarse_line tapdec fine_line outbuf spine detector_front detector_core dac8 tspc_dff tspc_dffr tspc_dff_pl tspc_dff_tl clkinv clkinv_buf clkinv_en clkinv_pulse clkinv_tl clkinv_drv div8}
set d "* core delay ($name)\n[corners::header $corner]"
foreach c $cells { append d ".include $root/build/sch/$c.spice\n" }
foreach f {harnix_codereg harnix_path harnix_core detector} { append d ".include $root/spice/$f.sp\n" }
append d ".option num_threads=1\nVdd vdd 0 $vdd\n"
append d [linepath::refsrc $T $vdd]
set trst [expr {2.3 * $T}]
set tpre [expr {$trst + 2 * $T}]
append d "Vrst rst 0 pwl(0 $vdd $trst $vdd [expr {$trst + 50e-12}] 0)\n"
append d "Vpre pre 0 pwl(0 $vdd $tpre $vdd [expr {$tpre + 50e-12}] 0)\n"
append d "Vstb strobe 0 pulse(0 $vdd [expr {5.5 * $T}] 20p 20p [expr {4 * $T - 20e-12}] [expr {8 * $T}])\n"
for {set i 0} {$i < 5} {incr i} { append d "Vtd$i td$i 0 [lv [expr {($o(-tap) >> $i) & 1}]]\n" }
for {set i 0} {$i < 6} {incr i} { append d "Vfd$i fd$i 0 [lv [expr {($o(-fine) >> $i) & 1}]]\n" }
append d "Vtrim trim 0 0\nVpol pol 0 0\n"
for {set i 0} {$i < 8} {incr i} { append d "Vtc$i tc$i 0 [lv [expr {$i == 7}]]\nVmc$i mc$i 0 [lv [expr {$i == 7}]]\n" }

if {$o(-variant) eq "core"} {
    append d "Xcore ref_in clk_out spine_end clk_lgc sign_q mon_sign_q alive [bus td 4 0] [bus fd 5 0] strobe pre trim pol [bus tc 7 0] [bus mc 7 0] rst vdd 0 harnix_core\n"
} else {
    set parts [expr {$o(-variant) eq "parts"}]
    set rxl [expr {$parts ? $o(-rxl) : "lump"}]
    set sel [expr {$parts ? $o(-sel) : "src"}]
    set fb [expr {$parts ? $o(-fb) : "src"}]
    set al [expr {$parts ? $o(-alive) : 0}]
    set det [expr {$parts ? $o(-det) : 0}]
    append d "Xrx ref_in ref_rx vdd 0 rx\n"
    if {$rxl eq "lump"} {
        append d "Crx ref_rx 0 $o(-crx)\nCfo fout 0 14f\n"
    } else {
        # the core's loads on the receiver: div8, the sign retiming, the register
        append d "Xd8 ref_rx rst clk_lgc phase5 vdd 0 div8\n"
        append d "Xsg ref_rx phase5 sclk vdd 0 clkinv_en\n"
        set sg [expr {$det ? "sign" : "0"}]
        set msg [expr {$det ? "mon_sign" : "0"}]
        append d "Xsq $sg sclk rst sign_q vdd 0 tspc_dffr\nXmq $msg sclk rst mon_sign_q vdd 0 tspc_dffr\n"
        set to [expr {$sel eq "dec" ? "t4 t3 t2 t1 t0 tn4 tn3 tn2 tn1 tn0" : "xt4 xt3 xt2 xt1 xt0 xtn4 xtn3 xtn2 xtn1 xtn0"}]
        set fo [expr {$fb eq "reg" ? "f5 f4 f3 f2 f1 f0" : "xf5 xf4 xf3 xf2 xf1 xf0"}]
        append d "Xreg ref_rx fout [bus td 4 0] [bus fd 5 0] strobe pre rst $to $fo vdd 0 harnix_codereg\n"
    }
    if {$sel eq "dec"} {
        if {$rxl ne "real"} {
            for {set i 0} {$i < 5} {incr i} {
                append d "Vt$i t$i 0 [lv [expr {($o(-tap) >> $i) & 1}]]\n"
                append d "Vtn$i tn$i 0 [lv [expr {!(($o(-tap) >> $i) & 1)}]]\n"
            }
        }
        append d "Xdec [bus t 4 0] [bus tn 4 0] [bus sel 31 0] vdd 0 tapdec\n"
    } else {
        for {set i 0} {$i < 32} {incr i} { append d "Vs$i sel$i 0 [lv [expr {$i == $o(-tap)}]]\n" }
    }
    if {$fb ne "reg"} {
        for {set i 0} {$i < 6} {incr i} { append d "Vf$i f$i 0 [lv [expr {($o(-fine) >> $i) & 1}]]\n" }
    }
    append d "Xcl ref_rx [bus sel 31 0] cout vdd 0 coarse_line\n"
    append d "Xfl cout [bus f 5 0] fout vdd 0 fine_line\n"
    append d "Xob fout clk_out vdd 0 outbuf\nCconv clk_out 0 '50e-15*wire'\n"
    append d "Xsp clk_out spine_end vdd 0 spine\n"
    if {$al} { append d "Xad clk_out rst a8 a8p vdd 0 div8\nXat an a8 rst alive vdd 0 tspc_dffr\nXai alive an vdd 0 clkinv\n" }
    if {$det == 1} {
        append d "Xdet ref_rx ref_in spine_end trim pol vth vmon sign mon_sign vdd 0 detector\n"
        append d "Xdt [bus tc 7 0] vth vdd 0 dac8\nXdm [bus mc 7 0] vmon vdd 0 dac8\n"
    } elseif {$det == 2} {
        # the detector on spine_end only: its ref_rx from a receiver of its
        # own (the probe's Crx already holds its ramp's load), thresholds
        # from sources at mid-supply instead of the two DACs
        append d "Xrxd ref_in ref_rxd vdd 0 rx\n"
        append d "Xdet ref_rxd ref_in spine_end trim pol vth vmon sign mon_sign vdd 0 detector\n"
        append d "Vvth vth 0 [expr {$vdd/2}]\nVvmon vmon 0 [expr {$vdd/2}]\n"
    } elseif {$det == 4} {
        # the detector on ref_rx and spine_end, thresholds from sources
        append d "Xdet ref_rx ref_in spine_end trim pol vth vmon sign mon_sign vdd 0 detector\n"
        append d "Vvth vth 0 [expr {$vdd/2}]\nVvmon vmon 0 [expr {$vdd/2}]\n"
    } elseif {$det == 3} {
        # the detector on ref_rx only: fb held low (the ramp's legs do not
        # depend on it), Cfb stays on spine_end
        append d "Xdet ref_rx ref_in 0 trim pol vth vmon sign mon_sign vdd 0 detector\n"
        append d "Vvth vth 0 [expr {$vdd/2}]\nVvmon vmon 0 [expr {$vdd/2}]\nCfb spine_end 0 $o(-cfb)\n"
    } else {
        append d "Cfb spine_end 0 $o(-cfb)\n"
    }
}
set tstep [expr {$T / $o(-steps)}]
append d ".option method=trap trtol=1 klu\n.tran $tstep [expr {($per + 0.5) * $T}] 0 $tstep\n"
set vecs "v(ref_in) v(spine_end)"
foreach x [concat $o(-extra) $o(-slew)] { append vecs " v($x)" }
append d ".save $vecs\n.control\nrun\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
append d "wrdata $name.dat $vecs\n.endc\n.end\n"
set fh [open $o(-dir)/$name.sp w]; puts $fh $d; close $fh
cd $o(-dir)
set t0 [clock seconds]
# -reuse 1: analyse the last run's waveform again
if {![info exists o(-reuse)] || !$o(-reuse)} { catch {exec nice -n 5 ngspice -b $name.sp -o $name.log 2>@1} }
set p [ngrun::problem $o(-dir) $name]
if {$p ne ""} { puts stderr "core_delay: $p"; exit 1 }
set w [wave::read $name.dat]
set t [dict get $w time]
set tr [wave::crossings $t [dict get $w v(ref_in)] [expr {$vdd/2}] rise]
set ts [wave::crossings $t [dict get $w v(spine_end)] [expr {$vdd/2}] rise]
set sk {}
# spine edges of the last 4 periods whose nearest reference edge is in the
# run (an edge after the last reference edge's half period is not)
foreach p [wave::skews $tr $ts] {
    if {[lindex $p 0] > ($per - 4) * $T && [lindex $p 0] < [lindex $tr end] + $T / 2} { lappend sk [lindex $p 1] }
}
if {[llength $sk] == 0} { puts stderr "core_delay: no spine edge in the last 4 periods"; exit 1 }
set m [expr {[tcl::mathop::+ {*}$sk] / double([llength $sk])}]
set n [expr {round(($o(-near) - $m) / $T)}]
puts "name = $name"
puts "skew_ps = [format %.2f [expr {$m * 1e12}]]"
puts "skew_pp_ps = [format %.2f [expr {([tcl::mathfunc::max {*}$sk] - [tcl::mathfunc::min {*}$sk]) * 1e12}]]"
puts "delay_ps = [format %.2f [expr {($m + $n * $T) * 1e12}]]"
puts "edges = [llength $sk]"
# extra vectors: their value at the end of the run
foreach x $o(-extra) { puts "v_$x = [format %.4f [lindex [dict get $w v($x)] end]]" }
# -slew nodes: 10-90 % rise time and VDD/2 rising time after the last ref_in edge but one
foreach x $o(-slew) {
    set y [dict get $w v($x)]
    set r0 [lindex $tr end-1]
    set a [lindex [lmap c [wave::crossings $t $y [expr {0.1*$vdd}] rise] {expr {$c > $r0 ? $c : [continue]}}] 0]
    set b [lindex [lmap c [wave::crossings $t $y [expr {0.9*$vdd}] rise] {expr {$c > $r0 ? $c : [continue]}}] 0]
    set h [lindex [lmap c [wave::crossings $t $y [expr {0.5*$vdd}] rise] {expr {$c > $r0 ? $c : [continue]}}] 0]
    puts "rise1090_ps_$x = [format %.2f [expr {($b - $a)*1e12}]]"
    puts "delay_from_ref_ps_$x = [format %.2f [expr {($h - $r0)*1e12}]]"
}
puts "sim_seconds = [expr {[clock seconds] - $t0}]"
