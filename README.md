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
This table is assembled by hand from two runs, each figure naming its run:
"S" is the sign-off run of commit ebf0f59 (`signoff run -j 9
signoff/harnix.toml --only spec` on a fresh clone, 2026-12-21 07:52: every
bench at every corner; the lock bench and every block as in this commit),
"C" the CI test run of commit 74bc937 (`.ci/run` on a fresh clone with an
empty HOME, 2026-12-21 06:49: the same circuits, line, model and logic
benches; its lock runs placed the preset on the early side). Later commits
change no figure: the logic bench's exit status, the line bench's priority,
a bench time limit. `make table` regenerates this table from a whole run's
`spec/table.md`. All figures are on the schematic netlists.

| Row | Limit | Worst figure (where) | All runs | Run | Status |
|---|---|---|---|---|---|
| coarse_range | at least 2 ns, ff | 2.8825 ns | ff | S | met |
| fine_span | at least 1.25 steps | 1.5606 (ss) | 1.6669 ff, 1.5606 ss, 1.6582 tt | S | met |
| fine_step | at most 6 ps, ss | 4.822 ps | ss | S | met |
| fine_monotonic | at least 0 ps | 1.783 ps (ff) | 1.783 ff, 2.893 ss, 2.389 tt | S | met |
| lock_start | at least 30 ps | 39.027 ps (ff 500) | ss 500 46.130, ss 800 40.135, tt 500 41.114, tt 800 39.985, ff 800 39.797, ff 500 39.027 | S | met |
| lock_tt | 1 | 1 | tt 500, tt 800 | S | met |
| lock | 1 | 1 | every corner, 500 and 800 MHz | S | met |
| static_error | ±8 ps | -2.726 ps (ss 800) | ss 500 -1.296, ss 800 -2.726, tt 500 0.974, tt 800 1.817, ff 800 0.825, ff 500 1.631 | S | met |
| static_error_stretch | ±4 ps (stretch) | as static_error | | S | met (stretch) |
| dj | at most 15 ps, 800 MHz | 13.094 ps (ss 800) | ss 13.094, tt 9.763, ff 7.344 | S | met |
| power_analog | at most 8 mW, tt 800 | 4.2476 mW | tt 800 | S | met |
| rj | at most 2 ps rms, ss | 0.372897 ps (ss 500) | ss 500 0.372897, ss 800 0.265633 | S | met |
| lock_time | at most 5 µs, 500 MHz | 1.504 µs (ff) | ss 1.008, tt 1.168 (S); ff 1.504 (C: the S run's ff model run passed its 30-minute limit under two sign-off runs at once) | S, C | met |
| logic | 0 failures | 0 (40322 checks) | RTL and netlist | S | met |
| carry (the project's row) | 0 failures | 1 to 4 failures at 560-800 MHz, ss and tt | design-time carry bench runs 2026-12-21 00:24-01:12 | — | not met (pending; bench not in CI) |
| detector_residual, duty, duty_mismatch, model_agreement, monitor, flow_*, power_logic | | not measured | | — | bench not built (pending) |

Lock bench, run by run (S): trim code after the rising trim (128 before),
start error, static error, DJ over the window's every edge (200 steps a
period), power over the window, wall seconds of the run (probe included):

| run | trim after | start error (ps) | static error (ps) | DJ (ps) | power (mW) | seconds |
|---|---|---|---|---|---|---|
| ss 500 MHz | 120 | 46.130 | -1.296 | 12.389 | 2.6925 | 4888 |
| ss 800 MHz | 120 | 40.135 | -2.726 | 13.094 | 3.8696 | 4550 |
| tt 500 MHz | 96 | 41.114 | 0.974 | 13.494 | 2.9424 | 5441 |
| tt 800 MHz | 96 | 39.985 | 1.817 | 9.763 | 4.2476 | 4896 |
| ff 800 MHz | 40 | 39.797 | 0.825 | 7.344 | 4.6824 | 5451 |
| ff 500 MHz | 44 | 39.027 | 1.631 | 8.821 | 3.2130 | 6525 |

Every lock run: `periods_in_line = 1`, the largest time step over the
window T/200. Wall times of the S run are those of two sign-off runs
sharing the machine from its start to 08:55; the C run (alone until
07:52): lock ss 800 MHz 3343 s (73.8 s an update of the whole loop), tt
800 3639 s (74.9 s), ss 500 3633 s (80.9 s); line bench 928-992 s a corner;
model runs 12-18 minutes; logic 55 s; the two planted faults 1172 s (the
line fault caught; the logic fault uncaught, fixed since: benches notes,
"CI test runs of 2026-12-21"). The C run took 125 minutes in all, 62 of
them beside the S run.
<!-- end of results table -->

## State of release 2

- Built, one block a file: the entry-selected coarse line and `tapdec`
  (two gate levels, both polarities of the tap code from the register);
  the fine line without memory (transmission-gate units with keepers on the
  register's load edge); the code register in two quiet windows (tap
  latches while the received reference is low, fine latches after the
  falling clock edge leaves the fine line); the detector's phase splitters
  and its input buffers (the static error's cause: detector notes, failure
  14); the spine end's edge at 60 ± 15 ps at every corner; the complete
  logic with its Yosys netlist in the logic bench; the lock bench with the
  logic's trim on the transistors, at T/200 over the whole run; the carry
  bench; the model bench and its agreement run; the lock bench's 31/32
  mode. Every design-time run starts ngspice with signoff's start-up lines
  (`spice/init/.spiceinit`).
- Measured outside CI (design-time runs of 2026-12-21, cost: each is a
  whole-loop run of 49 to 74 minutes of one core): the 31/32 lock runs
  (DJ 9.36 ps tt, 7.35 ps ff; at ss 29.0 ps before the register's part 4
  and 16.72 ps with it: the first edge after a 32 -> 31 load is late), the
  agreement runs (model less transistors +25 % ss, -8.3 % tt, 0 % ff), the
  carry bench (3 failures at ss 800, 1 at ss 640 and 720, none at ss 560
  and tt 720-800), DR4's trim with ±45 mV and +20 ps (off both rails at
  every corner). Their figures and runs are in `signoff/pending`, the
  review record and the notes.
