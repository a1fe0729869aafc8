#!/usr/bin/env tclsh
# Carry bench (design review case 1, case 2, RV9, RV12): the clock path with
# its code register (spice/harnix_path.sp: coarse line and tap decoder, fine
# line, output buffer, spine replica, strobe retiming), the receiver and div8
# for clk_lgc, and the codes from sources that change like the logic's: at
# clk_lgc's rising edge + 0.5 ns, with the strobe high for the first half of
# each update. At 500, 560, 640, 720 and 800 MHz, one run each, with the
# logic's two carries (rtl/harnix_ctrl.sv: up from fine 63 to fine 63 - C on
# the next tap, down from fine 0 to fine C on the tap before):
#   update 1  tap k,   fine 63       (from the preset, tap 1 fine 32)
#   update 2  tap k+1, fine 63 - C   carry up
#   update 3  tap k+1, fine 0        (a fine step, checked like the others)
#   update 4  tap k,   fine C        carry down
# with k the tap that puts the path nearest a whole number of periods (one
# where the line reaches it) and C the coarse step in fine codes, both from
# a probe of the line path at 800 MHz (benches/lib/linepath.tcl): taps 0
# and 8 at fine 63, tap 0 at fine 0. The runs are independent single-thread
# ngspice runs, at most -jobs at a time (1 in sign-off unless
# SIGNOFF_CARRY_JOBS says otherwise); bench_seconds is wall time, and
# core_seconds the sum of the runs' own times.
# Reads every spine-end pulse from update 1's last edges to the end:
#   high_min_pct, high_max_pct  worst high time, % of T (limit 50 +- 4)
#   pulses_missing, pulses_extra  spine-end rising edges against ref_in's
#   edge_err_max_lsb  worst |delay - settled delay of the edge's own code|
#                     over every rising edge after each load, in fine LSB
#                     (the settled delay is the mean of the update's last
#                     three edges; an edge's code is the one loaded before
#                     its ref_in edge)
#   carry.failures    pulses and edges breaking any of these (row: max 0)
# and per frequency the same with a suffix _MHZ, k, C, the fine LSB and
# bench_seconds.
#
# Sign-off: a command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR).
# Design time: tclsh benches/carry.tcl -corner tt [-sch "dir ..."] [-freqs "800"] [-jobs 2]
# (cells from build/sch, or the folders given; a netlist without tapdec gets
# a behavioural stand-in decoder at design time only, and says so).
set root [pwd]
set t_start [clock seconds]
source [file join $root benches lib all.tcl]

set FREQS {500 560 640 720 800}   ;# MHz (case 2)
set UPD 8                 ;# periods an update (clk_lgc = ref / 8)
set CLK2Q 0.5e-9          ;# the logic's clock to output
set STEPS 50              ;# at most T/50 a step; with XSPICE in the deck ngspice runs trtol=1
set SOLVER klu
set LIM_PCT 4.0           ;# high time 50 +- 4 %
set LIM_LSB 1.0           ;# edge error +- 1 LSB

array set opt {-corner tt -sch "" -freqs "" -jobs 1}
array set opt $argv
if {$opt(-freqs) ne ""} { set FREQS $opt(-freqs) }
set JOBS $opt(-jobs)
if {[info exists env(SIGNOFF_CARRY_JOBS)]} { set JOBS $env(SIGNOFF_CARRY_JOBS) }
set CELLS {rx coarse_line fine_line outbuf spine tspc_dff tspc_dffr tspc_dff_pl tspc_dff_tl clkinv clkinv_buf clkinv_drv clkinv_en clkinv_pulse clkinv_tl div8 tapdec}
if {[corners::from_signoff]} {
    set fh [open $env(SIGNOFF_NETLIST)]; set net [read $fh]; close $fh
    if {![regexp -line {^\.subckt tapdec } $net]} {
        puts stderr "carry bench: no tapdec in $env(SIGNOFF_NETLIST)"; exit 1
    }
    set standin 0
} else {
    set corner $opt(-corner)
    set dir [file join $root build carry $corner]
    set header [corners::header $corner]
    set vdd [corners::get $corner vdd]
    set cells ""; set standin 0
    foreach c $CELLS {
        set f ""
        foreach d [concat $opt(-sch) [list build/sch]] {
            if {[file exists $root/$d/$c.spice]} { set f [file normalize $root/$d/$c.spice]; break }
        }
        if {$f ne ""} {
            append cells ".include $f\n"
        } elseif {$c eq "tapdec"} {
            set standin 1
        } else {
            puts stderr "carry bench: no netlist of $c (make build/sch/$c.spice)"; exit 2
        }
    }
}
append cells ".include $root/spice/harnix_codereg.sp\n.include $root/spice/harnix_path.sp\n"
file mkdir $dir
set started {}
proc fail {msg} {
    global started
    foreach pid $started { catch {exec kill $pid} }
    puts stderr "carry bench: $msg"; exit 1
}
proc start {name deck} {
    global dir started t0run
    set fh [open $dir/$name.sp w]; puts $fh $deck; close $fh
    file delete -force $dir/$name.dat $dir/$name.log $dir/$name.done
    set t0run($name) [clock seconds]
    set pid [exec sh -c "cd '$dir' && nice -n 10 ngspice -b $name.sp -o $name.log > /dev/null 2>&1; touch $name.done" &]
    lappend started $pid
    return $pid
}
proc done {name} { global dir; return [file exists $dir/$name.done] }
# core seconds of a finished run: one thread, so its wall time from start to
# its done file
proc finish {name} {
    global dir t0run core
    while {![done $name]} { after 1000 }
    incr core [expr {[file mtime $dir/$name.done] - $t0run($name)}]
    set p [ngrun::problem $dir $name]
    if {$p ne ""} { fail "$name: $p" }
    return [wave::read $dir/$name.dat]
}
proc run {name deck} { start $name $deck; return [finish $name] }
set core 0

