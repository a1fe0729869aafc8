#!/usr/bin/env tclsh
# Detector core bench
#
# Sign-off runs it once a corner (signoff/detector_core.toml). At design time:
#   tclsh benches/detector_core.tcl -corner tt [-sch 1]
# (the extracted core, or its schematic with -sch 1)
source [file join [file dirname [info script]] lib corners.tcl]
source [file join [file dirname [info script]] lib wave.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]

set FREF 800e6
set EDGE 40e-12        ;# 10-90 % edge of the ideal drives into the port inverters
set START 0.2e-9       ;# ramp start (chg_b falling) after each period's start
set QLEAD 120e-12      ;# qdrv falls this long before the hold edge (replica ramp and IG1)
set SALAG 50e-12       ;# saclk rises this long after the hold edge (IG2, IC1, IC2)
set SARST 60e-12       ;# saclk falls and rst rises this long after qdrv rises
set COARSE {40 60 80 100 120 140 160 180 200 220 240 260 280 300 340 380 420}   ;# ramp times (ps)
set FINE_SPAN 10       ;# fine sweep: the crossing +- this many ps
set FINE_STEP 1        ;# in steps of this many ps
set WARMUP 2           ;# periods before the first read ramp, at the first ramp time
set TMAX 2e-12         ;# maximum time step
set DAC_R 13.3e3       ;# dac8's output resistance, into vth and vmon

# Arguments and environment
proc fail {msg} { puts stderr "detector core bench: $msg"; exit 1 }
array set opt {-corner tt -sch 0}
array set opt $argv
if {![corners::from_signoff]} {
    set corner $opt(-corner)
    set dir [file join $root build detector_core $corner]
    set header [corners::header $corner]
    set net $root/build/sch/detector_core.spice
    if {!$opt(-sch) && [catch {corners::netlist $root detector_core} net]} { fail $net }
    if {![file exists $net]} { fail "missing $net (make netlist)" }
    set cells ".include $net\n"
    set vdd [corners::get $corner vdd]
}
file mkdir $dir

set T [expr {1.0 / $FREF}]
set half [expr {$vdd / 2}]

# PWL text of a drive that starts at level v0 and toggles at each time in
# times, with a linear edge of EDGE / 0.8 centred on it
proc pwl {v0 times} {
    global EDGE vdd
    set tr [expr {$EDGE / 0.8}]
    set v $v0
    set pts [list 0 $v]
    foreach t $times {
        set nv [expr {$vdd - $v}]
        lappend pts [format %.6e [expr {$t - $tr / 2}]] $v [format %.6e [expr {$t + $tr / 2}]] $nv
        set v $nv
    }
    return "pwl([join $pts])"
}

# The drives' edges, one ramp time a period. The inverters between the
# sources and the ports invert them, so each source starts at the port's
# complement.
proc edges {ramps} {
    global T START QLEAD SALAG SARST
    set chg {}; set rst {}; set qdrv {}; set saclk {}
    set k 0
    foreach r $ramps {
        set ts [expr {$k * $T + $START}]
        set th [expr {$ts + $r}]
        set tq [expr {$th - $QLEAD + $T / 2}]
        lappend chg $ts $th
        lappend rst $ts [expr {max($ts + $T / 2, $tq + $SARST)}]
        lappend qdrv [expr {$th - $QLEAD}] $tq
        lappend saclk [expr {$th + $SALAG}] [expr {$tq + $SARST}]
        incr k
    }
    return [list $chg $rst $qdrv $saclk]
}

