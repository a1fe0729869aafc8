# Detector core layout

# Run from the project's root under Magic with the kit's sky130A.magicrc.
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out
drc off
snap internal

# Drawing helpers, coordinates in um on the 5 nm grid
proc q {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    paint $layer
}

# Vertical wire of width w centred on x
proc vwire {layer x y1 y2 {w 0.26}} {
    rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

# Horizontal wire of width w centred on y
proc hwire {layer y x1 x2 {w 0.33}} {
    rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

# Via1 with its metal1 extension along dir (ns or ew), metal2 along ns
proc via1 {x y {dir ns}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    if {$dir eq "ns"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.165}] [expr {$x + 0.21}] [expr {$y + 0.165}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# Metal1 down to metal3 at one point
proc stack12 {x y} {via1 $x $y ns; via2 $x $y}

# Substrate tap strip under a metal1 rail
proc ptap {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    set x1 [expr {$x1 + 0.3}]
    set x2 [expr {$x2 - 0.3}]
    rect psubdiff $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect psubdiffcont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# Well tap strip under a metal1 rail
proc ntap {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    set x1 [expr {$x1 + 0.3}]
    set x2 [expr {$x2 - 0.3}]
    rect nsubdiff $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect nsubdiffcont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# Place a generated device with its origin at (x, y)
proc place {name device orient x y args} {
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    getcell $cell $orient child 0 0 parent [q $x]um [q $y]um
    identify $name
}

# MOS in a row, one finger. An n device has its gate contact below and
# its diffusion top at edge; a p device has its gate contact above and its
# diffusion bottom at edge. The gate's via column is beside the drain, or
# beside the source with side left. Returns the terminal points: left strip
# (s), right strip (d), gate via (g), diffusion span and gate pad height.
proc mos {name device w l x edge {side right}} {
    set sd [expr {$l / 2.0 + 0.145}]
    if {[string match *nfet* $device]} {
        set top $edge
        set bottom [expr {$edge - $w}]
        set pad [expr {$bottom - 0.275}]
        place $name $device 0 $x [expr {$edge - $w / 2.0 - 0.155}] \
            w $w l $l nf 1 guard 0 topc 0 botc 1
    } else {
        set bottom $edge
        set top [expr {$edge + $w}]
        set pad [expr {$top + 0.32}]
        place $name $device 0 $x [expr {$edge + $w / 2.0 + 0.18}] \
            w $w l $l nf 1 guard 0 topc 1 botc 0
    }
    set gx [expr {$side eq "left" ? $x - $sd - 0.46 : $x + $sd + 0.46}]
    set cy [expr {($top + $bottom) / 2.0}]
    return [dict create s [list [expr {$x - $sd}] $cy] d [list [expr {$x + $sd}] $cy] \
        g [list $gx $pad] x $x top $top bottom $bottom pad $pad]
}

# Gate contact out to its via column
proc gate_jog {t} {
    lassign [dict get $t g] gx py
    set x [dict get $t x]
    if {$gx > $x} {
        rect m1 [expr {$x - 0.1}] [expr {$py - 0.115}] [expr {$gx + 0.18}] [expr {$py + 0.115}]
    } else {
        rect m1 [expr {$gx - 0.18}] [expr {$py - 0.115}] [expr {$x + 0.1}] [expr {$py + 0.115}]
    }
    via1 $gx $py ew
}

# Diffusion strip into a supply rail at y
proc to_rail {t term y} {
    lassign [dict get $t $term] sx sy
    if {$y > $sy} {
        vwire m1 $sx [dict get $t top] $y 0.23
    } else {
        vwire m1 $sx $y [dict get $t bottom] 0.23
    }
}

# Terminal's via to metal2 (the gate through its jog); returns its point
proc terminal {t term} {
    lassign [dict get $t $term] tx ty
    if {$term eq "g"} {
        gate_jog $t
    } else {
        via1 $tx $ty ns
    }
    return [list $tx $ty]
}

# Metal2 from a point to its track at y, and the via onto the track
proc drop {x y1 y} {
    vwire m2 $x $y1 $y
    via2 $x $y
}

# ---------------------------------------------------------------------
# Comparator: StrongARM, its buffered NOR SR latch and output inverter
# ---------------------------------------------------------------------
# Columns, left to right with the hold side on the right: an n device below
# the rails and a p device above, each as name, device, W, L, drain, gate,
# source. Every gate has its via column on its source side. A net on the
# same terminal of both devices of a column is joined across the rails on
# metal2; every other terminal but a supply drops to its net's track.
set sa_cols {
    {{ION   nfet_01v8     0.42 0.15 out         qb          vss}   {IOP   pfet_01v8 0.84 0.15 out         qb          vdd}}
    {{NL1N2 nfet_01v8     0.42 0.15 qb          q           vss}   {NL1P2 pfet_01v8 0.84 0.15 qb          q           nl1_1}}
    {{NL1N1 nfet_01v8     0.84 0.15 qb          latch_set   vss}   {NL1P1 pfet_01v8 0.84 0.15 nl1_1       latch_set   vdd}}
    {{NL2N2 nfet_01v8     0.42 0.15 q           qb          vss}   {NL2P2 pfet_01v8 0.84 0.15 q           qb          nl2_1}}
    {{NL2N1 nfet_01v8     0.84 0.15 q           latch_reset vss}   {NL2P1 pfet_01v8 0.84 0.15 nl2_1       latch_reset vdd}}
    {{IBN1  nfet_01v8     0.42 0.15 latch_set   on          vss}   {IBP1  pfet_01v8 0.84 0.15 latch_set   on          vdd}}
    {{IBN2  nfet_01v8     0.42 0.15 latch_reset op          vss}   {IBP2  pfet_01v8 0.84 0.15 latch_reset op          vdd}}
    {{M3    nfet_01v8     1    0.15 on          op          x}     {M5    pfet_01v8 1    0.15 on          op          vdd}}
    {{M4    nfet_01v8     1    0.15 op          on          y}     {M6    pfet_01v8 1    0.15 op          on          vdd}}
    {{}                                                            {ME1   pfet_01v8 0.42 0.15 op          clk         on}}
    {{}                                                            {MR1   pfet_01v8 0.42 0.15 on          clk         vdd}}
    {{}                                                            {MR2   pfet_01v8 0.42 0.15 op          clk         vdd}}
    {{M2    nfet_01v8_lvt 4    0.35 y           inn         tail}  {MR4   pfet_01v8 1    0.15 y           clk         vdd}}
    {{MT    nfet_01v8     8    0.15 tail        clk         vss}   {}}
    {{M1    nfet_01v8_lvt 4    0.35 x           inp         tail}  {MR3   pfet_01v8 1    0.15 x           clk         vdd}}
}

# Track heights (um) below the n row, between the rows and above the p
# row; a track between the rows is reached from either row. Tracks on one
# height never share columns. Keep q and qb, latch_set and latch_reset, on
# and op off neighbouring heights where their columns overlap: 7 fF from q
# to qb in the first drawing kept the NOR latch from flipping.
set sa_ntracks {q -2.3 x -2.3 qb -3.62 y -2.96 tail -3.62 inn -5.4 inp -7.28}
set sa_mtracks {latch_set -0.45 on 0.2 latch_reset 0.85 clk 0.85 op 1.5}
set sa_ptracks {out 3.8 nl1_1 3.8 nl2_1 3.8}

# Nets that leave the cell: left edge or right (hold) edge, and channel
set sa_ports {inp {right n} inn {left n} clk {right m} out {left p}}

proc draw_sa {} {
    global sa_cols sa_ntracks sa_mtracks sa_ptracks sa_ports sa_geom
    cellname create detector_sa
    load detector_sa

    # Vertical plan: n channel, n row, vss rail, vdd rail, p row, p channel
    set vss_y 0.0
    set vdd_y 1.2
    set mid_y 0.6
    set pedge 1.8
    array set ty [list n $sa_ntracks m $sa_mtracks p $sa_ptracks]
    array set rail [list n $vss_y p $vdd_y]
    array set edge [list n -0.6 p $pedge]
    array set span {n {} m {} p {}}
    array set other {n p p n}

    # Columns: both devices share one x, the wider pitch of the two
    set x 0.3
    foreach column $sa_cols {
        set sd 0
        foreach spec $column {
            if {[llength $spec]} {set sd [expr {max($sd, [lindex $spec 3] / 2.0 + 0.145)}]}
        }
        set x [expr {$x + $sd + 0.71}]
        set dev {}
        foreach row {n p} spec $column {
            if {![llength $spec]} continue
            lassign $spec name device w l d g s
            set t [mos $name sky130_fd_pr__$device $w $l $x $edge($row) left]
            dict set dev $row [dict create t $t d $d g $g s $s]
        }

        foreach term {d g s} {
            # Join a net that both devices have on this terminal
            if {[dict size $dev] == 2} {
                set net [dict get $dev n $term]
                if {$net eq [dict get $dev p $term] && $net ni {vss vdd}} {
                    lassign [terminal [dict get $dev n t] $term] xn yn
                    lassign [terminal [dict get $dev p t] $term] xp yp
                    vwire m2 $xn $yn $mid_y
                    vwire m2 $xp $mid_y $yp
                    if {$xn != $xp} {
                        hwire m2 $mid_y [expr {min($xn, $xp) - 0.13}] [expr {max($xn, $xp) + 0.13}] 0.26
                    }
                    foreach row {n p} tx [list $xn $xp] tyy [list $yn $yp] {
                        if {[dict exists $ty(m) $net]} {
                            set h [dict get $ty(m) $net]
                            if {($row eq "n") == ($h <= $mid_y)} {
                                via2 $tx $h
                                dict lappend span(m) $net $tx
                            }
                        } elseif {[dict exists $ty($row) $net]} {
                            drop $tx $tyy [dict get $ty($row) $net]
                            dict lappend span($row) $net $tx
                        }
                    }
                    continue
                }
            }

            # Otherwise each terminal to its rail or track; a net with no
            # track on this side crosses to the other through an empty row
            dict for {row spec} $dev {
                set net [dict get $spec $term]
                set t [dict get $spec t]
                if {$net in {vss vdd}} {
                    to_rail $t $term $rail($row)
                    continue
                }
                set side $row
                if {[dict exists $ty(m) $net]} {
                    set side m
                } elseif {![dict exists $ty($row) $net]} {
                    set side $other($row)
                    if {[dict exists $dev $side]} {error "$net: no track on the $row side"}
                }
                lassign [terminal $t $term] tx tyy
                drop $tx $tyy [dict get $ty($side) $net]
                dict lappend span($side) $net $tx
            }
        }
        set x [expr {$x + $sd + 0.2}]
    }
    set width [expr {$x + 0.6}]

    # Ports reach the cell edge on their channel
    foreach {net where} $sa_ports {
        lassign $where side row
        dict lappend span($row) $net [expr {$side eq "left" ? 0.0 : $width}]
    }

    # Tracks
    foreach row {n m p} {
        dict for {net xs} $span($row) {
            set x1 [expr {max([tcl::mathfunc::min {*}$xs] - 0.19, 0.0)}]
            set x2 [expr {min([tcl::mathfunc::max {*}$xs] + 0.19, $width)}]
            hwire m3 [dict get $ty($row) $net] $x1 $x2
        }
    }

    # Rails, taps and the n-well over the p row
    ptap 0 $width $vss_y
    ntap 0 $width $vdd_y
    rect nwell 0 0.6 $width [expr {$pedge + 1.0 + 0.8}]

    set sa_geom [dict create width $width ty [dict merge $ty(n) $ty(m) $ty(p)] vss $vss_y vdd $vdd_y]
    save detector_sa
}

draw_sa

# ---------------------------------------------------------------------
# Top cell
# ---------------------------------------------------------------------

# Metal1 up to metal4 at one point
proc stack14 {x y} {
    via1 $x $y ns
    via2 $x $y
    via3 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# MIM capacitor with its plate centred on (x, y). The bottom plate's
# contact column is on the right, or on the left when flipped. Returns the
# plate edges and the point where vss drops from the bottom plate.
proc cap {name w x y flip} {
    set h [expr {$w / 2.0}]
    if {$flip} {
        place $name sky130_fd_pr__cap_mim_m3_1 h [expr {$x - 0.73}] $y w $w l $w
        set tab [expr {$x - $h - 0.45}]
    } else {
        place $name sky130_fd_pr__cap_mim_m3_1 0 [expr {$x + 0.73}] $y w $w l $w
        set tab [expr {$x + $h + 0.45}]
    }
    set tab_y [expr {$y + $h - 0.3}]
    via2 $tab $tab_y
    via1 $tab $tab_y ns
    return [dict create left [expr {$x - $h}] right [expr {$x + $h}] \
        top [expr {$y + $h}] bottom [expr {$y - $h}] tab [list $tab $tab_y]]
}

# Vertical res_high_po_0p69 centred on (x, y): its two contact pads
proc res {name l x y} {
    place $name sky130_fd_pr__res_high_po_0p69 0 $x $y l $l
    set e [expr {$l / 2.0 + 1.0}]
    return [dict create top [list $x [expr {$y + $e}]] bottom [list $x [expr {$y - $e}]]]
}

proc label_at {name layer x y {index 0}} {
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

proc draw_core {} {
    global sa_geom
    cellname create detector_core
    load detector_core
    set w [dict get $sa_geom width]
    set tracks [dict get $sa_geom ty]
    set g 1.5
    set outer [expr {$g + $w}]

    # Comparators mirrored about the hold node
    getcell detector_sa 0 child 0 0 parent [q [expr {-$outer}]]um 0um
    identify XSA1
    getcell detector_sa h child 0 0 parent [q $outer]um 0um
    identify XSA2

    # Rails, clock and the hold input across the gap
    hwire m1 0 [expr {-$g}] $g 0.5
    hwire m1 1.2 [expr {-$g}] $g 0.5
    set clk_y [dict get $tracks clk]
    hwire m3 $clk_y [expr {-$g}] $g
    set inp_y [dict get $tracks inp]
    hwire m3 $inp_y [expr {-$g}] $g

    # Hold capacitor on the axis, its top plate straight up to both inputs
    set hold_bar -13.6
    set ch [cap XCH 5.7 0 -18.05 1]
    vwire m4 0 [expr {[dict get $ch top] - 0.5}] $inp_y 0.6
    via3 0 $inp_y

    # Hold reset on the left, ramp resistor on the right, both onto one bar
    set vss_low -14.2
    set mn [mos XMN sky130_fd_pr__nfet_01v8 4 0.15 -6.0 -14.8]
    to_rail $mn s $vss_low
    lassign [dict get $mn d] hx hy
    stack14 $hx $hy
    vwire m4 $hx $hy $hold_bar 0.33
    gate_jog $mn
    set rr [res XRR 2.9 5.5 -17.5]
    lassign [dict get $rr top] rx ry
    stack14 $rx $ry
    vwire m4 $rx $ry $hold_bar 0.33
    hwire m4 $hold_bar [expr {$hx - 0.165}] [expr {$rx + 0.165}] 0.33

    # Ramp switch on the bottom vdd rail; rtop from the resistor's lower pad
    set vdd_low -33.0
    set mp [mos XMP sky130_fd_pr__pfet_01v8 12 0.15 9.0 -32.4]
    to_rail $mp d $vdd_low
    gate_jog $mp
    lassign [dict get $rr bottom] bx by
    lassign [dict get $mp s] sx sy
    via1 $bx $by ns
    via1 $sx -26.4 ns
    vwire m2 $bx $by -26.4
    hwire m2 -26.4 [expr {$bx - 0.13}] [expr {$sx + 0.13}] 0.26
    rect nwell [expr {$sx - 0.5}] [expr {$vdd_low - 0.5}] [expr {[lindex [dict get $mp g] 0] + 0.6}] [expr {[dict get $mp pad] + 0.5}]

    # Replica ramp: switch pair, resistor and capacitor
    set mqn [mos XMQN sky130_fd_pr__nfet_01v8 2 0.15 -9.0 -14.8]
    set mqp [mos XMQP sky130_fd_pr__pfet_01v8 3 0.15 -9.0 -32.4]
    to_rail $mqn s $vss_low
    to_rail $mqp s $vdd_low
    gate_jog $mqn
    gate_jog $mqp
    lassign [dict get $mqn g] qx qy1
    lassign [dict get $mqp g] qx qy2
    vwire m2 $qx $qy1 $qy2
    rect nwell [expr {-9.0 - 0.9}] [expr {$vdd_low - 0.5}] [expr {$qx + 0.6}] [expr {[dict get $mqp pad] + 0.5}]
    set rq [res XRQ 9 -12.0 -22.0]
    lassign [dict get $rq top] tx ty
    lassign [dict get $mqn d] dx dy
    via1 $dx $dy ns
    via1 $tx $ty ns
    hwire m2 $dy $tx $dx 0.26
    vwire m2 $tx $dy $ty
    lassign [dict get $rq bottom] bx by
    lassign [dict get $mqp d] dx dy
    via1 $dx $dy ns
    via1 $bx $by ns
    vwire m2 $dx $dy $by
    hwire m2 $by $bx $dx 0.26
    set cq [cap XCQ 2.6 -16.5 -16.5 1]
    stack14 $tx $ty
    hwire m4 $ty [expr {[dict get $cq right] - 0.5}] $tx 0.6
    set qramp_x [expr {$tx - 1.0}]
    set qramp_y $ty

    # Threshold capacitors outside each comparator, on its inn column
    set inn_y [dict get $tracks inn]
    set cvt [cap XCVT 5 [expr {-$outer - 5.0}] $inn_y 1]
    set cvm [cap XCVM 5 [expr {$outer + 5.0}] $inn_y 0]
    foreach side {-1 1} c [list $cvt $cvm] {
        set edge [expr {$side * $outer}]
        set vx [expr {$edge + $side * 0.6}]
        hwire m3 $inn_y $edge [expr {$vx + $side * 0.21}]
        via3 $vx $inn_y
        hwire m4 $inn_y $vx [expr {$side < 0 ? [dict get $c right] - 0.5 : [dict get $c left] + 0.5}] 0.6
    }

    # Ground: low rail on the left, strap up to the comparators' rail,
    # and each bottom plate down to metal1
    set left [expr {-$outer - 1.5}]
    ptap $left -3.3 $vss_low
    hwire m1 0 [expr {-$outer}] $left 0.5
    vwire m1 [expr {$left + 0.5}] $vss_low 0 1.0
    foreach c [list $ch $cq] {
        lassign [dict get $c tab] tx ty
        vwire m1 $tx $ty $vss_low 0.26
    }
    set far [expr {$outer + 5.0 + 2.5 + 0.45 + 0.3}]
    hwire m1 0 $outer $far 0.5
    hwire m1 0 [expr {-$outer}] [expr {-$far}] 0.5
    foreach c [list $cvt $cvm] {
        lassign [dict get $c tab] tx ty
        vwire m1 $tx $ty 0 0.26
    }

    # Supply: low rail across the bottom, strap up the right side on metal2
    ntap [expr {-$outer}] [expr {$outer + 1.5}] $vdd_low
    rect nwell [expr {-$outer - 0.2}] [expr {$vdd_low - 0.5}] [expr {$outer + 1.7}] [expr {$vdd_low + 0.6}]
    set sx [expr {$outer + 1.0}]
    hwire m1 1.2 $outer [expr {$sx + 0.5}] 0.5
    vwire m2 $sx $vdd_low 1.2 0.8
    foreach y [list $vdd_low 1.2] {
        via1 $sx $y ew
    }

    # Ports, in the cell's order; labels sit on the top cell's own metal
    set out_y [dict get $tracks out]
    hwire m3 $out_y [expr {-$outer}] [expr {-$outer + 0.8}]
    hwire m3 $out_y $outer [expr {$outer - 0.8}]
    lassign [dict get $mp g] cx cy
    vwire m2 $cx $cy [expr {$cy + 0.8}]
    lassign [dict get $mn g] rx ry
    vwire m2 $rx $ry [expr {$ry - 0.8}]
    set i 0
    foreach {name layer x y} [list \
        chg_b metal2 $cx [expr {$cy + 0.6}] \
        rst metal2 $rx [expr {$ry - 0.6}] \
        qdrv metal2 $qx [expr {($qy1 + $qy2) / 2}] \
        qramp metal4 $qramp_x $qramp_y \
        saclk metal3 0 $clk_y \
        vth metal4 [expr {-$outer - 1.0}] $inn_y \
        vmon metal4 [expr {$outer + 1.0}] $inn_y \
        sign metal3 [expr {-$outer + 0.4}] $out_y \
        mon_sign metal3 [expr {$outer - 0.4}] $out_y \
        vdd metal1 0 [expr {$vdd_low - 0.2}] \
        vss metal1 [expr {$left + 0.5}] [expr {$vss_low / 2}]] {
        label_at $name $layer $x $y [incr i]
    }
    label_at hold metal4 0 [expr {$hold_bar + 0.5}]
    save detector_core
}

draw_core
writeall force
load detector_core
gds write detector_core.gds
quit -noprompt