# Behavioural tap decoder (design-time stand-in, never in the product): sel[k]
# = 1 for tap == k, 100 ps from a tap bit's VDD/2 to sel's VDD/2 (RC), the
# architecture's 150 ps at ss less margin.
proc tapdec_standin {vdd} {
    set s ".subckt tapdec t4 t3 t2 t1 t0 tn4 tn3 tn2 tn1 tn0"
    for {set k 31} {$k >= 0} {incr k -1} { append s " sel$k" }
    append s " vdd vss\n"
    for {set k 0} {$k < 32} {incr k} {
        set terms {}
        for {set b 0} {$b < 5} {incr b} {
            set x "1/(1+exp(-(v(t$b,vss)-[expr {$vdd/2}])/0.03))"
            lappend terms [expr {($k >> $b) & 1 ? $x : "(1-$x)"}]
        }
        append s "Bd$k d$k vss V=[expr {$vdd}]*[join $terms *]\n"
        append s "Rd$k d$k sel$k 7.2k\nCd$k sel$k vss 20f\n"
    }
    append s ".ends tapdec\n"
    return $s
}

# ---- probe of the line path at 800 MHz: tap delay, coarse step, fine LSB ----
set Tp [expr {1e-6 / 800}]
set psegs {{0 0} {0 63} {8 63}}
set pcells [expr {[info exists env(SIGNOFF_DIR)] ? $cells : [string map [list ".include $root/spice/harnix_path.sp\n" "" ".include $root/spice/harnix_codereg.sp\n" ""] $cells]}]
set w [run probe [linepath::deck probe $header $pcells $Tp $vdd $psegs 3 $STEPS "trtol=1 $SOLVER"]]
if {[catch {linepath::delays $w $psegs 3 $Tp $vdd 100e-12 3e-12} pd]} { fail "probe: $pd" }
lassign $pd d00 d063 d863
set lsb [expr {($d063 - $d00) / 63.0}]
set step [expr {($d863 - $d063) / 8.0}]
set C [expr {round($step / $lsb)}]
if {$C > 63} { set C 63 }
puts "probe_tap0_fine63_ns = [format %.4f [expr {$d063 * 1e9}]]"
puts "coarse_step_ps = [format %.2f [expr {$step * 1e12}]]"
puts "fine_lsb_ps = [format %.3f [expr {$lsb * 1e12}]]"
puts "carry_C = $C"

