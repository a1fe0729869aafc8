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
them. Every gate has its via column on its source side, so no gate wire
runs beside the drain of its own device (in the cross-coupled NOR and
StrongARM columns that drain is the complementary net). A net that both
devices of a column carry on the same terminal is joined across the rails
on metal2 in that column, so the comparator needs no separate link
columns. Every other terminal drops on metal2 to its net's metal3 track:
below the n row, between the rows, or above the p row. A track between the
rows can be reached from either row, and on, op, latch_set, latch_reset and
clk run there, so their joins are also their whole vertical wiring. The
heights are set by net in `sa_ntracks`, `sa_mtracks` and `sa_ptracks`.
Tracks that share a height never share columns, and q and qb, latch_set and
latch_reset, on and op are kept off neighbouring heights where their
columns overlap. Adding a device is one line in the table, and a new net
needs a height.

Wells and substrate are tied inside the cell: a substrate tap strip under
each vss rail and a well tap strip under each vdd rail, with the res_high_po
guard rings from the generator.

| Port | Layer | Where |
|---|---|---|
| chg_b | metal2 | above MP's gate |
| rst | metal2 | below MN's gate |
| qdrv | metal2 | the gate column of MQN and MQP |
| qramp | metal4 | the wire from RQ to CQ |
| saclk | metal3 | between the comparators, between the rows |
| vth, vmon | metal4 | the wire to CVT, CVM |
| sign, mon_sign | metal3 | outer edge of SA1, SA2 |
| vdd | metal1 | bottom rail |
| vss | metal1 | left strap |

## Figures

Measured by `signoff run signoff/detector_core.toml` in the CI test run of
commit 5f0f09e (2026-12-23 02:35, about 20 s of ngspice CPU a corner):

| Figure | Value |
|---|---|
| area | 2415.1 um² (64.4 × 37.5 um) |
| wiring capacitance, whole cell | 155.6 fF |
| Magic DRC (full rules) and the kit's KLayout deck | no violation |
| LVS | 62 devices and 11 ports match |
| planted fault `layout_hold_open` | caught by lvs:detector_core |

