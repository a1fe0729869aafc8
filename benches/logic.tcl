#!/usr/bin/env tclsh
# Logic bench of the Harnix controller (specification row `logic`):
#   tclsh benches/logic.tcl          (or `make logic-bench`)
# 1. RTL: rtl/tb/harnix_ctrl_tb.sv on rtl/harnix_ctrl.sv, Verilator --binary;
#    rtl/tb/harnix_cosim_tb.sv on the d_cosim wrapper (counted with the RTL).
# 2. Yosys: harnix_ctrl onto sky130_fd_sc_hd (tt liberty), netlist and cell count.
# 3. Netlist: the same bench on the netlist, Icarus with the kit's functional
#    cell models (flops with a 1 ns unit delay).
# Prints `name = number`: rtl_failures, netlist_failures, failures (their
# sum, with interface_failures: the lines' code ports in the logic's bit
# order, read from the cells' netlists), checks, cells, area_um2, the lock
# time (lock_updates_max) and the latency-1 limit cycle of DR1
# (lat1_pp_codes, printed, not judged). A build or a run that does not finish
# with its own `failures` line counts as a failure and the script exits 1; a
# netlist run whose check count or trace hash (every output at every update)
# differs from the RTL's (the bench drives both from one fixed-seed sequence
# of updates) counts as a netlist failure. Failed checks alone leave the exit
# status 0: they are the row's figure (signoff reads no figure from a bench
# that exits 1, and the planted fault logic_search_falling went uncaught so
# in the CI test run of commit 74bc937). Each simulation is stopped after 240 s
# (a run that does not finish counts as failures).
# Works in $SIGNOFF_DIR when signoff runs it, else in build/logic.

set root [file dirname [file dirname [file normalize [info script]]]]
set t_start [clock seconds]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic]
}
file mkdir $work
set ::env(TMPDIR) /tmp               ;# Yosys' abc writes its temporaries there

set rtl   [file join $root rtl harnix_ctrl.sv]
set tb    [file join $root rtl tb harnix_ctrl_tb.sv]
set kit   [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set lib   [file join $kit lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set cellv [list [file join $kit verilog primitives.v] [file join $kit verilog sky130_fd_sc_hd.v]]

# A failed check is counted in the failures it prints (the row judges them;
# a planted fault must show there); a build or run that cannot finish, or a
# missing file, makes the bench exit 1 (a check that can't run fails).
set bad 0
proc fail {msg} { puts stderr "logic bench: $msg" }
proc broken {msg} { global bad; puts stderr "logic bench: $msg"; set bad 1 }

# Runs a command with its output to a log; returns 1 when it succeeded.
proc run {log args} {
    if {[catch {exec {*}$args > $log 2>@1} err]} {
        broken "[lindex $args 0] failed, see $log"
        return 0
    }
    return 1
}

# Reads `name = number` lines of a bench log into a dict.
proc figures {log} {
    set d [dict create]
    if {![file exists $log]} { return $d }
    set fh [open $log]; set text [read $fh]; close $fh
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> k v]} {
            dict set d $k $v
        }
        if {[regexp {^FAIL } $line] && [incr ::shown] <= 10} { puts stderr $line }
    }
    return $d
}
set ::shown 0

# A bench run counts when it printed failures and a plausible number of checks.
proc judged {name d {min_checks 1000}} {
    if {![dict exists $d failures] || ![dict exists $d checks] || [dict get $d checks] < $min_checks} {
        broken "$name run did not finish with its failures line"
        return 1
    }
    return [dict get $d failures]
}

# ---- 1. RTL, Verilator
set dr [file join $work rtl]
file delete -force $dr; file mkdir $dr
set rtl_ok 0
if {[run $dr/build.log verilator --binary --timing -j 2 --top-module harnix_ctrl_tb \
         --Mdir $dr/obj -o tb $tb $rtl]} {
    set rtl_ok [run $dr/run.log timeout 240 $dr/obj/tb]
}
set drtl [figures $dr/run.log]
set rtl_failures [expr {$rtl_ok ? [judged rtl $drtl] : 1}]

# ---- 1b. the d_cosim wrapper (rtl/harnix_cosim.v): configuration writes,
# output order, mon_req; RTL only, counted in rtl_failures
set wtb [file join $root rtl tb harnix_cosim_tb.sv]
set wok 0
if {[run $dr/wbuild.log verilator --binary --timing -j 2 --top-module harnix_cosim_tb \
         --Mdir $dr/wobj -o tb $wtb [file join $root rtl harnix_cosim.v] $rtl]} {
    set wok [run $dr/wrun.log timeout 60 $dr/wobj/tb]
}
set dw [figures $dr/wrun.log]
set wrapper_failures [expr {$wok ? [judged wrapper $dw 100] : 1}]
incr rtl_failures $wrapper_failures

# ---- 2. Yosys onto sky130_fd_sc_hd
set dn [file join $work net]
file delete -force $dn; file mkdir $dn
set net [file join $dn harnix_ctrl_net.v]
set dont {-dont_use *lpflow* -dont_use *probe*}
set script [join [list \
    "read_liberty -lib $lib" \
    "read_slang $rtl --top harnix_ctrl" \
    "synth -top harnix_ctrl -flatten" \
    "dfflibmap -liberty $lib $dont" \
    "abc -liberty $lib $dont" \
    "opt_clean -purge" \
    "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO" \
    "opt_clean -purge" \
    "check -assert" \
    "tee -o $dn/stat.txt stat -liberty $lib" \
    "write_verilog -noattr -noexpr $net"] "; "]