# The deck: the core alone, its clocks from kit inverters sized like the
# front's gates that drive them, and IG1's gate on qramp
proc deck {name ramps} {
    global header cells vdd T TMAX DAC_R half
    lassign [edges $ramps] chg rst qdrv saclk
    set d "* detector core: held ramp at SA1's decision ($name)\n$header$cells"
    append d ".option num_threads=1\nVdd vdd 0 $vdd\nVdut vddd 0 $vdd\n"
    append d "Vchg chg_i 0 [pwl 0 $chg]\n"
    append d "Vrst rst_i 0 [pwl 0 $rst]\n"
    append d "Vqdrv qdrv_i 0 [pwl 0 $qdrv]\n"
    append d "Vsaclk saclk_i 0 [pwl $vdd $saclk]\n"
    # CHG's pull-up and its two-NMOS stack; RST's two-PMOS stack; IQ; IC2
    foreach {port wp wn} {chg_b 6 1.5 rst 1 1 qdrv 2 1 saclk 10 2} {
        set in [lindex [split $port _] 0]_i
        append d "XP$port $port $in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=$wp nf=1\n"
        append d "XN$port $port $in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=$wn nf=1\n"
    }
    append d "XPg gn qramp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.4 nf=1\n"
    append d "XNg gn qramp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.2 nf=1\n"
    append d "Vths vths 0 $half\nRth vths vth $DAC_R\nVmons vmons 0 $half\nRmon vmons vmon $DAC_R\n"
    append d "Xc chg_b rst qdrv qramp saclk vth vmon sign mon_sign vddd 0 detector_core\n"
    set tstop [expr {[llength $ramps] * $T}]
    append d ".option method=trap\n.tran $TMAX $tstop 0 $TMAX\n"
    append d ".control\nrun\nrusage all\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
    append d "wrdata $name.dat v(saclk) v(xc.hold) v(sign) v(vth) i(vdut)\n.endc\n.end\n"
    return $d
}

# Runs one deck; returns the held voltage, vth (both 5 ps before saclk
# rises) and SA1's sign for each ramp after the warm-up, and adds ngspice's
# CPU time to cpu
set cpu 0.0
proc run {name ramps} {
    global dir vdd half T WARMUP cpu
    set fh [open $dir/$name.sp w]; puts -nonewline $fh [deck $name $ramps]; close $fh
    set here [pwd]; cd $dir
    catch {exec bash -c "ngspice -b $name.sp -o $name.log; times" 2>@1} out
    cd $here
    foreach {- m s} [regexp -all -inline {(\d+)m([\d.]+)s} [lindex [split [string trim $out] \n] end]] {
        set cpu [expr {$cpu + 60 * $m + $s}]
    }
    set fh [open $dir/$name.log]; set log [read $fh]; close $fh
    foreach line [split $log \n] {
        if {[regexp -nocase {error|timestep too small} $line] && ![regexp -nocase {warning} $line]} {
            fail "$line (see $dir/$name.log)"
        }
    }
    if {![file exists $dir/$name.dat]} { fail "no waveform written (see $dir/$name.log)" }
    set w [wave::read $dir/$name.dat]
    set t [dict get $w time]
    set sa [wave::crossings $t [dict get $w v(saclk)] $half rise]
    if {[llength $sa] != [llength $ramps]} { fail "$name: [llength $sa] saclk edges for [llength $ramps] ramps" }
    set out {}
    set k 0
    foreach r $ramps tsa $sa {
        if {$k >= $WARMUP} {
            set vh [wave::at $t [dict get $w v(xc.hold)] [expr {$tsa - 5e-12}]]
            set vt [wave::at $t [dict get $w v(vth)] [expr {$tsa - 5e-12}]]
            set sg [expr {[wave::at $t [dict get $w v(sign)] [expr {$tsa + $T / 3}]] > $half}]
            lappend out [list $r $vh $vt $sg]
        }
        incr k
    }
    return $out
}

# Ramp time (ps) where the held voltage crosses vth, by linear
# interpolation. vth is read at the decision too: SA1's kickback at each
# precharge leaves it some 25 mV above its source at tt, which dac8's
# 13.3 kohm does not restore within a period.
proc crossing {rows} {
    foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
        lassign $a ra ha ta; lassign $b rb hb tb
        set da [expr {$ha - $ta}]; set db [expr {$hb - $tb}]
        if {$da * $db <= 0 && $da != $db} {
            return [expr {$ra + $da * ($rb - $ra) / ($da - $db)}]
        }
    }
    return ""
}

puts "detector core bench: corner $corner, vdd $vdd, vth $half V"