The detector_core bench on the extracted netlist in that run, with the
figures of commit 176ba97 (design-time `signoff sim`, 01:40-01:43, the
bench's saclk inverter at 2 / 1 um) and of the drawing before the precharge
fix (commit 654aeae, extracted and schematic, 00:24-00:30):

| Corner | K (mV/ps) | K at 176ba97 | K before, extracted / schematic | SA1 hysteresis (ps) | at 176ba97 | before, extracted / schematic | SA1 offset (mV) |
|---|---|---|---|---|---|---|---|
| ss | 3.407 | 3.303 | 2.578 / 3.218 | 4 | 3 | 2.0 / 0.0 | -3.3 |
| tt | 4.707 | 4.610 | 4.034 / 4.498 | 2 | 2 | 0.0 / -1.0 | -1.0 |
| ff | 6.541 | 6.194 | 5.566 / 6.207 | 1 | 1 | 1.0 / -1.0 | -5.0 |

The bench steps the ramp by 1 ps, so a hysteresis of 0 or -1 ps means that
the flip up and the flip down fall in the same step or in neighbouring
ones. Row K is met at every corner. The hysteresis of this bench is read
at one ramp per period with the threshold held by an ideal source through
100 kohm; the loop's own memory is read by the lock runs' window (row
limit_cycle).

Wiring capacitance of the main nets in `build/extracted/detector_core.spice`
(the run of commit 654aeae, before MR3, MR4 and C_hold were resized; SA1's
nets, SA2's are equal):

| Net | Extracted (fF) | First drawing (fF) | Estimate in the schematic before (fF) |
|---|---|---|---|
| hold | 10.6 | 10.5 | 2 |
| saclk | 14.5 | 18.4 | 3 |
| on, op | 7.2, 7.1 | 8.7, 10.9 | 1, 1 |
| x, y | 4.1, 4.2 | 7.5, 8.0 | none |
| tail | 4.8 | | none |
| latch_set, latch_reset | 4.0, 4.0 | 10.3, 10.1 | none |
| q, qb | 4.7, 5.9 | 13.4, 17.4 | none |
| vth, vmon | 5.7, 5.7 | 7.7, 7.7 | none |

Coupling between the complementary nets, the same run:

| Pair | Now (fF) | First drawing (fF) |
|---|---|---|
| q, qb | 1.06 | 7.27 |
| latch_set, latch_reset | 0.18 | 3.95 |
| on, op | 1.39 | 3.26 |
| op, latch_reset and on, latch_set | 0.80, 0.44 | 1.46, 0.55 |

Of the hold node's 10.5 fF, about 4.4 fF belong to the MIM generator's own
plate edges (Magic extracts 3.8 fF from plate to plate and 0.6 fF to the
substrate for a lone 6.1 × 6.1 um cell).

The wire estimates of the undrawn cell (Cw2 and Cw4 in the core, Cw1 to Cw3
in the comparator) are removed from the schematics, since the signoff LVS
refuses ideal elements. Cw3 stood for the wire from `sign` to its retiming
flop, which is outside the core. It is now 2 fF on `sign` and on `mon_sign`
in `spice/harnix_core.sp` (Cws, Cwm).

## Open

- SA2, the monitor's comparator, is drawn and extracted, but no bench reads
  it yet. The monitor's bench comes with the next issue.

## Design failures

1. SA1 does not decide on the extracted core. The detector_core bench on the
   extracted netlist (signoff sim, tt, 2026-12-22 18:55 and again on every
   commit since, last at 20:00) ends with "SA1 does not decide 0 within
   +-10 ps of the crossing": `sign` stays 1 with V_hold 45 mV below vth. On
   the schematic the same bench reads K = 4.78 mV/ps (tt, 18:58). The
   comparator itself resolved, but the NOR latch never flipped. Cause: the
   wiring. The link columns of q and qb stood side by side from the n
   channel to the p channel, and in each NOR column the gate of one ran
   beside the drain of the other, which put 7.27 fF between q and qb (3.95
   between latch_set and latch_reset, 3.26 between on and op). When q began
   to fall, the coupling pulled qb down with it. A copy of the extracted
   netlist without only that capacitor flipped. The long channel tracks
   also put 8.7 to 10.9 fF on on and op and 18.4 fF on saclk.
   Fix: the comparator is drawn again (floorplan above). Every gate's via
   column is on its source side, the two devices of a column are joined
   across the rails where they share a net, and on, op, latch_set,
   latch_reset and clk run between the rows. q to qb is now 1.06 fF and
   latch_set to latch_reset 0.18 fF, and SA1 decides at every corner
   (commit 5c704ce, signoff sim at tt, 2026-12-23 00:06: K 4.12 mV/ps,
   hysteresis 4.0 ps). The cell shrank from 3309 to 2415 um².
   On and op first came out 7.8 and 9.7 fF, because op's track ran next to
   latch_reset and further from the row, and SA1 read a systematic offset
   of -33 mV at tt. With both on tracks between the rows they are 7.2 and
   7.1 fF and the offset is -7 mV. The remaining on/op wiring still makes
   the evaluation about 100 ps longer than on the schematic (a copy of the
   netlist without it decides a 10 mV input at tt in about 190 ps against
   300), so decisions near the threshold ended after the bench read the
   sign and left 4 ps of hysteresis at tt and 16 ps at ss. The comparator
   was then sized for the drawn load (detector notes, failure 22).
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
6. Row K short at ss on the extracted core (2.58 against 3). Within about
   3 ps of SA1's flip the held voltage stepped by 0.6 to 4.8 mV a
   picosecond instead of 3.1, depending on the decision of the period
   before. Cause: the comparator's internal nodes x and y were not back at
   VDD when the next ramp began. Their 0.42 um precharge devices left the
   side that had discharged 0.1 to 0.2 V low at ss, and M1's gate
   capacitance carried that into the hold node, so V_hold followed the last
   decision. The hold node also carries 10.6 fF of wiring where the
   schematic estimated 2 fF. Fix: MR3 and MR4 at 1 um, so x and y recover
   within the reset, and C_hold at 5.7 × 5.7 um (6.1 before), so the hold
   node stays near the 95 fF that K and the replica ramp were set for.
   K reads 3.303 / 4.610 / 6.194 mV/ps at ss / tt / ff on the extracted
   core (table above). Two attempts before this one: the tracks reordered
   (failure 5) and the comparator redrawn and resized (failure 1, detector
   notes failure 22).
