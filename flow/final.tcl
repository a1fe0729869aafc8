# Final timing and power of the routed harnix_ctrl

# Read the settings from benches/flow.tcl: FLOW_PART is timing (slow and
# fast) or power (typical)
set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set part $::env(FLOW_PART)
set kit_lib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
file mkdir $reports

# Power is computed in a session of its own with the typical Liberty alone,
# because with three corners loaded report_power took the leakage of another
# corner.
if {$part eq "timing"} {
    set corners {slow fast}
    set libs [dict create slow sky130_fd_sc_hd__ss_100C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib]
} elseif {$part eq "power"} {
    set corners {typical}
    set libs [dict create typical sky130_fd_sc_hd__tt_025C_1v80.lib]
} else {
    error "FLOW_PART '$part': timing or power"
}
define_corners {*}$corners
foreach corner $corners {
    read_liberty -corner $corner $kit_lib/[dict get $libs $corner]
}

# Routed design and its extracted parasitics
read_db $results/6_final.odb
foreach corner $corners {
    read_spef -corner $corner $results/6_final.spef
}
read_sdc [file join $::env(HARNIX_ROOT) flow harnix_ctrl.sdc]
set_propagated_clock [all_clocks]

if {$part eq "timing"} {
    # Worst setup and hold path of every group at each corner
    foreach corner $corners {
        report_checks -path_delay min_max -corner $corner -group_path_count 1 \
            -format full_clock_expanded -digits 4 > $reports/timing_$corner.rpt
    }
    check_setup -verbose > $reports/check_setup.rpt

    # Count cells (fill, tap and decap cells apart) and their area
    set cells 0
    set area 0.0
    set block [ord::get_db_block]
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[regexp {__(fill|tapvpwrvgnd|decap)_} [$master getName]]} { continue }
        incr cells
        set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
    }
    set die [$block getDieArea]
    set fh [open $reports/design.rpt w]
    puts $fh "cells = $cells"
    puts $fh "cell_area_um2 = [format %.1f $area]"
    puts $fh "die_area_um2 = [format %.1f [expr {[ord::dbu_to_microns [$die dx]] * [ord::dbu_to_microns [$die dy]]}]]"
    close $fh
} else {
    # Set the activity: sign and alive change once an update at lock, the
    # other inputs at OpenSTA's default of 0.1; register outputs are propagated
    set_power_activity -input -activity 0.1
    set_power_activity -input_ports [get_ports {sign alive}] -activity 1.0
    report_power -digits 6 > $reports/power_typical.rpt
}
