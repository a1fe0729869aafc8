#!/usr/bin/env tclsh
# Detector mismatch bench
#
# Sign-off runs it once a mismatch sample ($SIGNOFF_HEADER carries the
# seed). At design time:
#   tclsh benches/detector.tcl -corner tt -seed 1 [-tmax 5e-12] [-nsettle 8]
# (-seed 0: no mismatch.)
# (-tmax and -nsettle check the bench's own time step and lock-mode periods.)
source [file join [file dirname [info script]] lib corners.tcl]
source [file join [file dirname [info script]] lib wave.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]

# SPICE levels above the leaf cells, from the project's root
set LEVELS {spice/detector.sp}
set CELLS {rx detector_front detector_core dac8}

set FREF 800e6
set EDGE 60e-12        ;# 10-90 % edge of the ideal drive into fb's inverter
set REF_LAG 47e-12     ;# ref_in's crossing after T: the drive skew of its former inverter, -8 ps at tt
set NPER 8             ;# periods a trim step: one update of the logic
set NSETTLE 8          ;# lock-mode periods a bisection step, the decision read after the last
set SPAN 32e-12        ;# bisection over -SPAN .. +SPAN of skew
set BISECT 8           ;# bisection steps (0.25 ps)
set TMAX 5e-12         ;# maximum time step

# Arguments and environment
array set opt [list -corner tt -seed 1 -tmax $TMAX -nsettle $NSETTLE]
array set opt $argv
set TMAX $opt(-tmax)
set NSETTLE $opt(-nsettle)
if {![corners::from_signoff]} {
    set corner $opt(-corner)
    set dir [file join $root build detector ${corner}_$opt(-seed)_${TMAX}_$NSETTLE]
    # Turn the kit's mismatch on (the design-time header has it off); seed 0 leaves it off.
    set header [corners::header $corner [expr {max(1, $opt(-seed))}]]
    if {$opt(-seed) > 0} { set header [string map {MC_MM_SWITCH=0 MC_MM_SWITCH=1} $header] }
    set cells ""
    foreach c $CELLS {
        if {[catch {corners::netlist $root $c} f]} { puts stderr "detector bench: $f"; exit 1 }
        append cells ".include $f\n"
    }
    set vdd [corners::get $corner vdd]
}
foreach level $LEVELS { append cells ".include $root/$level\n" }
file mkdir $dir
proc fail {msg} { puts stderr "detector bench: $msg"; exit 1 }

set T [expr {1.0 / $FREF}]
set tr [expr {$EDGE / 0.8}]

# Write the deck
# ref_in is driven by the board's reference driver (spice/refdrv.sp) and fb
# by a kit inverter from an ideal pulse, so the ports see real edges under
# the detector's load. fb's pulse is ref's delayed by the parameter skew,
# and the skew is read back at the ports.
set d "* detector residual after trim, one mismatch sample\n$header$cells"
append d ".param skew=0 trimv=1 code=128\n"
append d "Vdd vdd 0 $vdd\nVdut vddd 0 $vdd\n"
append d ".include $root/spice/refdrv.sp\nXref ref_in refdrv period=$T vsup=$vdd cross=[expr {$T + $REF_LAG}]\n"
append d "Vfbs fbs 0 pulse($vdd 0 {[expr {$T - $tr / 2}] + skew} $tr $tr [expr {$T / 2 - $tr}] $T)\n"
# pfet / nfet widths set the port's 10-90 % edge near 60 ps at tt
foreach {name in out wp wn} {f fbs fb 5.5 2.75} {
    append d "XP$name $out $in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=$wp nf=2\n"
    append d "XN$name $out $in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=$wn nf=2\n"
}
# the core's other loads on ref_rx (coarse line input, div8), as in the lock bench
append d "Xrx ref_in ref_rx vdd 0 rx\nCrx ref_rx 0 43f\n"
append d "Vtrim trim 0 {trimv*$vdd}\nVpol pol 0 0\n"
for {set b 7} {$b >= 0} {incr b -1} {
    append d "Vc$b c$b 0 {$vdd*(floor(code/[expr {1 << $b}])-2*floor(code/[expr {2 << $b}]))}\n"
}
append d "Xdac c7 c6 c5 c4 c3 c2 c1 c0 vth vdd 0 dac8\n"
append d "Vmons vmons 0 [expr {$vdd / 2}]\nRmon vmons vmon 100k\n"
append d "Xdet ref_rx ref_in fb trim pol vth vmon sign mon_sign vddd 0 detector\n"
append d ".option method=trap\n"

# Trim: successive approximation on dac8's code, MSB first, a fresh run of
# NPER periods a step from the operating point at the trial code. A step
# keeps its bit when sign = 1 (the held voltage above vth).
set half [expr {$vdd / 2}]
set tstop [expr {($NPER + 0.95) * $T}]
set tsign [expr {$tstop - 5e-12}]
append d ".control\nset noaskquit\nalterparam trimv = 1\nset code = 0\n"
append d "foreach w 128 64 32 16 8 4 2 1\n"
append d "  let x0 = \$code + \$w\n  set trial = \"\$&x0\"\n  alterparam code = \$trial\n  reset\n"
append d "  tran 1p $tstop 0 $TMAX\n"
append d "  meas tran sg find v(sign) at=$tsign\n"
append d "  if sg > $half\n    set code = \"\$trial\"\n  end\n"
append d "  echo trim step \$w code \$trial sign \$&sg\n  destroy all\nend\n"
append d "let trim_code = \$code\nprint trim_code\n"