# Coarse sweep of the ramp time
set ramps {}
for {set k 0} {$k < $WARMUP} {incr k} { lappend ramps [expr {[lindex $COARSE 0] * 1e-12}] }
foreach r $COARSE { lappend ramps [expr {$r * 1e-12}] }
set rows {}
foreach row [run coarse $ramps] {
    lassign $row r vh vt sg
    lappend rows [list [expr {$r * 1e12}] $vh $vt $sg]
    puts [format "  coarse ramp %5.1f ps  V_hold %.4f V  vth %.4f V  sign %d" [expr {$r * 1e12}] $vh $vt $sg]
}
set x [crossing $rows]
if {$x eq ""} { fail "the held voltage does not cross vth over ramp times $COARSE ps" }

# Fine sweep about the crossing, rising then falling, so SA1's decision is
# read coming from either side
set fine {}
for {set r [expr {-$FINE_SPAN}]} {$r <= $FINE_SPAN} {incr r $FINE_STEP} { lappend fine [expr {round($x) + $r}] }
set ramps {}
for {set k 0} {$k < $WARMUP} {incr k} { lappend ramps [expr {[lindex $fine 0] * 1e-12}] }
foreach r [concat $fine [lreverse $fine]] { lappend ramps [expr {$r * 1e-12}] }
set up {}; set down {}
set n [llength $fine]
set k 0
foreach row [run fine $ramps] {
    lassign $row r vh vt sg
    set row [list [expr {$r * 1e12}] $vh $vt $sg]
    if {$k < $n} { lappend up $row } else { lappend down $row }
    puts [format "  fine %s ramp %5.1f ps  V_hold %.4f V  vth %.4f V  sign %d" [expr {$k < $n ? "up  " : "down"}] [expr {$r * 1e12}] $vh $vt $sg]
    incr k
}
set cross [crossing $up]
if {$cross eq ""} { fail "the held voltage does not cross vth in the fine sweep" }

# SA1's decision: between the last 0 and the first 1 coming up, and between
# the last 1 and the first 0 going down; the flip is their mean and their
# distance SA1's hysteresis
set up_flip ""; set down_flip ""
foreach row $up { if {[lindex $row 3] && $up_flip eq ""} { set up_flip [expr {[lindex $row 0] - $FINE_STEP / 2.0}] } }
foreach row $down { if {[lindex $row 3]} { set down_flip [expr {[lindex $row 0] - $FINE_STEP / 2.0}] } }
if {$up_flip eq "" || $down_flip eq ""} { fail "SA1 does not decide 1 within +-$FINE_SPAN ps of the crossing" }
if {[lindex $up 0 3] || [lindex $down end 3]} { fail "SA1 does not decide 0 within +-$FINE_SPAN ps of the crossing" }
set flip [expr {($up_flip + $down_flip) / 2}]

# K: least-squares slope of the held voltage over the rising sweep's ramps
# within 2.5 ps of the flip; SA1's offset is V_hold less vth there
set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0; set sd 0.0; set m 0
foreach row $up {
    lassign $row r vh vt
    if {abs($r - $flip) > 2.5} { continue }
    set sx [expr {$sx + $r}]; set sy [expr {$sy + $vh}]
    set sxx [expr {$sxx + $r * $r}]; set sxy [expr {$sxy + $r * $vh}]
    set sd [expr {$sd + $vh - $vt}]
    incr m
}
if {$m < 3} { fail "$m fine points within 2.5 ps of SA1's flip" }
set slope [expr {($m * $sxy - $sx * $sy) / ($m * $sxx - $sx * $sx)}]
set k_mv_ps [expr {$slope * 1e3}]
set offset_mv [expr {($sd / $m + $slope * ($flip - $sx / $m)) * 1e3}]

puts [format "k_mv_ps = %.4f" $k_mv_ps]
puts [format "flip_ramp_ps = %.2f" $flip]
puts [format "vth_cross_ramp_ps = %.2f" $cross]
puts [format "sa1_offset_mv = %.2f" $offset_mv]
puts [format "sa1_hysteresis_ps = %.1f" [expr {$up_flip - $down_flip}]]
puts [format "cpu_seconds = %.1f" $cpu]
