# Logic flow: harnix_ctrl on sky130hd

The controller `rtl/harnix_ctrl.sv` is synthesised by Yosys onto
sky130_fd_sc_hd and placed and routed by the stock OpenROAD-flow-scripts
(ORFS) on its platform sky130hd, with the flow's own repair at a slow and a
fast corner. The flow bench then times the routed design with its extracted
parasitics at both corners, reads the flow's routing, antenna and KLayout DRC
reports, and computes the power at the typical corner. It judges the rows
flow_setup, flow_hold, flow_drc and power_logic.

## Running it

From the project's root:

    make flow          # tclsh benches/flow.tcl, in build/flow
    make flow-plot     # doc/plots/harnix_ctrl_layout.png from the final GDS

`tclsh benches/flow.tcl -cores N` sets the flow's NUM_CORES (2 by default;
the sign-off configuration gives 1). Under signoff the bench works in
$SIGNOFF_DIR. It empties its folder `orfs/` first, so that no stage is taken
from an earlier run, and runs ORFS in place:
`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=.../orfs finish drc`.
The stock `make lvs` fails on sky130hd as installed, so the bench does not
run it. OR_SEED is 1, so a run repeats.

| file | contents |
|---|---|
| `flow/config.mk` | ORFS configuration: design, corners, synthesis and repair settings |
| `flow/harnix_ctrl.sdc` | clock, derates, drivers, loads and the interface's delays |
| `flow/final.tcl` | final timing at slow and fast, power at typical, cell count (openroad) |
| `flow/flow.mk` | the targets `flow` and `flow-plot` |
| `benches/flow.tcl` | the bench: the flow, `flow/final.tcl`, the figures |
| `benches/lib/flowreports.tcl` | readers of the reports |
| `tests/flow_test.tcl`, `tests/cases/flow/` | the readers' tests (`make benchtests`) |
| `tools/plot_layout.py ... -routing` | the layout picture |

## Flow settings

Everything else is the stock flow's default for sky130hd.

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | SystemVerilog, read as the logic bench reads it |
| ADDER_MAP_FILE | empty | adders mapped by ABC, not rippled through full-adder cells (failure 2) |
| ABC_CLOCK_PERIOD_IN_PS | 10000 | the SDC sets the period through a variable, which the flow cannot read |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast, the kit's views below | repair at both corners |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.60 | |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1 ns each | repair past zero, for the final timing's own extraction |
| TNS_END_PERCENT | 100 | repair every failing endpoint |
| OR_SEED | 1 | runs repeat |

## Corners and derates

