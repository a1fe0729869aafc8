# Logic (release 1): harnix_ctrl, its d_cosim model and the logic bench

Files: `rtl/harnix_ctrl.sv` (controller), `rtl/harnix_cosim.v` (d_cosim
wrapper), `rtl/tb/harnix_ctrl_tb.sv` (logic bench), `benches/logic.tcl` (its
command script), `benches/blocks/logic_cosim_smoke.sp` (d_cosim smoke deck),
`rtl/logic.mk` (targets `logic-model`, `logic-bench`).

## What it does

clk = clk_lgc (fin/8); one update per rising edge.

| state | sel | fine | next |
|---|---|---|---|
| reset (rst_n = 0) | onehot(preset_tap), at once | preset_fine, at once | held; the registers load the presets every edge |
| release | presets for two more updates | | two-flop release synchroniser, then counting |
| track, sign = 0 (UP) | k | f + 1 | at f = 63: make up |
| track, sign = 1 (DOWN) | k | f − 1 | at f = 0: make down |
| make up | {k, k+1} | 63 (unchanged) | break: k+1, fine 63 − C |
| make down | {k−1, k} | C, loaded with the make | break: k−1, fine stays C |
| tap 31, f 63, UP / tap 0, f 0, DOWN | unchanged | unchanged | `rail` = 1 for that update |

- sign is read directly at the edge (no synchroniser stage, DR1); the analog
  side retimes it and holds it ≥ 2 T before the edge.
- The break update does not read the sign: a carry always completes.
- strobe = clk: high for the first half of every update, during reset too
  (DR2: the analog side retimes it and loads the code register on its edge).
