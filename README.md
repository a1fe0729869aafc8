# Harnix — deskew DLL for a 500–800 MHz converter clock (SKY130)

Harnix is a first-order, bang-bang, digitally controlled delay-locked loop that
aligns a data converter's sampling clock, after a replica of its clock spine,
to the reference edge. It is built on SKY130 at transistor level (1.8 V ± 5 %,
−40 to 110 °C), with its controller in SystemVerilog. The delay from `ref_in`
through the receiver, a 32-tap coarse line, a 6-bit fine line, the output
buffer and the spine replica is servoed to one reference period, so the spine
end's rising edge lands on the next reference rising edge. A sampling phase
detector turns the skew into a voltage on a MIM hold capacitor and a StrongARM
comparator gives its sign; the logic, clocked at the reference divided by 8,
steps the fine code once per update and carries into the coarse line.

This is release 1: the whole loop on first-cut transistors, closed at the
typical corner by a minimal up/down counter running in ngspice through d_cosim
(Verilator). The specification's limits and what is still open are listed in
the results table and in `signoff/pending`.

## Block diagram

```
 ref_in ─┬─> rx ──┬──> coarse_line ──> fine_line ──> outbuf ──> clk_out (converter's spine driver)
         │        │   32 loaded inv.   6-bit switched    │
         │        │   pairs, NAND taps  MOS loads        └──> spine replica ──> spine_end
         │        │        ^ sel[31:0]     ^ f[5:0]                                  │
         │        │        └── code register (TSPC, async preset tap 1 / fine 32) ◄─ strobe,
         │        │            loads on the strobe retimed twice on the coarse      codes
         │        │            line's rising output edge                             │
         │        ├─> detector: ramp of the ref edge ─> sampler ─> C_hold (MIM) ─> SA1 ─> sign
         └────────┼─> detector: mux(trim ? ±ref_in : spine_end) ─> rx replica ─> sampler clock
                  │   dac8 (trim) ─> SA1 threshold;  dac8 (monitor) ─> SA2 threshold ─> mon_sign
                  └─> div8 ─> clk_lgc ─> logic (SystemVerilog): fine/coarse codes, strobe
                      sign retimed on the receiver's falling edge ─────────────────┘
```

Blocks (one xschem leaf schematic each in `xschem/`): `rx`, `coarse_line`,
`fine_line`, `outbuf`, `spine`, `detector`, `dac8` (twice), `tspc_dff`,
`tspc_dffr`, `clkinv`, `div8`. The analog top with the code register and the
retiming is hand-written SPICE (`spice/harnix_core.sp`); the controller is
`rtl/harnix_ctrl.sv`. Each block's sizes, measured figures and design failures
are in `docs/notes/`; the design review's findings and their tests are in
`docs/review.md`.

## Results

<!-- results table: written by tools/results_table.py (make table) from a sign-off run's spec/table.md; the one below is from design-time runs -->
No complete sign-off run finished in this session: the first one (CI test
of 2026-12-20 10:12) ran out of session time in its lock bench runs, and its
line bench passed the then 40-minute limit. The figures below come from the
design-time runs of the same benches named in each row, all on the schematic
netlists (view: schematic). `make table`, after `make test`, replaces this
table with the sign-off run's own (`tools/results_table.py`).

| Row | Limit | Figure | Where | Run | View |
|---|---|---|---|---|---|
| coarse line range, tap 31 less tap 0 | at least 2 ns at ff | 2.212 ns | ff | line bench, 2026-12-20 10:56 | schematic |
| fine span over the largest coarse step | at least 1.25 | 1.80 tt, 1.67 ss, 1.90 ff | all | line bench, tt 09:40, ss 09:41 (edges re-read 10:07), ff 10:56 | schematic |
| largest fine step | at most 6 ps at ss | 3.54 ps | ss | line bench, ss 09:41 (edges re-read 10:07) | schematic |
| smallest fine step (monotonic) | at least 0 ps | 1.51 tt, 1.56 ss, 1.81 ff | all | as above | schematic |
| tau0 (DR8, no row) | | 0.971 tt, 1.269 ss, 0.745 ns ff | all | as above | schematic |
| initial error of the preset codes | at least 30 ps | 39.6 ps | tt 800 MHz | lock bench, 2026-12-20 10:11 | schematic |
| loop locks and holds (tt) | 1 | 1 | tt 800 MHz | lock bench, 10:11 | schematic |
| static phase error (no trim yet) | +-8 ps | -10.0 ps | tt 800 MHz | lock bench, 10:11 | schematic |
| deterministic jitter at lock | at most 15 ps | 33.5 ps | tt 800 MHz | lock bench, 10:11 | schematic |
| supply power at lock | at most 8 mW | 4.61 mW | tt 800 MHz | lock bench, 10:11 | schematic |
| loop locks and holds; initial error; static error; dj; power | | locked 1; 42.2 ps; -32.2 ps; 12.9 ps; 4.32 mW (locks at N = 2) | ss 800 MHz | lock bench in the CI test of 10:12 | schematic |
| logic bench failures (RTL and netlist) | 0 | 0 | no corner | logic bench in the CI test of 10:12 | RTL, Yosys netlist |

The other rows (duty, detector residual, model, agreement, monitor, flow)
have no bench yet; they are listed in `signoff/pending`. The lock bench at
500 MHz and at ff had not finished when the session ended.

Time of each bench run (wall): line bench 22 min at ss as one sequence of
runs (09:41, five benches sharing the cores), 9 min at ff as four parallel
runs (10:56, under CI load); lock bench 55 min of one core at tt 800 MHz
(10:11); logic bench 42 s (CI test).
<!-- end of results table -->

## State of release 1

- The loop locks on transistors at the typical corner (lock bench, tt,
  800 MHz: released 39.6 ps early, locked after about 10 updates with a one-code
  limit cycle; `docs/notes/integration.md`, section "Runs"; the sign-off run
  above has every corner and 500 MHz).
- Open, with their reasons in `signoff/pending`: no offset trim yet (static
  error is the detector's untrimmed zero), the first edge after the fine
  code's 31 <-> 32 carry (deterministic jitter), tau0 above a period at ss
  800 MHz (the coarse line's OR tree), and every bench of releases 2 to 4.
- Each block's sizes, measured figures against its budget and design failures
  are in `docs/notes/BLOCK.md`; how the benches time edges is in
  `docs/notes/benches.md`.

## Commands

- `make lock` — the typical lock transient at 800 MHz on transistors (logic in
  d_cosim), with its figures printed and the plot `docs/plots/lock_tt_800.png`.
- `make test` — the project's test command, as CI runs it: netlists from the
  schematics, the logic's Verilator model, `signoff run signoff/harnix.toml`
  (every bench at every corner), then the pending list `signoff/pending`.
- While designing: `make line CORNER=ss`, `make lock CORNER=tt`, block benches
  with `tclsh benches/blk.tcl benches/blocks/DECK.sp CORNER`.

## Tools the project needs

ngspice 45 (with XSPICE d_cosim), xschem, Verilator, Yosys, Icarus Verilog,
Tcl, Python 3 with NumPy, SciPy and Matplotlib, the SKY130 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run`
judges every row of the specification at every corner; only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed, with its reason, in `signoff/pending`.