- Not met, with their reasons in `signoff/pending`: the carry row and DJ at
  31/32 at ss (the fine line's own bit drivers are too slow for the
  carry-down window at ss, 800 MHz); the agreement at ss; simulation cost
  (an update of the whole loop 66-104 s against 25 s, so the carry, 31/32
  and agreement runs stay out of CI); the falling trim at ss and ff (RV7);
  block budgets (detector power, the receiver's load, tau0 at ss with the
  core's loads, tapdec's settling); the benches of releases 3 and 4.
- Each block's sizes, figures against budget and design failures are in
  `doc/notes/`; the review record is `doc/design_review.rst`.

## Commands

- `make lock` — the typical lock transient at 800 MHz on transistors (logic in
  d_cosim: configuration, the rising trim on the transistors, then tracking
  from preset codes 36 ps late of the probed settle point), with its figures
  printed and the plot `doc/plots/lock_tt_800.png`. It takes about an hour
  of one core.
- `make test` — the project's test command, as CI runs it: netlists from the
  schematics, the logic's Verilator model, `signoff run signoff/harnix.toml`
  (every bench at every corner), then the pending list `signoff/pending`.
- Both install the Python packages they import (NumPy, SciPy, Matplotlib)
  when missing (`make pydeps`).
- While designing: `make line CORNER=ss`, `make lock CORNER=tt`, block benches
  with `tclsh benches/blk.tcl benches/blocks/DECK.sp CORNER`, the model bench
  with `python3 benches/model.py -corner ss -fref 800`, the agreement run
  with `python3 benches/model.py -corner ss -fref 800 -agreement`, the carry
  bench with `tclsh benches/carry.tcl -corner tt`, the 31/32 lock run with
  `tclsh benches/lock.tcl -corner ss -fref 800 -mode 3132`. Every design-time ngspice run starts
  with `spice/init/.spiceinit`, the lines signoff uses (the kit's
  compatibility mode).

## Tools the project needs

ngspice 45 (with XSPICE d_cosim), xschem, Verilator, Yosys, Icarus Verilog,
Tcl, Python 3 with NumPy, SciPy and Matplotlib, the SKY130 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run`
judges every row of the specification at every corner; only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed, with its reason, in `signoff/pending`.