# Offset: lock mode with the trimmed code, bisection on the skew, a fresh
# run of NSETTLE periods a step from the operating point at the trial skew
# (one run with stops and resumes skipped a stop now and then and restarted
# from time 0: detector notes, failure 18).
set tlock [expr {($NSETTLE + 0.95) * $T}]
append d "alterparam code = \$code\nalterparam trimv = 0\n"
append d "set lo = [expr {-$SPAN}]\nset hi = $SPAN\nset mid = 0\n"
append d "foreach n 1 2 3 4 5 6 7 8\n"
append d "  alterparam skew = \$mid\n  reset\n  tran 1p $tlock 0 $TMAX\n"
append d "  meas tran sg find v(sign) at=[expr {$tlock - 5e-12}]\n"
append d "  if sg > $half\n    set hi = \"\$mid\"\n  else\n    set lo = \"\$mid\"\n  end\n"
append d "  echo bisect step \$n skew \$mid sign \$&sg\n"
append d "  set last = \"\$mid\"\n  let x0 = (\$lo + \$hi) / 2\n  set mid = \"\$&x0\"\n"
append d "  if \$n < $BISECT\n    destroy all\n  end\nend\n"
append d "echo bracket \$lo \$hi\nrusage all\n"
append d "set wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
append d "wrdata detector.dat v(ref_in) v(fb) v(sign) v(vth)\n.endc\n.end\n"

set fh [open $dir/detector.sp w]; puts -nonewline $fh $d; close $fh

# Run it
puts "detector bench: corner $corner, [llength $CELLS] cells, trim and bisection in one ngspice run"
set t0 [clock milliseconds]
set here [pwd]; cd $dir
catch {exec bash -c "ngspice -b detector.sp -o detector.log; times" 2>@1} out
cd $here
set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
set cpu 0.0
foreach {- m s} [regexp -all -inline {(\d+)m([\d.]+)s} [lindex [split [string trim $out] \n] end]] {
    set cpu [expr {$cpu + 60 * $m + $s}]
}

# Check the log
set fh [open $dir/detector.log]; set log [read $fh]; close $fh
set nsteps [regexp -all -line {^bisect step } $log]
if {$nsteps != $BISECT} { fail "$nsteps bisection steps where the deck asks for $BISECT (see $dir/detector.log)" }
foreach line [split $log \n] {
    if {[regexp -nocase {error|timestep too small|cannot open shared library} $line] && ![regexp -nocase {warning} $line]} {
        fail "$line (see $dir/detector.log)"
    }
}
if {![file exists $dir/detector.dat]} { fail "no waveform written (see $dir/detector.log)" }

# Read the trim and the bisection
if {![regexp -line {^trim_code = (\S+)} $log -> code]} { fail "no trim code (see $dir/detector.log)" }
set code [expr {int(round($code))}]
foreach line [split $log \n] { if {[string match "trim step*" $line] || [string match "bisect step*" $line]} { puts "  $line" } }
if {![regexp -line {^bracket (\S+) (\S+)} $log -> lo hi]} { fail "no bisection bracket (see $dir/detector.log)" }
if {$code <= 0 || $code >= 255} { fail "trim code $code is on dac8's rail" }
if {$lo <= -$SPAN || $hi >= $SPAN} { fail "the flip lies outside the bisection's +-[expr {$SPAN * 1e12}] ps" }

# Port skew at the last step
# The port drivers differ under mismatch, so the skew is read at ref_in and
# fb (VDD/2, the last rising edges) and the drive's own skew is added.
set w [wave::read $dir/detector.dat]
set t [dict get $w time]
set rr [wave::crossings $t [dict get $w v(ref_in)] [expr {$vdd / 2}] rise]
set rf [wave::crossings $t [dict get $w v(fb)] [expr {$vdd / 2}] rise]
set nedge $NSETTLE
if {[llength $rr] != $nedge || [llength $rf] != $nedge} { fail "[llength $rr] ref_in and [llength $rf] fb edges where $nedge were driven" }
regexp -line "^bisect step $BISECT skew (\\S+)" $log -> last
set port [expr {[lindex $rf end] - [lindex $rr end]}]
set drive [expr {$port - $last}]
set residual [expr {($lo + $hi) / 2 + $drive}]

# Edges at the ports
proc edge {t y lo hi} {
    set a [lindex [wave::crossings $t $y $lo rise] end]
    set b [lindex [wave::crossings $t $y $hi rise] end]
    return [expr {($b - $a) * 1e12}]
}
set e10 [expr {0.1 * $vdd}]; set e90 [expr {0.9 * $vdd}]

puts "trim_code = $code"
puts [format "ref_in_edge_ps = %.1f" [edge $t [dict get $w v(ref_in)] $e10 $e90]]
puts [format "fb_edge_ps = %.1f" [edge $t [dict get $w v(fb)] $e10 $e90]]
puts [format "drive_skew_ps = %.3f" [expr {$drive * 1e12}]]
puts [format "residual_ps = %.3f" [expr {$residual * 1e12}]]
puts [format "sim_seconds = %.1f" $seconds]
puts [format "cpu_seconds = %.1f" $cpu]
