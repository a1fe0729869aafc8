# Harnix — deskew DLL for a 500–800 MHz converter clock (SKY130)

Harnix is a first-order, bang-bang, digitally controlled delay-locked loop that
aligns a data converter's sampling clock, after a replica of its clock spine,
to the reference edge. It is built on SKY130 at transistor level (1.8 V ± 5 %,
−40 to 110 °C), with its controller in SystemVerilog. The delay from `ref_in`
through the receiver, a 32-tap entry-selected coarse line, a 6-bit fine line,
the output buffer and the spine replica is servoed to one reference period, so
the spine end's rising edge lands on the next reference rising edge. A
sampling phase detector turns the skew into a voltage on a MIM hold capacitor
and a StrongARM comparator gives its sign; the logic, clocked at the reference
divided by 8, trims the detector's offset, searches the coarse tap, steps the
fine code once per update and carries into the coarse line with hysteresis.

This is release 4, part 1. Release 3 (the detector core drawn and extracted
into every bench) stands. This part holds the detector's decisions still for
a whole update, so that the routed logic reads one decision in every flop;
it places and routes the logic with the stock OpenROAD flow, and it adds the
duty bench, with the duty centred at every corner. What is met and what is
not is in the results table and in `signoff/pending`.

## Block diagram

```
 ref_in ─┬─> rx ──┬──> coarse_line ──> fine_line ──> outbuf ──> clk_out (converter's spine driver)
         │        │   broadcast driver,  6-bit         │
         │        │   32 entry NAND2s,   switched      └──> spine (replica) ──> spine_end
         │        │   one chain          loads                                    │
         │        │        ^ sel[31:0] ◄─ tapdec ◄─ tap[4:0] ┐   ^ fine[5:0]        │
         │        │        code register: tap loaded while ref_rx is low,        │
         │        │        fine after the falling clock edge leaves the fine line │
         │        │        (strobe retimed on ref_rx) ◄── strobe, codes ─────────┤
         │        ├─> detector: ramp of the ref edge ─> sampler ─> C_hold (MIM) ─> SA1 ─> sign
         └────────┼─> detector: mux(trim ? ±ref_in : spine_end), a phase splitter a leg ─> rx replica
                  │   dac8 (trim) ─> SA1 threshold;  dac8 (monitor) ─> SA2 threshold ─> mon_sign
                  └─> div8 ─> clk_lgc ─> logic (SystemVerilog): sequencer, trim, search, codes,
                      lock, watchdog (alive = line ÷ 16), re-trim, registers, monitor
```

Blocks (one xschem leaf schematic each in `xschem/`): `rx`, `coarse_line`,
`tapdec`, `fine_line`, `outbuf`, `spine`, `detector_front` and
`detector_core` (under the SPICE level `spice/detector.sp`; the core is
drawn by `layout/detector_core.tcl`), `dac8` (twice), the
flops and clock cells of the register (`tspc_dff`, `tspc_dffr`,
`tspc_dff_pl`, `tspc_dff_tl`, `clkinv*`), `div8`. The levels above are
hand-written SPICE (`spice/harnix_core.sp`, `spice/harnix_path.sp`,
`spice/harnix_codereg.sp`, `spice/detector.sp`, and the reference's driver
`spice/refdrv.sp`); the controller is `rtl/harnix_ctrl.sv`; the
phase-domain model is `model/`. Each block's sizes, measured figures and
design failures are in `doc/notes/`; the design review's findings and their
tests are in the review record, `doc/design_review.rst`.

## Results