set syn_ok [run $dn/yosys.log yosys -q -p $script]
set cells -1; set area -1
if {$syn_ok} {
    set fh [open $dn/stat.txt]; set stat [read $fh]; close $fh
    # "      226  1699.13 cells" (the area column may be in E notation)
    regexp -line {^\s*(\d+)\s+[-+0-9.eE]+\s+cells\s*$} $stat -> cells
    regexp {Chip area for module '\\harnix_ctrl':\s*([-+0-9.eE]+)} $stat -> area
    if {$cells <= 0} { broken "no cell count in $dn/stat.txt"; set syn_ok 0 }
}

# ---- 3. Netlist, Icarus with the kit's functional models
set net_ok 0
if {$syn_ok} {
    if {[run $dn/iverilog.log iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 \
             -s harnix_ctrl_tb -o $dn/tb.vvp $tb $net {*}$cellv]} {
        set net_ok [run $dn/run.log timeout 240 vvp -n $dn/tb.vvp]
    }
}
set dnet [figures $dn/run.log]
set net_failures [expr {$net_ok ? [judged netlist $dnet] : 1}]

if {$rtl_ok && $net_ok && [dict exists $drtl checks] && [dict exists $dnet checks]
    && [dict get $drtl checks] != [dict get $dnet checks]} {
    fail "netlist ran [dict get $dnet checks] checks, RTL [dict get $drtl checks]: not the same sequence"
    incr net_failures
} elseif {$rtl_ok && $net_ok && (![dict exists $drtl trace_hash] || ![dict exists $dnet trace_hash]
          || [dict get $drtl trace_hash] != [dict get $dnet trace_hash])} {
    fail "netlist outputs differ from the RTL's (trace_hash)"
    incr net_failures
}

# ---- 4. Interface: the codes leave the logic MSB first (rtl/harnix_cosim.v,
# spice/harnix_core.sp); the cells they drive must take them in that order.
# Checked on the cells' netlists ($SIGNOFF_NETLIST under signoff): the
# coarse line's sel and the fine line's f; the tap decoder's tap[4:0] when
# its netlist exists (architecture, "Blocks": tapdec tap[4:0] sel[31:0]; since
# release 2 part 4 tap[4:0] tapn[4:0] sel[31:0], the complement from the register).
if {[info exists ::env(SIGNOFF_NETLIST)]} {
    set nets [list $::env(SIGNOFF_NETLIST)]
} else {
    set nets [list [file join $root build sch coarse_line.spice] [file join $root build sch fine_line.spice]]
}
set text ""
foreach f $nets {
    if {[catch {open $f} fh]} { broken "no netlist $f"; continue }
    append text [read $fh]; close $fh
}
# SPICE continuation lines ("+" at the start) joined: xschem wraps a long
# .subckt line, signoff's netlist does not.
regsub -all {\n\+} $text " " text
set tdn [file join $root build sch tapdec.spice]
if {![info exists ::env(SIGNOFF_NETLIST)] && [file exists $tdn]} {
    set fh [open $tdn]; append text [read $fh]; close $fh
    regsub -all {\n\+} $text " " text
}
set iface_failures 0
if {[regexp -line {^\.subckt tapdec (.*)$} $text -> ports]} {
    set want {}
    for {set i 4} {$i >= 0} {incr i -1} { lappend want "tap\[$i\]" }
    for {set i 4} {$i >= 0} {incr i -1} { lappend want "tapn\[$i\]" }
    for {set i 31} {$i >= 0} {incr i -1} { lappend want "sel\[$i\]" }
    lappend want vdd vss
    if {[string map {\\ ""} [join $want]] ne [join [regexp -all -inline {\S+} $ports]]} {
        fail "tapdec ports '$ports' are not in the logic's order"; incr iface_failures
    }
}
foreach {cell bus n} {coarse_line sel 32 fine_line f 6} {
    set want [list in]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} { lappend want "$bus\[$i\]" }
    lappend want out vdd vss
    if {![regexp -line "^\\.subckt $cell (.*)$" $text -> ports]} {
        fail "no .subckt $cell in the netlist"; incr iface_failures; continue
    }
    if {[string map {\\ ""} [join $want]] ne [join [regexp -all -inline {\S+} $ports]]} {
        fail "$cell ports '$ports' are not in the logic's order"; incr iface_failures
    }
}

puts "wrapper_failures = $wrapper_failures"
puts "rtl_failures = $rtl_failures"
puts "netlist_failures = $net_failures"
puts "interface_failures = $iface_failures"
puts "failures = [expr {$rtl_failures + $net_failures + $iface_failures}]"
if {[dict exists $drtl checks]} { puts "checks = [dict get $drtl checks]" }
if {[dict exists $drtl updates]} { puts "updates = [dict get $drtl updates]" }
foreach k {lock_updates_max search_updates_max monitor_updates c_cases c_neighbours_measured
           c_flagged carry_edges_measured carry_edges_estimated carry_edge_estimated_max_lsb
           carry_edges_corrected} {
    if {[dict exists $drtl $k]} { puts "$k = [dict get $drtl $k]" }
}
if {[dict exists $drtl lat1_pp_codes]} { puts "lat1_pp_codes = [dict get $drtl lat1_pp_codes]" }
if {[dict exists $drtl lat1_sign_run_max]} { puts "lat1_sign_run_max = [dict get $drtl lat1_sign_run_max]" }
if {$syn_ok} { puts "cells = $cells"; puts "area_um2 = $area" }
# wall time of this run (reported in the README, judged by no row)
puts "bench_seconds = [expr {[clock seconds] - $t_start}]"
exit $bad
