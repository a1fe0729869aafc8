# Corner table of the specification (section "Corners") and the model header
# that a design-time run includes. signoff writes its own header in sign-off
# runs ($SIGNOFF_HEADER); this one mirrors it for block benches and `make` runs.
# Every design-time ngspice run starts with the project's start-up file
# (spice/init/.spiceinit, the lines signoff writes for its own runs); a
# sign-off run keeps the one signoff points SPICE_USERINIT_DIR at.
if {![info exists ::env(SPICE_USERINIT_DIR)]} {
    set ::env(SPICE_USERINIT_DIR) [file normalize [file join [file dirname [info script]] .. .. spice init]]
}
namespace eval corners {
    variable table {
        tt {process tt vdd 1.80 temp 27  rescap res_typical__cap_typical res nom  cap nom  wire 1.00}
        ss {process ss vdd 1.71 temp 110 rescap res_high__cap_high       res high cap high wire 1.11}
        ff {process ff vdd 1.89 temp -40 rescap res_low__cap_low         res low  cap low  wire 0.89}
    }
    proc get {corner key} {
        variable table
        if {![dict exists $table $corner]} { error "unknown corner '$corner' (tt ss ff)" }
        return [dict get $table $corner $key]
    }
    # The model header for one corner, as text.
    proc header {corner {seed 1}} {
        set kit $::env(PDK_ROOT)/sky130A/libs.tech/combined
        set p [get $corner process]
        set h "* design-time header, corner $corner\n"
        foreach l {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
            append h ".param $l\n"
        }
        foreach f [list parameters_fet_$p parameters_res_[get $corner res] parameters_cap_[get $corner cap] \
                       models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
            append h ".include $kit/continuous/$f.spice\n"
        }
        append h ".include $kit/corners/$p.spice\n.include $kit/corners/$p/specialized_cells.spice\n"
        set rc [get $corner rescap]
        append h ".include $kit/rescap/$rc.spice\n.include $kit/rescap/${rc}__lin.spice\n"
        append h ".option seed=$seed\n.temp [get $corner temp]\n"
        append h ".param vdd=[get $corner vdd]\n.param wire=[get $corner wire]\n"
        return $h
    }

    # Drawn cells: design-time runs take their extracted netlists, as sign-off does
    variable drawn {detector_core}

    # Netlist file of a cell for a design-time run
    proc netlist {root cell} {
        variable drawn
        set f [expr {$cell in $drawn ? "$root/build/extracted/$cell.spice" : "$root/build/sch/$cell.spice"}]
        if {![file exists $f]} { error "missing $f (make netlist extract)" }
        return $f
    }

    # Sign-off's environment: sets corner, dir, header, cells and vdd in the
    # caller and returns 1 when a sign-off run started the bench, else 0
    proc from_signoff {} {
        if {![info exists ::env(SIGNOFF_DIR)]} { return 0 }
        uplevel 1 {
            set corner $::env(SIGNOFF_CORNER)
            set dir $::env(SIGNOFF_DIR)
            set header ".include $::env(SIGNOFF_HEADER)\n"
            set cells ".include $::env(SIGNOFF_NETLIST)\n"
            set vdd $::env(SIGNOFF_VDD)
        }
        return 1
    }
}