| corner | Liberty (the kit's, `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib`) | used for |
|---|---|---|
| slow | `sky130_fd_sc_hd__ss_100C_1v60.lib` | repair and setup, hold |
| fast | `sky130_fd_sc_hd__ff_n40C_1v95.lib` | repair and setup, hold |
| typical | `sky130_fd_sc_hd__tt_025C_1v80.lib` | power |

The kit has no slow view at the project's 1.71 V and 110 °C. The slow view at
1.60 V and 100 °C lies below that supply and the fast view at 1.95 V and
−40 °C above 1.89 V, so both are conservative. The SDC sets a derate of
0.95 early and 1.05 late on every cell and net, data and clock, and a clock
uncertainty of 0.2 ns for setup and 0.05 ns for hold. The flow's own
synthesis maps with the platform's typical Liberty, as in the stock flow.

## Interface constraints

The clock is `clk` (clk_lgc) at 10 ns, 100 MHz, the highest rate. Interface
delays count from the clock edge at the `clk` port. The routed clock tree's
insertion delay therefore makes every output later, and it moves the flops'
sampling towards the next change of an input, which is the hold side of the
sign window (design review RV34). The numbers are named
variables at the top of the SDC.

| ports | constraint | value | source |
|---|---|---|---|
| sign, mon_sign, alive | input delay, max / min | 7.5 / 2.5 ns | stable 2 T before the edge, changing no earlier than 2 T after it, T = 1.25 ns at 800 MHz ("Harnix — architecture and budgets", section "The logic's inputs"; design review RV34) |
| tap, fine, trim, pol, trim_code, mon_code | output delay, max / min | 6.68 / 0 ns | settled 2.79 T − 0.17 ns = 3.32 ns after the edge: the code register loads 2.79 T after the logic's edge (`spice/harnix_codereg.sp`), less tspc_dffr's largest setup (rising data at ss, 170 ps; tspc_dff notes) |
| strobe (= clk) | output delay, max / min | 6.68 / 0 ns on its rise from the rising edge and on its fall from the falling edge | the codes' budget; its fall at half the update is by design |
| rst_n, wr_en, wr_addr, wr_data, rd_addr | input delay, max / min | 3.0 / 0 ns | 30 % of the period for a register bus on clk; rst_n timed likewise (recovery and removal) |
| rd_data, lock, lol, wd_pre | output delay, max / min | 3.0 / 0 ns | 30 %, so a read (rd_addr to rd_data) keeps 4 ns |

Inputs are driven by sky130_fd_sc_hd__buf_2 and every output carries 20 fF.
The sign window is a starting point: when the window measured at every
corner is known, only SIGN_AFTER_T and SIGN_BEFORE_T change.

## What the bench reads

| figure | read from |
|---|---|
| setup_slack_ns, hold_slack_ns | `final/timing_slow.rpt`, `final/timing_fast.rpt`: report_checks -path_delay min_max, the worst path of each group (clk and asynchronous, so recovery counts as setup and removal as hold) on 6_final.odb with 6_final.spef, propagated clocks; the least of the max paths and of the min paths over both corners |
| drc_violations | the sum of the markers in `reports/.../5_route_drc.rpt` (detailed routing's DRC report after its last pass, checked against the last "Number of violations" in `logs/.../5_2_route.log`), the nets of the last "Found N net violations" (check_antennas) in that log, and the count in `reports/.../6_drc_count.rpt` (`make drc`, KLayout with the platform's sky130hd.lydrc on 6_final.gds) |
| power_mw | `final/power_typical.rpt`: report_power at typical on the routed netlist with its parasitics, the Total row |
| cells, cell_area_um2, die_area_um2 | `final/design.rpt`: 6_final.odb's instances, fill, tap and decap cells apart |

Switching activity for power: OpenSTA's default of 0.1 transitions per clock
period on every input, 1.0 on `sign` and `alive` (at lock the sign alternates
every update and alive toggles once an update), and activities propagated
through the registers and the logic by OpenSTA. The clock toggles twice a
period. A missing report, a report without the expected lines, a slack whose
state disagrees with its sign or a power total that is not the sum of its
parts stops the bench with exit status 1.

## Results

Figures from the flow bench run of commit 02e9b5c (`tclsh benches/flow.tcl
-cores 2`, 2026-12-23 09:32-09:53, on rtl/harnix_ctrl.sv as of commit 19e5d9a).
An earlier run at commit f6ab2ea (09:11-09:30) gave the same slacks, DRC
counts, cells and areas, and a GDS whose picture is the same byte for byte.
Its power read 1.2 uW more (failure 5 below).

| figure | value | row, limit | status |
|---|---|---|---|
| setup slack, slow / fast | −10.278 / −1.736 ns | flow_setup, at least 0 | not met |
| hold slack, slow / fast | 0.578 / 0.140 ns | flow_hold, at least 0 | met |
| routing markers, antenna nets, KLayout DRC | 0, 0, 0 | flow_drc, at most 0 | met |
| power at typical, 100 MHz | 5.028 mW | power_logic, at most 8 | met |
| cells (no fill, tap or decap), their area | 4533, 37 443 um² | | |
| die | 69 385 um² (263.4 um square, 40 % core utilisation) | | |
| bench time | 1265 s wall, 2243 s CPU on 2 cores beside other work (detailed routing 1485 s of it, global routing with its repair 385 s, clock tree 172 s, KLayout DRC 54 s) | | |

The power splits into 1.83 mW in the clock tree, 1.59 mW in the
flops (their internal power, almost all of it on the clock pin) and
1.60 mW in the logic. The tree and the flops' clock pins do not depend
on the data: with every input at 0.1 the total is 4.40 mW, and with only
`sign` and `alive` switching it is 3.93 mW (a design-time openroad session
on this run's database with the same Liberty and SDC, 09:55). The flops' 1.59 mW agrees with the logic notes' estimate of
1.6 mW from the Liberty, which left out the tree. Against the architecture's
budget of 0.6 mW the logic takes over eight times as much, and the goal
power_total_mw (4.961 mW of the transistor blocks plus the logic, at most
8 mW) reads about 10.0 mW. The tree and the clock pins alone, 3.3 mW, put
the sum above 8 mW, so clock gating in the RTL is needed (logic notes,
"Open").

Where the setup slack goes: the worst path of each class, from a
design-time openroad session on this run's 6_final.odb and 6_final.spef with
the same SDC and Liberty (09:54).

| paths | slow | fast | typical (not a row) |
|---|---|---|---|
| `sign` to PERIOD (`r_period`) | −10.28 | −1.74 | −4.27 |
| `sign` to the other registers (C of the steps, fine, tap) | −8.44 | −1.22 | −3.37 |
| registers to PERIOD | −5.48 | 4.82 | 1.80 |
| registers to the other registers | −3.65 | 5.33 | 2.70 |
| registers to the code outputs (tap, fine, trim, pol, DAC codes) | −1.51 | 1.48 | 0.66 |
| strobe | 2.13 | 2.75 | 2.57 |
| read port and flags (rd_data, lock, lol, wd_pre) | −0.30 | 2.38 | 1.64 |

All slacks are in ns. The clock tree's insertion delay is 0.46-1.34 ns at the
slow corner (0.88 ns of skew). Every failing class is listed under "Design
failures".

![routed harnix_ctrl](../plots/harnix_ctrl_layout.png)

The picture (`make flow-plot`) shows metal 1 to 5 of 6_final.gds from the flow bench run of the merged RTL (2026-12-23 12:00-12:30).

## Design failures

1. **Setup fails at both corners, because `sign` runs through a whole
   update's arithmetic.** The worst path starts at `sign` and ends at the
   monitor's PERIOD register (`r_period`): the fine code's successive
   approximation step, the choice of C, the product of the tap distance and
   C and its sums, all in the update that the decision arrives in. With the
   window of 2 T at 800 MHz the logic after `sign` has 2.5 ns, plus the
   capturing flop's clock insertion delay, less its setup and the
   uncertainty: about 3 ns at the slow corner, against 13 ns of logic. The
   loop's own registers (C of the steps, fine, tap) fail on the same input
   by 8.4 ns at slow, 1.2 ns at fast and 3.4 ns at typical, and the register
   paths fail at slow alone (−5.5 ns into PERIOD, −3.7 ns into C). The stock
   repair at floorplan, clock tree and global route moved the worst slack
   from −12.2 ns after placement to −10.3 ns and stopped there. No setting of the flow can
   recover 10 ns without easing a constraint. Fix (in the RTL, not made
   here, since this flow takes the RTL as it is): compute every register's
   next value for both values of `sign` from registered state and let
   `sign` select at the last gate before the flop, which keeps zero updates
   of latency; compute PERIOD in the update after the falling lock is
   found, since the monitor's result has no latency bound; and shorten the
   C window's register paths by 4 ns at the slow corner.
2. **Full-adder chains were the longest paths.** The platform's adder map
   puts every adder onto sky130_fd_sc_hd__fa and ha cells, which ripple.
   Synthesised with it, the design read −26.6 ns of setup at slow and
   −7.2 ns on register paths outside PERIOD (design-time `make synth` runs
   on the RTL of commit 19e5d9a, 2026-12-23 08:54, timed without wires); with the adders left to ABC
   (`ADDER_MAP_FILE :=`), −11.9 ns and −2.4 ns. Fix: the adder map is off in
   `flow/config.mk`. SWAP_ARITH_OPERATORS made it worse (−18.0 ns) and is
   not set.
3. **The strobe's fall was timed against the rising edge's budget.**
   `strobe` is the clock, so with one output delay its fall at half the
   update read −2.4 ns (design-time run of the flow, 2026-12-23 08:51, on
   the placed database). Fix: the SDC times its rise from the rising edge and
   its fall from the falling edge, each with the codes' budget.
4. **One net broke the antenna rule after routing.** In both bench runs the
   flow's own loop (repair_antennas and another detailed route) cleared it,
   so the final check reads 0. No setting was changed.
5. **report_power read the leakage of another corner.** With slow, fast and
   typical loaded in one session, the flops' leakage read 1.2 uW instead of
   the typical view's 4 nW (internal and switching power were the typical
   ones). Fix: `flow/final.tcl` computes the power in a session of its own
   with the typical Liberty alone.
6. **The codes settle 1.5 ns late at the slow corner.** fine[5] settles
   4.83 ns after the clock edge at the `clk` port against 3.32 ns. The
   clock reaches the flops 0.46-1.34 ns after the port at slow, and the
   flops' clock to output and the port's driver take the rest. Not fixed:
   a shorter, balanced tree (0.88 ns of skew is large for 346 flops) and
   output flops beside their ports are the flow's part, and it may be that
   the code register can take the codes later than 2.79 T.
7. **The register read misses its budget by 0.3 ns at slow.** rd_addr to
   rd_data is combinational, a 16-way multiplexer of 16 bits, and gets
   4 ns after the 3 ns input and output delays assumed for the bus (30 % of
   the period each). Not fixed. The bus has no stated timing yet, and a
   registered read in the RTL would remove the path.

## Attempts on the RTL

The RTL was changed in three steps on 2026-12-23, each checked by the logic
bench (`tclsh benches/logic.tcl`, 0 failures on RTL and netlist, the trace
hash of every output at every update unchanged at 2851100841, so the loop's
outputs are update-for-update those of commit 19e5d9a). Each was timed by the
flow's synthesis alone (`make synth` with `flow/config.mk`) and an openroad
STA of `1_2_yosys.v` at the slow corner with the SDC, ideal clock and no
wires. These design-time figures are not the flow bench's.

| step | commit | setup slack, slow, no wires |
|---|---|---|
| next state for both decisions, the decision selects at the last gate | 920c1f5 | worst −5.88 ns (registers to PERIOD), `sign` paths −0.95 ns |
| PERIOD over two updates after the falling lock; sign window 5.2 T / 2.5 T in the SDC | 4fd37fc | registers to C −0.67 ns, `sign` −0.80 ns |
| last successive-approximation step without the bit decode | d0daa9c | registers to registers +0.15 ns, `mon_sign` −0.75 ns |

The remaining `sign` slack is the unsized buffer chain that fans the
decision out to the flops' last gates (four clkbuf_1 in series after
synthesis), which the flow's repair resizes. The flow bench was started on
commit d0daa9c (`tclsh benches/flow.tcl -cores 3`, 11:34) and had not
finished when this note was written, so no routed figure of the new RTL is
given here. Its own report after global routing (`5_global_route.rpt`,
estimated parasitics, 11:38) reads a worst setup slack of −0.25 ns (fine to
the successive approximation's bit counter `sbit`, slow corner) and a total
negative slack of −3.66 ns, against −10.3 ns and a stop of the repair
before. Synthesis gave 4799 cells, 34 733 um².

The routed result of this RTL comes from a flow bench run on the merged tree
(`tclsh benches/flow.tcl -cores 3`, 2026-12-23 12:00-12:30, design time).
Setup reads -0.238 ns at slow (fine to `sbit`) and met at fast, hold
0.574 ns slow and 0.132 ns fast, routing and KLayout DRC 0. Power at tt,
100 MHz is 9.83 mW against 5.028 mW before, because the next state for both
decisions doubles the switching cone. The bench stopped on its own rule in
that run, since `check_setup` reported `alive`'s synchroniser input as an
unconstrained endpoint under the false path. The SDC now bounds that input
by a delay with no clock relation, which leaves no endpoint unconstrained
(final timing rerun on the same routed database, 12:31). Clock gating is
not built. It is the next attempt on both power rows.
