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

This is release 2, in progress: the release-1 review's repairs (entry-selected
coarse line with its tap decoder, a fine line without memory, a code register
loaded in two quiet windows, phase splitters in the detector, one simulator
set-up), the complete logic (start-up sequencer, trim, coarse search, lock and
loss of lock, watchdog, periodic re-trim, registers, the monitor's sequence),
trim in every lock run, the carry bench and the phase-domain model. What is
met and what is not is in the results table and in `signoff/pending`.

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
`tapdec`, `fine_line`, `outbuf`, `spine`, `detector`, `dac8` (twice), the
flops and clock cells of the register (`tspc_dff`, `tspc_dffr`,
`tspc_dff_pl`, `tspc_dff_tl`, `clkinv*`), `div8`. The levels above are
hand-written SPICE (`spice/harnix_core.sp`, `spice/harnix_path.sp`,
`spice/harnix_codereg.sp`); the controller is `rtl/harnix_ctrl.sv`; the
phase-domain model is `model/`. Each block's sizes, measured figures and
design failures are in `doc/notes/`; the design review's findings and their
tests are in the review record, `doc/design_review.rst`.

## Results

<!-- results table: written by tools/results_table.py (make table) from a sign-off run's spec/table.md -->
Figures from `CI test run of commit 5581bf9 (.ci/run on a fresh clone, 2026-12-20 15:59)` (`signoff run signoff/harnix.toml`, every bench at every corner on the schematic netlists; worst over corners). Rows that are not met are in `signoff/pending` with their reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Run | View |
|---|---|---|---|---|---|---|---|---|---|
| coarse line range, tap 31 less tap 0, fast corner | at least 2 | 2.2101 | ns | ff | 2.2101 | 2.2101 | met on the schematic | CI test run of commit 5581bf9 (.ci/run on a fresh clone, 2026-12-20 15:59) | schematic |
| fine line span over the largest coarse step | at least 1.25 | 1.6938 | coarse steps | ss | 1.6938 | 1.9576 | met on the schematic | CI test run of commit 5581bf9 (.ci/run on a fresh clone, 2026-12-20 15:59) | schematic |
| largest fine step, slow corner | at most 6 | 3.522 | ps | ss | 3.522 | 3.522 | met on the schematic | CI test run of commit 5581bf9 (.ci/run on a fresh clone, 2026-12-20 15:59) | schematic |
| smallest fine step (monotonic line) | at least 0 | 1.961 | ps | ff | 1.961 | 2.825 | met on the schematic | CI test run of commit 5581bf9 (.ci/run on a fresh clone, 2026-12-20 15:59) | schematic |
| initial error of the preset codes | at least 30 |  | ps |  |  |  | not measured | — | — |
| loop locks and holds at the typical corner (release 1) | at least 1 | 1 |  | tt fref_mhz=500 | 1 | 1 | met on the schematic | CI test run of commit 5581bf9 (.ci/run on a fresh clone, 2026-12-20 15:59) | schematic |
| loop locks and holds | at least 1 |  |  |  |  |  | not measured | — | — |
| static phase error after trim, transistor loop | at least -8, at most 8 |  | ps |  |  |  | not measured | — | — |
| static phase error after trim (stretch; the goal static_phase_error_total_ps adds the detector's 3 sigma) | at least -4, at most 4 |  | ps |  |  |  | not measured (stretch) | — | — |
| deterministic jitter at lock, noiseless, 800 MHz | at most 15 | 13.573 | ps pk-pk | ss fref_mhz=800 | 10.457 | 13.573 | met on the schematic | CI test run of commit 5581bf9 (.ci/run on a fresh clone, 2026-12-20 15:59) | schematic |
| supply power of the transistor blocks at lock, 800 MHz, typical | at most 8 | 4.5936 | mW | tt fref_mhz=800 | 4.5936 | 4.5936 | met on the schematic | CI test run of commit 5581bf9 (.ci/run on a fresh clone, 2026-12-20 15:59) | schematic |
| detector residual after trim, sigma over mismatch samples | at most 2.666 |  | ps |  |  |  | not measured | — | — |
| output duty cycle at 800 MHz for a 50 % input, mean +- 3 sigma of line and buffer mismatch | at least 46, at most 54 |  | % |  |  |  | not measured | — | — |
| output duty cycle at 800 MHz for a 50 % input, nominal | at least 46, at most 54 |  | % |  |  |  | not measured | — | — |
| random jitter added relative to the reference, 10 kHz to 100 MHz, less bang-bang dither | at most 2 |  | ps rms |  |  |  | not measured | — | — |
| lock from reset with trim and coarse search, 500 MHz | at most 5 |  | us |  |  |  | not measured | — | — |
| model less transistors, settling time after a 40 ps step in spine delay | at least -20, at most 20 |  | % |  |  |  | not measured | — | — |
| monitor report less an applied 20 ps skew | at least -4, at most 4 |  | ps |  |  |  | not measured | — | — |
| edge shift for 20 mV pk-pk supply ripple at 10 MHz (stretch) | at most 20 |  | ps pk-pk |  |  |  | not measured (stretch) | — | — |
| failed checks of the logic bench, RTL and synthesised netlist | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | CI test run of commit 5581bf9 (.ci/run on a fresh clone, 2026-12-20 15:59) | schematic |
| worst setup slack of the placed and routed logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured | — | — |
| worst hold slack of the placed and routed logic, slow and fast corners | at least 0 |  | ns |  |  |  | not measured | — | — |
| routing and DRC violations of the logic's layout | at most 0 |  |  |  |  |  | not measured | — | — |
| logic power at 100 MHz from the routed netlist, typical | at most 8 |  | mW |  |  |  | not measured | — | — |

Time of each bench run in that run (wall seconds, runs in parallel on 8 cores; — where the bench prints no time):

| bench | run | seconds |
|---|---|---|
| line | ff | 1504 |
| line | ss | 1460 |
| line | tt | 1502 |
| lock | ff_fref_mhz_500 | — |
| lock | ff_fref_mhz_800 | 3887 |
| lock | ss_fref_mhz_500 | 4572 |
| lock | ss_fref_mhz_800 | 3835 |
| lock | tt_fref_mhz_500 | 5341 |
| lock | tt_fref_mhz_800 | 4245 |
| logic | tt | 23 |

Lock bench, run by run (— where the run printed no figure, e.g. ended by its time limit):

| run | start_error_ps | locked | static_error_ps | dj_pp_ps | power_mw | window_start | window_updates |
|---|---|---|---|---|---|---|---|
| ff_fref_mhz_500 | — | — | — | — | — | — | — |
| ff_fref_mhz_800 | 33.562 | 1 | 6.483 | 10.457 | 4.9060 | 17 | 18 |
| ss_fref_mhz_500 | 35.814 | 1 | -30.386 | 9.165 | 2.7474 | 0 | 35 |
| ss_fref_mhz_800 | 38.438 | 1 | -31.899 | 13.573 | 4.3183 | 0 | 35 |
| tt_fref_mhz_500 | 33.547 | 1 | -10.023 | 12.014 | 2.9233 | 8 | 27 |
| tt_fref_mhz_800 | 34.643 | 1 | -9.897 | 10.982 | 4.5936 | 8 | 27 |
<!-- end of results table -->

<!-- state of release 2 -->

## Commands

- `make lock` — the typical lock transient at 800 MHz on transistors (logic in
  d_cosim: configuration, the rising trim on the transistors, then tracking
  from preset codes 32 ps off the settle point), with its figures printed and
  the plot `doc/plots/lock_tt_800.png`. It takes about an hour of one core.
- `make test` — the project's test command, as CI runs it: netlists from the
  schematics, the logic's Verilator model, `signoff run signoff/harnix.toml`
  (every bench at every corner), then the pending list `signoff/pending`.
- Both install the Python packages they import (NumPy, SciPy, Matplotlib)
  when missing (`make pydeps`).
- While designing: `make line CORNER=ss`, `make lock CORNER=tt`, block benches
  with `tclsh benches/blk.tcl benches/blocks/DECK.sp CORNER`, the model bench
  with `python3 benches/model.py -corner ss -fref 800`, the carry bench with
  `tclsh benches/carry.tcl -corner tt`. Every design-time ngspice run starts
  with `spice/init/.spiceinit`, the lines signoff uses (the kit's
  compatibility mode).

## Tools the project needs

ngspice 45 (with XSPICE d_cosim), xschem, Verilator, Yosys, Icarus Verilog,
Tcl, Python 3 with NumPy, SciPy and Matplotlib, the SKY130 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run`
judges every row of the specification at every corner; only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed, with its reason, in `signoff/pending`.