# ---- one carry run a frequency ----
proc bits {v n} { set o {}; for {set i [expr {$n-1}]} {$i >= 0} {incr i -1} { lappend o [expr {($v >> $i) & 1}] }; return $o }
set all_fail 0; set hmin 1e9; set hmax -1e9; set miss 0; set extra 0; set emax 0
foreach F $FREQS {
    set T [expr {1e-6 / $F}]
    # the tap that puts (k, 63) nearest N periods, N the smallest the line reaches
    set N [expr {max(1, int(ceil(($d063 - 0.5 * $step) / $T)))}]
    set k [expr {int(round(($N * $T - $d063) / $step))}]
    if {$k < 0} { set k 0 }
    if {$k > 30} { set k 30 }
    # the logic's carries: up (k, 63) -> (k+1, 63 - C); down (k+1, 0) -> (k, C)
    set codes [list {1 32} [list $k 63] [list [expr {$k+1}] [expr {63 - $C}]] [list [expr {$k+1}] 0] [list $k $C]]
    set d "* carry bench, $F MHz, corner $corner\n$header$cells"
    if {$standin} { append d [tapdec_standin $vdd] }
    append d ".option num_threads=1\nVdd vdd 0 $vdd\n"
    append d [linepath::refsrc $T $vdd]
    append d "* preset until T/4 (before the first edge), reset until 2.25 T\n"
    append d "Vpre pre 0 pwl(0 $vdd [expr {$T/4}] $vdd [expr {$T/4 + 20e-12}] 0)\n"
    append d "Vrst rst 0 pwl(0 $vdd [expr {2.25*$T}] $vdd [expr {2.25*$T + 20e-12}] 0)\n"
    append d "Xrx ref_in ref_rx vdd 0 rx\n"
    append d "* the core's other loads on the receiver: detector ramp, sign retiming's clock inverter\nCrx ref_rx 0 12f\n"
    append d "Xd8 ref_rx rst clk_lgc phase5 vdd 0 div8\n"
    append d "Xp ref_rx clk_out spine_end alive td4 td3 td2 td1 td0 fd5 fd4 fd3 fd2 fd1 fd0 strobe pre rst vdd 0 harnix_path\n"
    append d "* the detector's fb input\nCfb spine_end 0 5f\n"
    append d "* the logic (XSPICE): clk_lgc read at VDD/2 with its 0.5 ns clock to output;\n"
    append d "* the strobe is that delayed clk_lgc; an update count (a thermometer of\n"
    append d "* its edges) sets the codes. 1 k in series with every source: an ideal\n"
    append d "* source on a flop input stopped the run ('timestep too small')\n"
    append d ".model adcl adc_bridge(in_low=[expr {$vdd/2}] in_high=[expr {$vdd/2}] rise_delay=$CLK2Q fall_delay=$CLK2Q)\n"
    append d ".model adcb adc_bridge(in_low=[expr {$vdd/2}] in_high=[expr {$vdd/2}] rise_delay=1p fall_delay=1p)\n"
    append d ".model dacb dac_bridge(out_low=0 out_high=$vdd t_rise=20p t_fall=20p input_load=1f)\n"
    append d ".model dffm d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)\n"
    append d "Aad \[clk_lgc\] \[dclk\] adcl\nAon \[vdd\] \[one\] adcb\n"
    append d "Adst \[dclk\] \[strobe_i\] dacb\nRstb strobe_i strobe 1k\n"
    append d "Aq1 one dclk null null q1 nq1 dffm\nAq2 q1 dclk null null q2 nq2 dffm\nAq3 q2 dclk null null q3 nq3 dffm\nAq4 q3 dclk null null q4 nq4 dffm\n"
    append d "Ada \[q1 q2 q3 q4\] \[a1 a2 a3 a4\] dacb\n"
    # indicator of update u: (a_u - a_{u+1}) / vdd, a_0 = vdd, a_5 = 0
    set ind [list "(1-v(a1)/$vdd)" "(v(a1)-v(a2))/$vdd" "(v(a2)-v(a3))/$vdd" "(v(a3)-v(a4))/$vdd" "v(a4)/$vdd"]
    foreach {nm w0} {td 5 fd 6} {
        for {set b 0} {$b < $w0} {incr b} {
            set terms {}
            for {set u 0} {$u < 5} {incr u} {
                set c [lindex $codes $u [expr {$nm eq "td" ? 0 : 1}]]
                if {($c >> $b) & 1} { lappend terms [lindex $ind $u] }
            }
            if {$terms eq ""} { set terms 0 }
            append d "B$nm$b ${nm}${b}_i 0 V=$vdd*([join $terms +])\nR$nm$b ${nm}${b}_i $nm$b 1k\n"
        }
    }
    set tstop [expr {(2.25 + 2 * $UPD + 4 * $UPD + $N + 2) * $T}]
    set tstep [expr {$T / $STEPS}]
    append d ".option method=trap trtol=1 $SOLVER\n.tran $tstep $tstop 0 $tstep\n"
    append d ".control\nrun\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append d "wrdata carry$F.dat v(ref_in) v(spine_end) v(xp.xreg.tclk) v(alive) v(ref_rx) v(xp.cout) v(xp.fout) v(xp.sel$k) v(xp.sel[expr {$k+1}]) v(xp.f0) v(xp.f1) v(xp.f2) v(xp.f3) v(xp.f4) v(xp.f5)\n.endc\n.end\n"
    set deck($F) $d; set kof($F) $k; set nof($F) $N
}
# the runs, at most JOBS at a time (one thread each)
set queue $FREQS; set running {}
while {[llength $queue] || [llength $running]} {
    while {[llength $queue] && [llength $running] < $JOBS} {
        set F [lindex $queue 0]; set queue [lrange $queue 1 end]
        start carry$F $deck($F); lappend running $F
    }
    after 1000
    set still {}
    foreach F $running { if {![done carry$F]} { lappend still $F } }
    set running $still
}
foreach F $FREQS {
    set T [expr {1e-6 / $F}]
    set k $kof($F); set N $nof($F)
    set w [finish carry$F]
    set t [dict get $w time]
    set h [expr {$vdd / 2}]
    set tr [wave::crossings $t [dict get $w v(ref_in)] $h rise]
    set sr [wave::crossings $t [dict get $w v(spine_end)] $h rise]
    set sf [wave::crossings $t [dict get $w v(spine_end)] $h fall]
    set tk [wave::crossings $t [dict get $w v(xp.xreg.tclk)] $h rise]
    # loads: the first tclk edge of each update (a gap of more than 1.5 T before it)
    set loads {}; set prev -1
    foreach e $tk { if {$prev < 0 || $e - $prev > 1.5 * $T} { lappend loads $e }; set prev $e }
    if {[llength $loads] < 4} { fail "$F MHz: [llength $loads] loads in the run, 4 expected" }
    set loads [lrange $loads 0 3]
    # the spine edge of ref edge j is the j-th (the line starts from rest at
    # the first ref edge); checked below by counting
    set nr [llength $tr]; set ns [llength $sr]
    # evaluate from two periods before the second load (update 1 settled)
    set t_ev [expr {[lindex $loads 1] - 2 * $T}]
    set fmiss 0; set fextra 0; set ffail 0; set fhmin 1e9; set fhmax -1e9; set femax 0
    # intervals between spine-end rising edges in the evaluated span
    set prev ""
    foreach e $sr {
        if {$e < $t_ev} { set prev $e; continue }
        if {$prev ne ""} {
            set n [expr {($e - $prev) / $T}]
            if {$n > 1.5} { incr fmiss [expr {int(round($n)) - 1}] }
            if {$n < 0.5} { incr fextra }
        }
        set prev $e
    }
    # high time of every pulse that starts in the evaluated span and ends in the run
    foreach e $sr {
        if {$e < $t_ev} { continue }
        set f ""
        foreach x $sf { if {$x > $e} { set f $x; break } }
        if {$f eq ""} { break }
        set p [expr {($f - $e) / $T * 100.0}]
        if {$p < $fhmin} { set fhmin $p }
        if {$p > $fhmax} { set fhmax $p }
        if {abs($p - 50.0) > $LIM_PCT} { incr ffail }
    }
    # edge errors: spine edge j launched by ref edge j (valid when no edge is
    # missing or added over the whole run); its code is that of the last load
    # before ref edge j
    if {$fmiss == 0 && $fextra == 0 && $ns <= $nr} {
        set dl {}; set cu {}
        for {set j 0} {$j < $ns} {incr j} {
            set r [lindex $tr $j]
            set u 0
            foreach L $loads { if {$L < $r} { incr u } }
            lappend dl [expr {[lindex $sr $j] - $r}]
            lappend cu $u
        }
        # settled delay of update u: mean of its last three edges
        for {set u 1} {$u <= 4} {incr u} {
            set idx [lsearch -all $cu $u]
            if {[llength $idx] < 5} { fail "$F MHz: update $u has [llength $idx] spine edges" }
            set s 0.0
            foreach i [lrange $idx end-2 end] { set s [expr {$s + [lindex $dl $i]}] }
            set sd($u) [expr {$s / 3.0}]
        }
        set sd(0) ""
        for {set j 0} {$j < $ns} {incr j} {
            set u [lindex $cu $j]
            if {$u < 1 || [lindex $sr $j] < $t_ev} { continue }
            set err [expr {abs([lindex $dl $j] - $sd($u)) / $lsb}]
            if {$err > $femax} { set femax $err }
            if {$err > $LIM_LSB} { incr ffail }
        }
    } else {
        set femax 999
        incr ffail
    }
    # the three loads after update 1 (carry up, fine step, carry down) against their windows: the tap decoder settles
    # before the receiver's next rising edge; the fine bits change after the
    # fine line's output has risen (the falling edge F(n) has left it) and
    # reach the fine line before the coarse output's next rising edge
    # (R(n+1), new tap) enters it
    set rxr [wave::crossings $t [dict get $w v(ref_rx)] $h rise]
    set cor [wave::crossings $t [dict get $w v(xp.cout)] $h rise]
    set for [wave::crossings $t [dict get $w v(xp.fout)] $h rise]
    set selx {}
    foreach sv [list "v(xp.sel$k)" "v(xp.sel[expr {$k+1}])"] { lappend selx {*}[wave::crossings $t [dict get $w $sv] $h rise] {*}[wave::crossings $t [dict get $w $sv] $h fall] }
    set fx {}
    foreach b {0 1 2 3 4 5} { lappend fx [concat [wave::crossings $t [dict get $w v(xp.f$b)] $h rise] [wave::crossings $t [dict get $w v(xp.f$b)] $h fall]] }
    set tapm 1e9; set finem 1e9; set fafter 1e9; set fskew 0
    foreach L [lrange $loads 1 3] lname {up step down} {
        set tapm1 1e9; set finem1 1e9
        set last ""
        foreach e $selx { if {$e > $L - 0.1 * $T && $e < $L + $T / 2 && ($last eq "" || $e > $last)} { set last $e } }
        set nx ""; foreach e $rxr { if {$e > $L} { set nx $e; break } }
        if {$last ne "" && $nx ne ""} { set tapm1 [expr {$nx - $last}]; set tapm [expr {min($tapm, $tapm1)}] }
        set fo ""; foreach e $for { if {$e > $L} { set fo $e; break } }
        set co ""; foreach e $cor { if {$fo ne "" && $e > $fo} { set co $e; break } }
        set first ""; set lastf ""
        foreach c $fx { foreach e $c { if {$e > $L - 0.1 * $T && $e < $L + 2 * $T} {
            if {$first eq "" || $e < $first} { set first $e }
            if {$lastf eq "" || $e > $lastf} { set lastf $e } } } }
        if {$first ne "" && $fo ne "" && $co ne ""} {
            set finem1 [expr {$co - $lastf}]
            set finem [expr {min($finem, $finem1)}]
            set fafter [expr {min($fafter, $first - $fo)}]
            set fskew [expr {max($fskew, $lastf - $first)}]
        }
        if {$lname ne "step"} {
            puts "tap_margin_ps_${lname}_$F = [format %.1f [expr {$tapm1 * 1e12}]]"
            puts "fine_margin_ps_${lname}_$F = [format %.1f [expr {$finem1 * 1e12}]]"
        }
    }
    puts "tap_margin_ps_$F = [format %.1f [expr {$tapm * 1e12}]]"
    puts "fine_margin_ps_$F = [format %.1f [expr {$finem * 1e12}]]"
    puts "fine_after_edge_ps_$F = [format %.1f [expr {$fafter * 1e12}]]"
    puts "fine_skew_ps_$F = [format %.1f [expr {$fskew * 1e12}]]"
    incr ffail [expr {$fmiss + $fextra}]
    set tag [format %d $F]
    puts "k_$tag = $k"
    puts "n_periods_$tag = $N"
    puts "high_min_pct_$tag = [format %.2f $fhmin]"
    puts "high_max_pct_$tag = [format %.2f $fhmax]"
    puts "edge_err_max_lsb_$tag = [format %.3f $femax]"
    puts "failures_$tag = $ffail"
    # alive: edges of the line's /16 over the run
    set al [wave::crossings $t [dict get $w v(alive)] $h rise]
    puts "alive_edges_$tag = [llength $al]"
    foreach u {1 2 3 4} { puts "delay_u${u}_ns_$tag = [format %.4f [expr {$sd($u) * 1e9}]]" }
    if {$fhmin < $hmin} { set hmin $fhmin }
    if {$fhmax > $hmax} { set hmax $fhmax }
    if {$femax > $emax} { set emax $femax }
    incr miss $fmiss; incr extra $fextra; incr all_fail $ffail
}
puts "high_min_pct = [format %.2f $hmin]"
puts "high_max_pct = [format %.2f $hmax]"
puts "pulses_missing = $miss"
puts "pulses_extra = $extra"
puts "edge_err_max_lsb = [format %.3f $emax]"
puts "tapdec_standin = $standin"
puts "carry.failures = $all_fail"
puts "core_seconds = $core"
puts "bench_seconds = [expr {[clock seconds] - $t_start}]"
exit 0