- sel is never empty; one bit, or two adjacent bits during a make (DR3).
- Hysteresis needs C in 1..62 (the spec's C ≈ 30: span ≥ 1.25 steps).

Presets are inputs (quasi-static): the lock bench can slide the coarse preset
(DR2's run) without rebuilding the model.

## d_cosim model

`make logic-model` runs `ngspice vlnggen ../../rtl/harnix_cosim.v
../../rtl/harnix_ctrl.sv` in build/cosim and checks that
build/cosim/harnix_cosim.so exists (vlnggen can quit with status 0 after a
failed Verilator run). Build time ≈ 18 s.

Port order of the d_cosim instance (header of rtl/harnix_cosim.v):
`[clk rst_n sign pt4..pt0 pf5..pf0 c5..c0] [strobe rail f5..f0 sel31..sel0]`,
each vector MSB first. Clock-to-output is the model's `delay` parameter (500 ps
in the smoke deck: a sky130_fd_sc_hd flop plus the tap decode at tt).

Smoke deck: `tclsh benches/blk.tcl benches/blocks/logic_cosim_smoke.sp tt`:
presets tap 5, fine 59, C = 30, sign 0; prints per update
`59 59 59 59 60 61 62 63 63({5,6}) 33(tap 6) 34 ...`, `smoke_failures = 0`;
with a missing library it prints `Cannot open shared library`, the codes stay
0, it prints an error line and exits 1.

## Logic bench

`make logic-bench` (tclsh benches/logic.tcl, ≈ 22 s): the bench on the RTL
(Verilator 5.046, --binary --timing), Yosys (read_slang, synth, dfflibmap,
abc on the tt liberty, no lpflow/probe cells), the same bench on the netlist
(Icarus 13, kit functional models, -DUNIT_DELAY=#1). One fixed-seed xorshift
drives both runs; the script fails if their check counts differ.

Plant: tau = T0 + STEP·(lowest selected tap) + LSB·fine against a target
(STEP 90 ps or 95 ps, LSB 3 ps, C = 30); sign = tau > target, at latency 0
(codes of edge n−1) or 1 (edge n−2). A reference model of the table above is
compared at every update, plus named checks: reset and presets (before any
edge, during reset, two held updates after release), sel shape, one step per
update, carry up and down with their fine jumps and hysteresis, saturation and
rail at both ends, strobe in both half-updates, lock at 12 targets (across
carries, and with a coarse step that is not C codes).

| figure | value | limit |
|---|---|---|
| failures (RTL + netlist) | 0 | 0 |
| checks per run | 40267 over 5766 updates | |
| lock, latency 0: fine pk-pk / sign runs / coarse changes | 1 code / 1 / 0 at every target | DR1 |
| lock, latency 1 (printed only) | 3 codes, runs of 3 | DR1's failing case |
| cells (sky130_fd_sc_hd, tt liberty) | 226 (17 flops) | |
| area | 1699 µm² | |

The bench was checked against deliberate bugs (not kept in the tree): the down
carry loading C at the break, an empty sel during the make, no saturation at
tap 31, no hysteresis (fine 0 after an up carry), a strobe gated by reset,
presets not driven before the first edge, and one update of sign latency:
each gave failures on the RTL, and the first also on its synthesised netlist.

## Design failures, cause and fix

1. **A 40-bit output vector came out wrong in ngspice.** Cause: ngspice's
   Verilator shim tests output bit i with `1 << i` (int); on a 64-bit port bits
   31 and up read wrong (bit 31 sign-extends, bits 32+ are undefined). Checked
   with a 40-bit test model: bits 39..36 read 0, bits 32 and 31 read 1. Fix:
   outputs as an 8-bit `aux` and a 32-bit `sel`; Verilator lists ports by width
   class then declaration, and `aux` is also first by name and declaration, so
   the order is the same under every rule. The smoke deck checks it.
2. **Two d_cosim instances of one library (a page bit to split the outputs)
   crashed ngspice** (segmentation fault after "Duplicate value 1 in
   cm_irreversible()"). Cause: both instances get the same dlopen handle and
   share the shim's static state. Fix: one instance, two output ports (1.).
3. **The smoke deck ran with a comment line as its cell list.** Cause: an empty
   `* cells:` line; blk.tcl's `\s*` crosses the newline and takes the next
   line. Fix: no cells line in a behavioural deck (reported for blk.tcl).
4. **`check -assert` after mapping said every output had no driver.** Cause:
   the liberty cells were unknown modules to Yosys, so their output pins had
   no direction. Fix: `read_liberty -lib` first. abc also picked
   `lpflow_inputiso1p`/`isobufsrc` isolation cells: excluded with -dont_use.
5. **The netlist failed the reset check taken 1 ns after rst_n fell.** Cause:
   the functional flop models carry the 1 ns unit delay on their reset path
   too, so the check raced the run flop. Fix: the check waits 2 ns (still
   before the next edge); the RTL is unchanged.

## Open

- Release 2 logic (sequencer, trim, search, lock/loss-of-lock, watchdog of
  DR3, registers, monitor) is not here; `rail` is the hook for loss of lock.
- The netlist run is functional (unit delay); timing at 100 MHz and the logic
  power (budget 0.6 mW) are the flow's rows (`flow.*`).
- An rst_n release within a flop's recovery window of a clk edge is handled
  by the two-flop synchroniser; the bench releases reset mid-update only.

## Rules for the parts not built yet (second review, cases 3 to 5)

Written here so that release 2 builds them in; each case is also a row of
`signoff/pending` until its run exists.

- Monitor scale (case 3): the coarse steps that no reference edge can lock at
  both ends (about five at 800 MHz tt, eight at ff) take the mean of the steps
  measured at both edges; the coarse line's step uniformity, mismatch
  included, is to be held to about ±3 %, and this error enters the monitor's
  budget. Run: the monitor bench at 800 MHz, tt and ff.
- Lock while the monitor runs (case 4): `lock` is held low from the moment the
  monitor leaves the rising edge until the loop has locked again to the
  rising edge with the rising trim. Check: the logic bench, with the monitor
  sequence run while locked.
- Trim drift (case 5): while locked, the rising trim is repeated at intervals
  with the delay codes held, then tracking resumes. Run: a lock run that trims
  at one temperature and measures the static error at the other.