<!-- results table: written by tools/results_table.py (make table) from a sign-off run's spec/table.md -->
Figures from `CI test run of commit 9ee28d4` (`signoff run signoff/harnix.toml`, every bench at every corner, worst over corners; the column View says whether a figure comes from the model, the schematic with the detector core's extraction, or an extracted layout). Rows that are not met are in `signoff/pending` with their reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Run | View |
|---|---|---|---|---|---|---|---|---|---|
| coarse line range, tap 31 less tap 0, fast corner | at least 2 | 2.8698 | ns | ff | 2.8698 | 2.8698 | met on the schematic | CI test run of commit 9ee28d4 | schematic |
| fine line span over the largest coarse step | at least 1.25 | 1.6587 | coarse steps | ss | 1.6587 | 1.7963 | met on the schematic | CI test run of commit 9ee28d4 | schematic |
| largest fine step, slow corner | at most 6 | 5.271 | ps | ss | 5.271 | 5.271 | met on the schematic | CI test run of commit 9ee28d4 | schematic |
| smallest fine step (monotonic line) | at least 0 | 1.911 | ps | ff | 1.911 | 2.948 | met on the schematic | CI test run of commit 9ee28d4 | schematic |
| initial error of the preset codes | at least 30 | 34.813 | ps | tt fref_mhz=800 | 34.813 | 40.078 | met on the schematic | CI test run of commit 9ee28d4 | schematic, detector core extracted |
| loop locks and holds at the typical corner (release 1) | at least 1 | 1 |  | tt fref_mhz=500 | 1 | 1 | met on the schematic | CI test run of commit 9ee28d4 | schematic, detector core extracted |
| loop locks and holds | at least 1 | 1 |  | tt fref_mhz=500 | 1 | 1 | met on the schematic | CI test run of commit 9ee28d4 | schematic, detector core extracted |
| static phase error after trim, transistor loop | at least -8, at most 8 | -4.234 | ps | ss fref_mhz=800 | -4.234 | 2.099 | met on the schematic | CI test run of commit 9ee28d4 | schematic, detector core extracted |
| static phase error after trim (stretch; the goal static_phase_error_total_ps adds the detector's 3 sigma) | at least -4, at most 4 | -4.234 | ps | ss fref_mhz=800 | -4.234 | 2.099 | missed on the schematic (stretch) | CI test run of commit 9ee28d4 | schematic, detector core extracted |
| deterministic jitter at lock, noiseless, 800 MHz | at most 15 | 5.217 | ps pk-pk | ss fref_mhz=800 | 2.433 | 5.217 | met on the schematic | CI test run of commit 9ee28d4 | schematic, detector core extracted |
| supply power of the transistor blocks at lock, 800 MHz, typical | at most 8 | 4.6996 | mW | tt fref_mhz=800 | 4.6996 | 4.6996 | met on the schematic | CI test run of commit 9ee28d4 | schematic, detector core extracted |
| detector residual after trim, sigma over mismatch samples | at most 2.666 | 1.2416 | ps | tt, sigma of 30 samples | 1.2416 | 1.2416 | met on the schematic | CI test run of commit 9ee28d4 | schematic, detector core extracted |
| output duty cycle at 800 MHz for a 50 % input, mean +- 3 sigma of line and buffer mismatch | at least 46, at most 54 | 51.513 | % | tt fref_mhz=800, 3sigma of 30 samples | 48.878 | 51.513 | met on the schematic | CI test run of commit 9ee28d4 | schematic |
| output duty cycle at 800 MHz for a 50 % input, nominal | at least 46, at most 54 | 51.277 | % | ss fref_mhz=800 | 49.023 | 51.277 | met on the schematic | CI test run of commit 9ee28d4 | schematic |
| random jitter added relative to the reference, 10 kHz to 100 MHz, less bang-bang dither | at most 2 | 0.36852 | ps rms | ss fref_mhz=500 | 0.23566 | 0.36852 | met on the schematic | CI test run of commit 9ee28d4 | model (fitted to the corner's block benches) |
| lock from reset with trim and coarse search, 500 MHz | at most 5 | 1.408 | us | tt fref_mhz=500 | 1.12 | 1.408 | met on the schematic | CI test run of commit 9ee28d4 | model (fitted to the corner's block benches) |
| model less transistors, settling time after a 40 ps step in spine delay | at least -20, at most 20 |  | % |  |  |  | not measured | — | — |
| monitor report less an applied 20 ps skew | at least -4, at most 4 |  | ps |  |  |  | not measured | — | — |
| edge shift for 20 mV pk-pk supply ripple at 10 MHz (stretch) | at most 20 |  | ps pk-pk |  |  |  | not measured (stretch) | — | — |
| failed checks of the logic bench, RTL and synthesised netlist | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | CI test run of commit 9ee28d4 | RTL and synthesised netlist |
| worst setup slack of the placed and routed logic, slow and fast corners | at least 0 | -0.2383 | ns | tt | -0.2383 | -0.2383 | missed | CI test run of commit 9ee28d4 | extracted (routed logic) |
| worst hold slack of the placed and routed logic, slow and fast corners | at least 0 | 0.1322 | ns | tt | 0.1322 | 0.1322 | met | CI test run of commit 9ee28d4 | extracted (routed logic) |
| routing and DRC violations of the logic's layout | at most 0 | 0 |  | tt | 0 | 0 | met | CI test run of commit 9ee28d4 | extracted (routed logic) |
| logic power at 100 MHz from the routed netlist, typical | at most 8 | 9.8336 | mW | tt | 9.8336 | 9.8336 | missed | CI test run of commit 9ee28d4 | extracted (routed logic) |
| carries up and down at 500-800 MHz: pulses cut, added, or off 50 +- 4 % high time, and edges off their code's settled delay by more than 1 LSB | at most 0 |  |  |  |  |  | not measured | — | — |
| the logic's lock output rises in the lock run, from the preset codes, within the bench's update limit | at least 1 | 1 |  | tt fref_mhz=500 | 1 | 1 | met on the schematic | CI test run of commit 9ee28d4 | schematic, detector core extracted |
| codes the fine line takes in the logic's lock block: a 1-LSB limit cycle | at most 2 | 2 |  | tt fref_mhz=500 | 2 | 2 | met on the schematic | CI test run of commit 9ee28d4 | schematic, detector core extracted |

Time of each bench run in that run (wall seconds, runs in parallel on 8 cores; — where the bench prints no time):

| bench | run | seconds |
|---|---|---|
| detector | tt_sample_1 | — |
| detector | tt_sample_10 | — |
| detector | tt_sample_11 | — |
| detector | tt_sample_12 | — |
| detector | tt_sample_13 | — |
| detector | tt_sample_14 | — |
| detector | tt_sample_15 | — |
| detector | tt_sample_16 | — |
| detector | tt_sample_17 | — |
| detector | tt_sample_18 | — |
| detector | tt_sample_19 | — |
| detector | tt_sample_2 | — |
| detector | tt_sample_20 | — |
| detector | tt_sample_21 | — |
| detector | tt_sample_22 | — |
| detector | tt_sample_23 | — |
| detector | tt_sample_24 | — |
| detector | tt_sample_25 | — |
| detector | tt_sample_26 | — |
| detector | tt_sample_27 | — |
| detector | tt_sample_28 | — |
| detector | tt_sample_29 | — |
| detector | tt_sample_3 | — |
| detector | tt_sample_30 | — |
| detector | tt_sample_4 | — |
| detector | tt_sample_5 | — |
| detector | tt_sample_6 | — |
| detector | tt_sample_7 | — |
| detector | tt_sample_8 | — |
| detector | tt_sample_9 | — |
| duty | ff_fref_mhz_800 | — |
| duty | ss_fref_mhz_800 | — |
| duty | tt_fref_mhz_800 | — |
| duty | tt_fref_mhz_800_sample_1 | — |
| duty | tt_fref_mhz_800_sample_10 | — |
| duty | tt_fref_mhz_800_sample_11 | — |
| duty | tt_fref_mhz_800_sample_12 | — |
| duty | tt_fref_mhz_800_sample_13 | — |
| duty | tt_fref_mhz_800_sample_14 | — |
| duty | tt_fref_mhz_800_sample_15 | — |
| duty | tt_fref_mhz_800_sample_16 | — |
| duty | tt_fref_mhz_800_sample_17 | — |
| duty | tt_fref_mhz_800_sample_18 | — |
| duty | tt_fref_mhz_800_sample_19 | — |
| duty | tt_fref_mhz_800_sample_2 | — |
| duty | tt_fref_mhz_800_sample_20 | — |
| duty | tt_fref_mhz_800_sample_21 | — |
| duty | tt_fref_mhz_800_sample_22 | — |
| duty | tt_fref_mhz_800_sample_23 | — |
| duty | tt_fref_mhz_800_sample_24 | — |
| duty | tt_fref_mhz_800_sample_25 | — |
| duty | tt_fref_mhz_800_sample_26 | — |
| duty | tt_fref_mhz_800_sample_27 | — |
| duty | tt_fref_mhz_800_sample_28 | — |
| duty | tt_fref_mhz_800_sample_29 | — |
| duty | tt_fref_mhz_800_sample_3 | — |
| duty | tt_fref_mhz_800_sample_30 | — |
| duty | tt_fref_mhz_800_sample_4 | — |
| duty | tt_fref_mhz_800_sample_5 | — |
| duty | tt_fref_mhz_800_sample_6 | — |
| duty | tt_fref_mhz_800_sample_7 | — |
| duty | tt_fref_mhz_800_sample_8 | — |
| duty | tt_fref_mhz_800_sample_9 | — |
| flow | tt | 1954 |
| line | ff | 403 |
| line | ss | 371 |
| line | tt | 399 |
| lock | ff_fref_mhz_500 | 1626 |
| lock | ff_fref_mhz_800 | 1281 |
| lock | ss_fref_mhz_500 | 1274 |
| lock | ss_fref_mhz_800 | 1188 |
| lock | tt_fref_mhz_500 | 1459 |
| lock | tt_fref_mhz_800 | 1221 |
| logic | tt | 47 |
| model | ff_fref_mhz_500 | — |
| model | ss_fref_mhz_500 | — |
| model | ss_fref_mhz_800 | — |
| model | tt_fref_mhz_500 | — |

Lock bench, run by run (— where the run printed no figure, e.g. ended by its time limit):

| run | start_error_ps | locked | static_error_ps | dj_pp_ps | power_mw | periods_in_line | trim_code_before | trim_code_after | code_min | code_max | sign_run_max | window_codes | sign_setup_t | sign_hold_t | seconds_per_update |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| lock ff_fref_mhz_500 | 39.988 | 1 | -0.381 | 2.760 | 3.5164 | 1 | 128 | 137 | 30 | 31 | 1 | 2 | 2.565 | 5.421 | 33.7 |
| lock ff_fref_mhz_800 | 38.094 | 1 | 1.102 | 2.433 | 5.1038 | 1 | 128 | 134 | 28 | 29 | 1 | 2 | 2.617 | 5.374 | 26.5 |
| lock ss_fref_mhz_500 | 39.960 | 1 | 1.595 | 4.820 | 2.9137 | 1 | 128 | 198 | 43 | 44 | 1 | 2 | 2.630 | 5.368 | 26.4 |
| lock ss_fref_mhz_800 | 40.078 | 1 | -4.234 | 5.217 | 4.1835 | 1 | 128 | 195 | 13 | 14 | 1 | 2 | 2.705 | 5.290 | 24.5 |
| lock tt_fref_mhz_500 | 35.070 | 1 | 2.099 | 4.520 | 3.1849 | 1 | 128 | 180 | 41 | 42 | 1 | 2 | 2.597 | 5.398 | 30.3 |
| lock tt_fref_mhz_800 | 34.813 | 1 | 1.399 | 4.260 | 4.6996 | 1 | 128 | 179 | 29 | 30 | 1 | 2 | 2.654 | 5.339 | 25.2 |
<!-- end of results table -->

The run in this table is the CI test run of commit 9ee28d4 (`.ci/run` on a
fresh clone with an empty HOME, 2026-12-23 12:31-13:38, `make test` 3985 s on
eight cores, SIGNOFF OPEN). Every lock run locked and the logic's `lock`
rose, with a one-code limit cycle at all six points, and `sign_q` changed
no later than 2.565 T before a `clk_lgc` edge and no earlier than 5.290 T
after one. The duty rows, the flow's hold and DRC rows and every row met
before are met. Not met, and listed in `signoff/pending` with their
reasons: the routed logic's setup (-0.2383 ns at the slow corner), its
power (9.8336 mW) and so the power sum (14.533 mW against 8). The static
error at ss, 800 MHz (-4.234 ps) misses the stretch row's 4 ps, and the
goal `static_phase_error_total_ps` reads 7.9589 ps against 8. The detector
core's own configuration passed DRC, LVS, row K at every corner and its
layout fault. The flow bench took 1954 s on one core in that run. Commits
after it change documents, the pending list, this table, and the layout
plot script, which CI does not run.

## State of release 4, part 1

- `sign` and `mon_sign` are retimed once an update, on the receiver's
  falling edge 5.5 periods after the edge that raises `clk_lgc` (div8's new
  output `phase5` gates the retiming clock). They change only between
  5.2 T after a `clk_lgc` edge and 2.5 T before the next one at 500-800 MHz
  and every corner, and the decision still comes from an edge through the
  codes of the previous update (integration notes, section 23). Every lock
  run prints the window it saw (`sign_setup_t`, `sign_hold_t`).
- The logic is placed and routed by `benches/flow.tcl` (`make flow`), with
  Yosys and the stock OpenROAD flow on sky130_fd_sc_hd at the kit's slow
  and fast corners, the measured sign window and the code register's load
  window in its SDC. Hold and DRC are met. Setup misses by 0.238 ns at the
  slow corner, and the logic draws 9.83 mW at 100 MHz, so the power rows
  are not met. Clock gating is the next step (flow notes, `signoff/pending`).
- `benches/duty.tcl` measures the duty at `clk_out` at the lock codes,
  nominal at every corner and over 30 mismatch samples at tt. The fine
  line's output pfet was widened to centre it (duty notes).
- Repairs of the release-3 review: a re-trim or monitor start on a carry's
  update waits one update (RV33), a garbled waveform stops the reader
  (RV38), `make lock` plots under `build/` (RV39), the review record is the
  short table, and every block deck drives `ref_in` through the reference
  driver.

## State of release 3

- Built: the detector split into `detector_front` (schematic) and
  `detector_core`, drawn in one Magic Tcl script (`layout/detector_core.tcl`,
  2415 um², DRC clean in Magic and KLayout, LVS clean, its planted fault
  `layout_hold_open` caught by LVS); every bench of `signoff/harnix.toml`
  simulates the core's extraction (capacitance only). The comparator was
  redrawn and resized for its drawn load, its precharge widened so that the
  hold node carries no memory of the last decision, and the sampler clock's
  driver widened so that a decision near the threshold is latched (detector
  notes, failures 22 to 24; detector layout notes).
- Every lock run goes on until the logic's `lock` rises (row `lock_flag`)
  and reads its window on the logic's own lock block (row `limit_cycle`,
  at most 2 codes). In the CI test run of commit e4e2e49 the cycle is one
  code at five of the six points and
  spans 3 codes at ff, 500 MHz, where the 2.6 ps LSB puts a code within
  about 0.1 ps of the detector's flip (`signoff/pending`).
- C is measured for the steps on both sides of the lock tap, for any zero
  position, and a failed calibration is flagged in STATUS (`c_unmeasured`,
  `search_fail`, `trim_railed`), each with its logic-bench case. Start-up
  from reset on transistors with no preset codes and no preset C: at ss,
  800 MHz C 37 and 37 against the probe's 37.62 and 38.00; at ff, 500 MHz
  C 35 and 35 against 35.57 and 35.50, `lock` at edge 89 (design-time runs
  of 2026-12-22 18:54 and 2026-12-23 01:26; logic notes, "Start-up on
  transistors").
- A carry uses the C of the step it crosses. The first crossing of a step
  that dac8 cannot reach lands up to 3.12 LSB off against 2 (four attempts,
  out of reach on this hardware; logic bench, 2026-12-23 00:23;
  `signoff/pending`, RV22).
- Every bench drives `ref_in` through `spice/refdrv.sp` (60 ps 10-90 % at
  the port). The static error figures hold for this driver's edges (59-60 ps
  at tt, 69-72 ps at ss, 49-53 ps at ff, 10-90 % at `ref_in`, the
  `refdrv_edge` deck of 2026-12-22 18:20). A slower edge moves the static
  error by about +0.17 ps per ps (the `core_zero` runs of 2026-12-21, DR5),
  and a 120 ps edge at ss gave +8.63 ps, which misses the row (the lock run
  of the release-3 review, RV28). Both were measured before the detector
  changes of its failure 25, which left its input NANDs as they were. `make benchtests` checks the
  benches' own measurements on synthetic runs.
- Not met, with their reasons in `signoff/pending`: the falling trim
  (RV7), the detector's power against its budget, the monitor's bench
  (the next issue), the duty bench and the logic's flow (release 4), and
  the other block budgets listed there.

## State of release 2

- Built, one block a file: the entry-selected coarse line and `tapdec`
  (two gate levels, both polarities of the tap code from the register);
  the fine line without memory (transmission-gate units with keepers on the
  register's load edge), its bit drivers one inverter to fb and two to ft;
  the code register in two quiet windows (tap latches while the received
  reference is low, fine pulsed latches after the falling clock edge leaves
  the fine line, their pulse's p from its own NAND); the detector's phase
  splitters and its input buffers (the static error's cause: detector
  notes, failure 14), the falling trim's extra pull-up an lvt device; the
  spine end's edge at 60 ± 15 ps at every corner; dividers (clk_lgc and
  the line watchdog's alive) whose TSPC stages hold their state when their
  clock stops (DR3); the complete logic with
  its Yosys netlist in the logic bench; the lock bench with the logic's
  trim on the transistors, at T/200 over the whole run; the carry bench;
  the model bench and its agreement run; the lock bench's 31/32 and
  start-up modes. Every design-time run starts ngspice with signoff's
  start-up lines (`spice/init/.spiceinit`).
- Measured outside CI (design-time runs; their figures and runs are in
  `signoff/pending`, the review record and the notes):
  - the 31/32 lock runs (row dj_31_32, limit 15 ps) on the final cells
    (commit 7a56a74), 2026-12-22 02:14-02:49: DJ 12.26 ps ss, 8.74 tt, 4.83
    ff, each limit cycle across 31/32 (the offset aimed by hand: integration
    notes, section 22); met at every corner, not in CI;
  - the agreement runs (row model_agreement, +-20 %) on the final cells,
    2026-12-22 02:14-03:00: model less transistors +25.0 % ss, +9.1 % tt,
    +7.1 % ff with the model's line path on the core's own loads (attempt
    3; on the cells before the dividers' keepers +11.1 / 0.0 / +7.1 %):
    not met at ss, where the loop's limit-cycle phase at the step moves its
    count by one update (model notes, failure 12); not in CI;
  - the carry bench at 500-800 MHz at ss, tt and ff on the fine-bit path
    of commit 2667c62 (2026-12-21 18:05-19:00): 0 failures in all fifteen
    runs, high time 50.40-53.19 %, worst edge 0.971 LSB (row carry met at
    design time, not in CI);
  - the start-up bench (DR3): boot preset from a supply ramp and from dead
    operating points at ss and ff; the watchdog's case at ss, tt and ff
    (2026-12-22 00:30-01:23): held dead, the line runs again 4-5 clk_lgc
    edges after the kill at every corner, with keepers in the alive
    divider's toggle stages (without them its nodes leaked on the stopped
    line at ss and faked an alive change: 6 edges);
  - the six lock runs with the lock window's edges of commit 3d62723
    (2026-12-21 23:34 and 2026-12-22 00:08): DJ 5.1-13.9 ps, static error
    -1.66 to +1.78 ps, start error 36.5-40.3 ps, N = 1 (benches notes, "The
    lock window's edges");
  - cost: 24.0 s of CPU an update of the whole loop at tt, 800 MHz (the
    68-80 s an update of earlier runs were wall seconds on an
    oversubscribed machine; benches notes, "Cost profile of the whole
    loop");
  - the detector's falling trim -3.02 / -1.87 / +2.93 ps (tt / ss / ff)
    against 2; DR4's trim off both rails at every corner.
- Not met, with their reasons in `signoff/pending`: the agreement at ss
  (three attempts); the carry and 31/32 rows are met at design time, and
  these three benches are not in the sign-off run (about
  250 core-minutes more than CI's 87 minutes hold; RV2); the falling trim
  (RV7); DR3's watchdog fire while tracking (not run); block
  budgets (detector power, the receiver's load, tau0 at ss with the core's
  loads (DR8), tapdec's settling, the coarse steps' spread under mismatch,
  the fine bits' spread at the banks); the benches of releases 3 and 4.
- Each block's sizes, figures against budget and design failures are in
  `doc/notes/`; the review record is `doc/design_review.rst`.

## Commands

- `make lock` — the typical lock transient at 800 MHz on transistors (logic in
  d_cosim: configuration, the rising trim on the transistors, then tracking
  from preset codes 42 ps late of the probed settle point until the logic's
  `lock` rises, at most 48 updates at tt), with its figures
  printed. Its run folder (`build/lock/tt_800`) and its plot
  (`build/plots/lock_tt_800.png`, drawn by `tools/plot_lock.py`;
  `CORNER=ss` gives `lock_ss_800`) are written under `build/`, so your
  checkout is left unchanged. It takes about 20 minutes of one
  core (1258 s of CPU in the CI test run of commit 5f0f09e: 27.6 s an update
  of the whole loop, 32 updates and the probe), longer when the machine has
  more simulations than cores.
- `make doc-plots` — rewrites the committed plot `doc/plots/lock_tt_800.png`
  from a finished lock run folder (`LOCK_RUN=`, by default
  `build/lock/tt_800`), and stops when the folder holds no `lock_log.csv`.
  The committed plot is the tt, 800 MHz lock run of the CI test run of
  commit 5f0f09e, drawn from its run folder.
- `make test` — the project's test command, as CI runs it: the bench tests
  (`make benchtests`, the benches' own measurements on synthetic runs, a few
  seconds), netlists from the schematics, the drawn detector core (`make
  layout`, Magic), the logic's Verilator model, `signoff run signoff/detector_core.toml` (the core's DRC,
  LVS, extraction, its row K and its layout fault), `signoff run
  signoff/harnix.toml` (every bench at every corner), then the pending list
  `signoff/pending`.
- Both install the Python packages they import (NumPy, SciPy, Matplotlib)
  when missing (`make pydeps`).
- `make flow` — the logic's OpenROAD flow and its timing, DRC and power
  (`benches/flow.tcl`, about 20 minutes on 3 cores, 40 on one).
- While designing: `make line CORNER=ss`, `make lock CORNER=tt`, block benches
  with `tclsh benches/blk.tcl benches/blocks/DECK.sp CORNER`, the model bench
  with `python3 benches/model.py -corner ss -fref 800`, the agreement run
  with `python3 benches/model.py -corner ss -fref 800 -agreement`, the duty bench with `signoff sim signoff/harnix.toml duty --corner ss`, the carry
  bench with `tclsh benches/carry.tcl -corner tt`, the 31/32 lock run with
  `tclsh benches/lock.tcl -corner ss -fref 800 -mode 3132 [-aim 29]` (the
  offset aims the probe's placement at fine 29 where a first run settled
  above 31/32: integration notes, section 22), the start-up bench
  with `tclsh benches/lock.tcl -corner ss -fref 800 -mode startup -start ramp`. Every design-time ngspice run starts
  with `spice/init/.spiceinit`, the lines signoff uses (the kit's
  compatibility mode).

## Tools the project needs

ngspice 45 (with XSPICE d_cosim), xschem, Magic, netgen and KLayout (the
drawn core's checks), Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (the logic's flow), Icarus Verilog, Tcl, Python 3 with NumPy, SciPy and Matplotlib, the SKY130 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run`
judges every row of the specification at every corner; only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed, with its reason, in `signoff/pending`.
