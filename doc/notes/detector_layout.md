# detector_core layout — notes

The detector core is drawn by one Magic Tcl script, `layout/detector_core.tcl`,
from the kit's device generators (`magic::gencell_makecell` on the sky130
library in `$PDK_ROOT/sky130A/libs.tech/magic`). Its devices and sizes are
those of `xschem/detector_core.sch` and `xschem/detector_sa.sch`, and its
ports are `chg_b rst qdrv qramp saclk vth vmon sign mon_sign vdd vss`, in
that order. The plot is `doc/plots/detector_core_layout.png`.

## Building and checking

You build the layout with `make layout`. Magic runs the script in batch and
writes `build/layout/detector_core.mag` with its device cells and
`build/layout/detector_core.gds` (log in `build/layout/magic.log`, about 2 s).
The checks run through the core's own configuration:

    make netlist layout
    signoff run signoff/detector_core.toml --only drawn,faults
    signoff extract signoff/detector_core.toml detector_core

The last command writes `build/extracted/detector_core.spice`, flat, with the
schematic's port order and capacitance only (`parasitics = "c"`). The plot is
made with `$PYTHON_EXE tools/plot_layout.py build/layout/detector_core.gds
detector_core doc/plots/detector_core_layout.png`.

## Floorplan

The two comparators sit side by side, SA2 the mirror image of SA1 about the
axis. The hold node runs up the axis on metal4 from the top plate of C_hold
and drops onto one metal3 bar that joins both comparators' `inp` tracks, so
both inputs see the same wire. The reset device MN is on the left of C_hold
and the ramp resistor RR on its right; both reach the hold node through one
metal4 bar above the capacitor. The ramp switch MP stands on the low vdd
rail beside RR. The replica ramp (MQN, MQP, RQ, CQ) is on the left, the
threshold capacitors CVT and CVM outside each comparator beside its `inn`
track.

Each comparator is one cell, drawn by the proc `draw_sa` from the table
`sa_cols`. A column holds an n device below the rails and a p device above
them, or a link that joins a net's two routing channels on metal2. Every
terminal but a supply drops on metal2 to its net's metal3 track in the
channel below the n row or above the p row. Adding a device is one line in
the table, and a new net needs a track in `sa_ntracks` or `sa_ptracks`.

Wells and substrate are tied inside the cell: a substrate tap strip under
each vss rail and a well tap strip under each vdd rail, with the res_high_po
guard rings from the generator.

| Port | Layer | Where |
|---|---|---|
| chg_b | metal2 | above MP's gate |
| rst | metal2 | below MN's gate |
| qdrv | metal2 | the gate column of MQN and MQP |
| qramp | metal4 | the wire from RQ to CQ |
| saclk | metal3 | between the comparators, at the p channel |
| vth, vmon | metal4 | the wire to CVT, CVM |
| sign, mon_sign | metal3 | outer edge of SA1, SA2 |
| vdd | metal1 | bottom rail |
| vss | metal1 | left strap |

## Figures

Measured by `signoff run signoff/detector_core.toml` on commit 089e31e,
2026-12-22 20:00 (42 s wall, 117 s CPU over its processes, the three
detector_core bench runs included):

| Figure | Value |
|---|---|
| area | 3309.2 um² (73.6 × 45.0 um) |
| wiring capacitance, whole cell | 223.7 fF |
| Magic DRC (full rules) and the kit's KLayout deck | no violation |
| LVS | 62 devices and 11 ports match |
| planted fault `layout_hold_open` | caught by lvs:detector_core |

Wiring capacitance of the main nets in `build/extracted/detector_core.spice`
(same run; SA1's nets, SA2's are equal):

| Net | Extracted (fF) | Estimate in the schematic before (fF) |
|---|---|---|
| hold | 10.5 | 2 |
| saclk | 18.4 | 3 |
| on, op | 8.7, 10.9 | 1, 1 |
| x, y | 7.5, 8.0 | none |
| latch_set, latch_reset | 10.3, 10.1 | none |
| q, qb | 13.4, 17.4 | none |
| vth, vmon | 7.7, 7.7 | none |

Of the hold node's 10.5 fF, about 4.4 fF belong to the MIM generator's own
plate edges (Magic extracts 3.8 fF from plate to plate and 0.6 fF to the
substrate for a lone 6.1 × 6.1 um cell).

The wire estimates of the undrawn cell (Cw2 and Cw4 in the core, Cw1 to Cw3
in the comparator) are removed from the schematics, since the signoff LVS
refuses ideal elements. Cw3 stood for the wire from `sign` to its retiming
flop, which is outside the core and now has no estimate.

## Open

The layout key is set in `signoff/detector_core.toml` only. It is not set in
`signoff/harnix.toml`, because SA1 does not decide on the extracted core
(failure 1): the loop benches would not lock.

## Design failures

1. SA1 does not decide on the extracted core. The detector_core bench on the
   extracted netlist (signoff sim, tt, 2026-12-22 18:55 and again on every
   commit since, last at 20:00) ends with "SA1 does not decide 0 within
   +-10 ps of the crossing": `sign` stays 1 with V_hold 45 mV below vth. On
   the schematic the same bench reads K = 4.78 mV/ps (tt, 18:58). Cause: the
   comparator's wiring. During the 450 ps that saclk is high, `op` falls only
   to 0.76 V against 0.02 V on the schematic, so the latch inverter never
   reaches its threshold. saclk's edge is slowed by 18 to 22 fF of wiring
   where the schematic had 3 fF, and on/op carry 9 to 14 fF where it had 1.
   A copy of the extracted netlist with either saclk's or on/op's wiring
   capacitors deleted decides correctly, so both matter. Reordering the
   columns and tracks (commits 2aed0a3 to 8041c51) took on from 12.9 to
   8.7 fF and saclk from 20.9 to 18.4 fF, which is not enough. Fix not
   made: the comparator needs a compact layout with shared diffusion and
   direct n-to-p connections in each column, so that on, op and clk never
   enter the channels, and the front's saclk driver must be sized for the
   extracted load.
2. First top cell: RQ's wire to CQ stopped at the edge of the mimcap layer,
   short of the top plate's metal4, and LVS found qramp split in two. Fix:
   the wire ends 0.5 um inside the plate.
3. The via stacks down to the hold node failed Magic's metal3 minimum area
   (0.24 um²). Fix: a 0.5 × 0.5 um metal3 pad in each stack.
4. Port labels placed over the comparator's tracks moved to "space",
   because a label sits on the paint of its own cell. Fix: each label has a
   short piece of the top cell's own metal under it.
5. With on and op on neighbouring tracks of both channels, they were coupled
   by 7 fF. Fix: the tracks are ordered so that a common-mode net (tail,
   clk or a link) runs between them, and each net's link sits beside its
   devices (on/op coupling 2 fF).
