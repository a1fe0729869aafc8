# Logic (release 2): harnix_ctrl, its d_cosim model and the logic bench

Files: `rtl/harnix_ctrl.sv` (controller), `rtl/harnix_cosim.v` (d_cosim
wrapper), `rtl/tb/harnix_ctrl_tb.sv` (logic bench),
`rtl/tb/harnix_cosim_tb.sv` (the wrapper's bench),
`rtl/tb/harnix_replay_tb.sv` (a transistor start-up trace through the RTL),
`benches/logic.tcl`
(their command script), `benches/blocks/logic_cosim_smoke.sp` (d_cosim
smoke deck), `rtl/logic.mk` (targets `logic-model`, `logic-bench`),
`tests/faults/logic_search_falling.patch` (planted fault).

Sources: "Harnix — architecture and budgets", sections "Update timing",
"Detector, trim and monitor", "Logic" and "Budgets"; "Harnix — design review
of the plan", DR1, DR3, cases 1-5, RV12-RV16.

## Interface

clk = clk_lgc (fin/8); one update per rising edge.

| port | dir | meaning |
|---|---|---|
| clk, rst_n | in | clk_lgc; asynchronous reset, synchronous release (two flops) |
| sign | in | SA1: 1 = V_hold > vth (late: step down), read at the edge, latency 0 |
| mon_sign | in | SA2: 1 = V_hold > vmon |
| alive | in | retimed toggle of the line's output, one toggle an update |
| wr_en, wr_addr[3:0], wr_data[15:0] | in | register write, at the clk edge |
| rd_addr[3:0] → rd_data[15:0] | in/out | register read, combinational |
| tap[4:0], fine[5:0] | out | codes (tap binary, decoded at the line by `tapdec`) |
| strobe | out | = clk: high for the first half of every update |
| trim, pol | out | detector in trim mode; 0 rising, 1 falling (trim and ramp) |
| trim_code[7:0], mon_code[7:0] | out | dac8 codes of SA1's and SA2's thresholds |
| lock, lol, wd_pre | out | lock; loss of lock; code-register preset (one update) |

Timing contract (also in the file's header): every output except strobe is a
flop clocked on the clk rising edge (or the asynchronous reset, which gives
tap 1, fine 32, codes 128, as the code register's own preset); the analog side
retimes strobe on the line's output and loads tap and fine in the quiet window
before a reference rising edge. `alive` must toggle once an update (for
example a toggle flop on the code register's load clock): a faster toggle
aliases at the clk samples and would fire the watchdog on a live line.

## States and rules

| state (STATUS[3:0]) | updates | what |
|---|---|---|
| 0 IDLE | | reset or CTRL.start = 0; codes tap 1, fine 32 |
| 1 SETTLE | 8 (1 with CTRL.fast) | bias settling; test mode a loads the preset codes here |
| 2 TRIM | 8 | successive approximation on trim_code, MSB first, trial 128 first, bit kept on sign = 1; trim = 1 |
| 3 SEARCH | ≤ 33 | fine 32, tap 0 upward; stops only at tap k−1 early, tap k late (low→high); high→low passed over; no edge by tap 31: again from 0 (STATUS search_fail) |
| 4 MEAS | 12 to 50 | the zero at k, the lock tap L (k, or k − 1 when the zero at k lies below fine 0), then the C of the step below L and of the step above L (see "Measuring C") |
| 5 TRACK | | one step an update; carry in one load with the C of the step crossed: 63 & UP → k+1, 63 − C(k → k+1); 0 & DOWN → k−1, C(k−1 → k); past tap 31/fine 63 or tap 0/fine 0: loss of lock and a new search (N + 1 after an underflow) |
| 6-9 MV, MV0, MG1, MG2 | 8 each | monitor: V, V0 (trim mode), G at c ∓ 8 and c ∓ 16 toward V0, successive approximation on mon_code |

- Lock: a block of 16 tracking updates with every code within ±2 of the
  block's mean (16·max − sum ≤ 32, sum − 16·min ≤ 32), no run of more than 3
  equal signs, no tap change, pol = 0 (rising edge, rising trim in place).
- Loss of lock (`lol`, high from the event until lock rises again; counted
  in STATUS[15:8]): 8 equal signs in a row while tracking, an over/underflow,
  or the watchdog, each only after lock. The loop keeps tracking after 8
  equal signs (a spine step slews back); an over/underflow searches again.
- Watchdog (DR3): no change of the synchronised `alive` at two successive
  edges → wd_pre for one update, codes tap 1, fine 32, SA1's threshold back
  to the last rising trim, a new search (in SETTLE and the start-up trim only
  the codes are preset). Then three edges of hold-off, so a line that
  restarts is not preset again while its first toggle crosses the
  synchroniser; a line that stays dead is preset every 4 updates.
- Re-trim (case 5): while locked, 256 tracking updates after the last
  (re)start of tracking, the rising trim runs again: 8 updates, codes held,
  lock held; consecutive re-trims start 264 updates apart. When the update
  due carries, the re-trim starts one update later (265 apart), with the
  codes the carry loaded (design review RV33).
- Monitor (case 4): CTRL.mon_start is taken while locked, on the first
  update that does not carry; lock falls at once
  and stays low until a new 16-update lock block after the return. Sequence:
  V, V0, G (MV … MG2), falling trim (pol = 1), search with pol = 1 for the
  falling edge upward from the frozen tap (downward if none by tap 31), its
  zero by MEAS (falling lock to MON_F, the step there to MON_T), the half
  period in fine codes (whole taps at C) to PERIOD,
  the rising trim, back to the frozen rising codes, TRACK. 85 updates in the
  bench's plant at 800 MHz (budget 160).
- Carry correction: after a carry, the first run of n equal signs corrects
  the C of the step crossed. A run away from the carry's direction means C
  was n codes short (C + n), a run toward it n − 1 codes long (C + 1 − n).
  A run of 8 is left to the loss-of-lock rule and corrects nothing.
- Flags: a rising trim that ends on code 0 or 255 (an offset beyond dac8's
  ±300 mV) sets STATUS trim_railed until a rising trim ends off the rails;
  the loop runs on with the railed code and locks off the edge by the offset
  the DAC could not take. A search pass that reaches tap 31 with no rising
  edge sets search_fail; the search starts again from tap 0 (no lock) and
  the flag clears when a search finds its edge. A step k − 1 → k that could
  not be measured sets c_unmeasured (see below).
- Trim results: rising trims write TRIM (before, after); the after value is
  the successive approximation plus the test offset (mode b), saturated to
  0..255. The falling trim goes to MON_T only.

## Measuring C

C is the coarse step in fine codes. The search stops at tap k with tap k − 1
early and tap k late at fine 32, so the zero at k lies in (32 − C, 32) and
the zero at k − 1 lies C codes above it. With C up to 50 (a fine span of 1.25
steps) the two zeros of a step often do not both lie in 1..62, and the
threshold of SA1 must move them. How far a threshold code moves a zero is
not one number: on transistors a fixed shift of 64 codes moved the zeros
more than 28 codes at ff, 800 MHz and 4 codes at ff, 500 MHz (design review
RV21). So the logic does not shift by a guessed amount. It places the
threshold at an anchor by successive approximation on dac8 (bit kept when
late), which puts one zero exactly at the anchor's fine code whatever the
ramp's slope there, and then measures the other zero on that threshold.

| step | direct, when | anchor (tap, fine) | other zero | C |
|---|---|---|---|---|
| below L (L − 1 → L) | z(L − 1) ≤ 62 at the rising trim | (L − 1, 61) | z(L) | 60 − z(L) |
| above L (L → L + 1) | never (z(L + 1) lies below 0) | (L + 1, 2) | z(L) | z(L) − 2 |

Both anchor results round C down by less than one code, which keeps the
first edge after a carry on the side of the zero the hysteresis expects.
Two single trials at the anchor tap follow, two codes below the anchor
(must read early) and one above (must read late), so a threshold on a flat
part of the ramp (its foot, or below the DAC's reach) is rejected. A
threshold search that ends on code 0 or 255 has no room in the DAC. A step
that cannot be measured takes the C of the other step; when neither was
measured, both keep the last good C (the register's value: reset 30, or
what was written). STATUS c_unmeasured is set when the step k − 1 → k
itself was not measured. This step can always be reached from a mid-scale
trim: its lower zero must move by at most z(k) + C − 61 ≤ 20 codes.

The step on the other side of L often cannot be reached. With K × LSB of
about 6 dac8 codes a fine code, dac8's ±128 codes move a zero about ±21
fine codes, so the step above tap k is reachable only when z(k) ≥ C − 20.
For that reason, when the step k − 1 → k was measured directly and 2 z(k)
+ C < 63, the lock moves to k − 1 (its zero z(k − 1) = z(k) + C), whose step
below lies nearer the fine range, and that step is measured next. In the
logic bench's sweep 733 of the 1066 steps beside the lock tap were measured
(table below).

The logic keeps C for four steps each side of the tap and shifts them with
every carry, so a step measured or corrected once keeps its C while the
loop stays within four taps of it. A step that enters the window unmeasured
takes the mean of the two steps beside the tap, and is corrected after the
first carry across it.

## Register map (16-bit; R = read only)

| addr | name | bits |
|---|---|---|
| 0 | CTRL | [0] start (reset 1) [1] mon_start (write 1, reads 0) [2] retrim_en (1) [3] test a: preset codes [4] test b: trim offset [5] wd_en (1) [6] fast: settle of 1 update (0) |
| 1 | STATUS R | [3:0] state [4] lock [5] lol [6] c_unmeasured [7] search_fail [8] trim_railed [9] reserved (0) [15:10] loss-of-lock events, saturating at 63 |
| 2 | CODES R | [4:0] tap [10:5] fine |
| 3 | CARRY | [5:0] C of the step below the tap [6] measured (R) [13:8] C of the step above [14] measured (R); reset 30 and 30; a write with [13:8] = 0 sets both to [5:0] |
| 4 | PRESET | [4:0] tap [10:5] fine (reset 1, 32) |
| 5 | TRIMOFS | [7:0] signed trim-code offset |
| 6 | TRIM R | [7:0] code before the last rising trim [15:8] after |
| 7 | MON_V R | [7:0] V [15:8] V0 |
| 8 | MON_G R | [7:0] at c ∓ 8 [15:8] at c ∓ 16 |
| 9 | MON_F R | [4:0] falling lock tap [10:5] fine [11] G stepped down |
| 10 | MON_T R | [7:0] falling trim code [13:8] C at the falling edge |
| 11 | PERIOD R | [11:0] half period in fine codes, signed [15] valid |

## d_cosim model and its port order

`make logic-model` runs `ngspice vlnggen ../../rtl/harnix_cosim.v
../../rtl/harnix_ctrl.sv` in build/cosim (≈ 20 s). vlnggen's own port list
(build/cosim/harnix_cosim_obj_dir/outputs.h): `aux` (8-bit class), then
`codes` (32-bit class); input `din` (32 bits, inputs.h). The instance, each
vector MSB first:

```
din (32):   clk rst_n sign mon_sign alive mon_req t_preset t_offset
            ptap4..ptap0 pfine5..pfine0 c5..c0 ofs5..ofs0 fast
d_out (33): strobe trim pol lock lol wd_pre
            tap4..tap0 fine5..fine0 tc7..tc0 mc7..mc0
```

The wrapper writes the configuration inputs into the registers on the first
five clk edges after rst_n rises: CTRL start = 0, PRESET, CTRL start = 1
(with the test modes and `fast`), then, during the settle, CARRY unless 0
and TRIMOFS sign-extended (both are used only once tracking starts or the
trim ends). The sequence starts at edge 4, so tracking from the preset
(test mode a) starts at edge 20, or at edge 13 with `fast` (settle of 1
update: the transistor benches save 7 simulated updates; the rising trim's
8 stay). A rising `mon_req` writes CTRL.mon_start. (Until 2026-12-21 the
wrapper wrote all five before the start, edge 6; C and the offset moved
behind the start to save two whole-loop updates a lock run: benches notes,
"Cost".)

Smoke deck (`tclsh benches/blk.tcl benches/blocks/logic_cosim_smoke.sp tt`):
test modes a and b, fast, preset 5/59, C = 30, offset +5, sign 0, alive
toggling: reset codes on edges 1-3, the preset from edge 4, trim 128 64 … 1
on edges 5-12 with trim = 1, result 0 + 20 at edge 13, then 60 61 62 63 and
the carry to tap 6, fine 33 in one load at edge 18, 34 … 45; after alive's
last toggle (280 ns) wd_pre for one update at edge 31 with tap 1, fine 32,
then a search from tap 0 (taps 0, 1, 2 on edges 32-34); mon_code 128, pol,
lock, lol 0; strobe high/low in the two half-updates: `smoke_failures = 0`.
The bits it does not move (pol, lock, lol) sit between bits it checks in
the same vector. (Design-time run of
benches/blocks/logic_cosim_smoke.sp at tt, 2026-12-21 05:58, with the
wrapper's present order of writes; again 2026-12-22 19:06 on the RTL with
the anchored measurement of C, `smoke_failures = 0`.)

## Logic bench

`tclsh benches/logic.tcl`: the bench on the RTL (Verilator 5.046), the
wrapper's bench (test modes and preset read back by edge 3, start at edge
4, C and offset by edge 5, tracking from the preset at edge 20, both output vectors against
harnix_ctrl's ports at every update, mon_req starting the monitor with lock
low until relocked; RTL only, counted in rtl_failures), Yosys
(read_slang, synth, dfflibmap, abc on the tt liberty, no lpflow/probe cells)
and the same bench on the netlist (Icarus, kit functional models, unit
delay). One fixed-seed xorshift; the script fails if the check counts or
the trace hashes (every output and STATUS at every update) differ.

Plant: tau = t0 + Σ steps + LSB·fine + skew; phase against the rising edge
(pol 0) or the falling edge (pol 1); V_hold = vz + kc·phase in the late
window (phase < T/2 − 80 ps, doc/notes/detector.md), kc·LSB = 6 dac8 codes
a fine code; trim mode V_hold = vz + kc·p_trim; sign = V_hold > trim_code +
sa1, mon_sign = V_hold > mon_code + sa2. Latency 0 or 1.

Checks every update: strobe in both halves; outputs still between edges;
one fine step with the sign while tracking; each carry one load with the
fine jump of the step it crosses (63 − C above, or C below, as CARRY read
the update before) and the window shifted with the tap; no tap wrap; codes held through trims; SA1's threshold is
the last rising trim whenever the loop tracks or searches the rising edge;
trims start at 128,
last 8 updates and give the plant's code (+ offset); a search stops only at
a low→high change near the rising (or, pol 1, falling) edge; search + C
≤ 84 updates (33 + 51); tracking starts within an LSB of the zero; lock only while
tracking or re-trimming with pol 0 and only after a block that meets the
rule; lock falls only with lol or the monitor's start; lol at the eighth
equal sign while locked; wd_pre one update, with the preset codes, after
alive stopped, then a search from tap 0; re-trims 264 updates apart, or
265 when the update due carries.

Scenarios: register resets; start-up at 800 MHz tt (lock, C, TRIM
before/after, pk-pk, phase); carries up and down under a drifting spine
delay; a −100 ps spine step (8 equal signs, lol, relock); a reference gap of
20 updates (decisions held, alive stopped: watchdog, lol, relock without
reset); the monitor while locked (V, V0, G, falling lock, half period, lock
low until relocked); the watchdog during the monitor's falling trim (back
to the rising edge); re-trim with the SA1 offset drifted by 6 codes; the
line's output stopped for 6 updates (watchdog); underflow to N + 1;
overflow from preset tap 31; a plant starting just below the falling edge;
latency 1 (printed) and 0 from the presets; test modes a and b (limit cycle
placed on 31/32 by an offset of −3, offset saturation); stop and start (with `fast`: one update of settle);
C = 38 with the zero high and low at tap k (anchored measurement);
the lock rule on a forced drifting code and on runs of 4; 10 random plants
(500-800 MHz, LSB 2-4.5 ps, C 28-39, ±3 % step spread, SA offsets ±15 codes,
trim-blind ±2 ps), the monitor on the first four of them. Then the cases
of C where the zero and the DAC make it hard:

| case | plant | checked |
|---|---|---|
| every zero position | C 28, 34, 40, 45, 50; the zero at tap 3 on every fine code of (32 − C, 32), 0.37 into the code; rising trim at code 136 | the step k − 1 → k measured wherever a threshold on codes 1..254 reaches it (the bench works this out from the plant, with half a code of margin), flagged where none does; each measured C within one code and one DAC code of the plant's step; an unmeasured step holds the other's C or the last good; tracking starts at the zero |
| trim near the rails | the same for C 34 and 50 with the rising trim at codes 20 and 235 | the same |
| ramp slope | the same for C 34 and 50 with 3 and 12 dac8 codes a fine code (6 elsewhere) | the same |
| Gaussian steps | C about 30, 40, 50, steps with σ 2.68 % (fixed seed, 12 uniforms); the spine delay drifts a quarter LSB an update, 3 taps up, 6 down, 3 up | the first edge after every carry across a measured or corrected step within 2 LSB (0.5 LSB allowed for the drift of one update), at least 18 such carries; the first crossings of estimated steps printed |
| correction | C = 40, the two steps beyond the measured ones 4 codes long and short; the same drift twice | every carry after the first crossing of a step within 2 LSB |
| railed trim | SA1 offset +300 and −300 codes | trim_railed, TRIM after = 0 or 255, the loop locks on the railed code, the flag clears after a trim off the rails |
| unmeasurable C | 40 codes a fine code, C = 45, zero at fine 25.37, C = 33 written before the start | c_unmeasured, both steps unmeasured at 33, lock from the zero |
| no rising edge | every tap late, then every tap early, released at tap 31 | search_fail, the search repeating with no lock, then the edge found, the flag cleared, lock |
| carry on an entry (RV33) | steps alternating 30 and 36 codes, lock at tap 3; the zero moved to fine 62.5 (0.5) and the sign forced early (late) on the update where a re-trim or the monitor's start falls due; four cases from reset: re-trim up and down, monitor up and down | the carry's codes (tap ± 1, fine 63 − C or C of the plant's step within one code and one DAC code), the re-trim or monitor starting on the next update with those codes, the C window at the tap after it (the step crossed marked measured, each measured C the plant's), the next carry back across the step within 2.5 LSB |

Exploration runs (bench copies in /tmp, RTL only, 2026-12-20 23:19-23:21,
not part of the row): 200 random plants, 0 failures, lock at most 76
updates, search + C at most 41; the monitor on 40 random plants, 0
failures, PERIOD within −4 %…+3 % of T/2 (whole taps counted at the one
measured C against steps spread ±3 %: case 3's per-step measurement).

| figure (design-time run of `tclsh benches/logic.tcl`, 2026-12-22 19:21, commit a294b36) | value | limit |
|---|---|---|
| failures (RTL + wrapper + netlist + interface) | 0 (0 + 0 + 0 + 0) | 0 |
| checks (RTL run; the netlist run the same, same trace hash) | 389544 over 44710 updates | |
| lock from reset release, worst plant | 86 updates (1.38 µs at 500 MHz) | budget 168 (lock time 5 µs) |
| search + C, worst in the exact cases | 55 updates | 84 |
| C cases (zero positions × C × trim and slope) | 533 | |
| steps beside the lock tap measured | 733 of 1066 | |
| step k − 1 → k flagged unmeasured | 58, every one where no code 1..254 reaches it | |
| carries across measured steps (Gaussian), first edge | 14, each within 2.5 LSB | 2 LSB + drift |
| carries across corrected steps (correction case) | 7, each within 2.5 LSB | 2 LSB + drift |
| first crossings of estimated steps (Gaussian) | 18, worst 3.56 LSB | 2 LSB, not met |
| lock, latency 0: fine pk-pk / sign runs | 1 code / 1 | DR1 |
| latency 1 (printed) | 3 codes, runs of 3 | DR1's failing case |
| monitor sequence, 800 MHz plant | 85 updates | 160 |
| cells (sky130_fd_sc_hd, tt liberty) | 2729 (318 flops); 1964 before this change | |
| area | 22418 µm² (17153 before) | |
| bench time | 89 s | 5 min |

The four successive approximations (the trim, the anchor's threshold, the
zero by fine code and the monitor's SA2 code) share one bit step, the
function `sar_step`. After that change (commit 1748173) the bench gave the
same checks, figures and trace hash (2180398733) on the RTL and the netlist,
with failures 0 (`tclsh benches/logic.tcl`, 2026-12-23 00:05, 58 s wall,
90 s CPU). Yosys maps the new form onto 2777 cells (22595 µm²) against 2729
(22418 µm²) before, a difference of the mapping alone: the flops are the
same 318.

With C kept for four steps each side of the tap (commit 3bdc2e9, run
2026-12-23 00:23, 82 s wall, 126 s CPU) the bench gives failures 0 on the
RTL and the netlist over 388863 checks. In the Gaussian case 20 carries
cross measured or corrected steps (14 before), the worst first edge 1.09
LSB, and 12 are first crossings of estimated steps (18 before), the worst
3.12 LSB. In the correction case 14 carries cross corrected steps, the
worst 0.83 LSB. Yosys maps the controller onto 2891 cells (346 flops),
23874 µm². The other figures are those of the table above.

With the re-trim and the monitor's start deferred past a carry (RV33,
commit f1d25ca; `tclsh benches/logic.tcl` on commit f2f016f, 2026-12-23
09:09, 39 s wall, 60 s CPU), failures are 0 on the RTL and the netlist
over 413166 checks and 46882 updates (same trace hash 2851100841 on
both). In the four new
cases the carry loads 4/28 (up) and 2/30 (down), and the next carry back
lands 1.00 and 0.50 LSB off. The same bench on the RTL before the fix (that of
commit 19e5d9a, 08:54) gives 12 failures on the RTL and 12 on the netlist, three a case: the
carry undone (codes 3/63 or 3/0 in the trim or the monitor), the C window
one step out (35 codes read below tap 3 against a 30-code step, 30 above
against 36), and the next carry landing 5.50 LSB off. Yosys maps the
controller onto 2960 cells (24325 µm²), against 2891 (23874 µm²) before.

Release 2's figures (2026-12-20 23:20): 40322 checks over 4024 updates,
lock at most 66 updates, search + C at most 34, 2017 cells.

The bench was checked against deliberate bugs (design time, 22:50-23:02,
RTL only, on the RTL of that time, not kept): lock not cleared at the
monitor's start, lock dropped by the re-trim, watchdog without the fine
preset, a 7-bit trim, one update of sign latency, an inverted strobe, no
preset in test mode a, a watchdog firing while alive toggles, a re-trim
counter stepping by 2, a tracking start 3 codes off the zero, the threshold
not restored after the shifted measurement, and a C off by 4 each gave
failures; lol at 9 equal signs, a ±3-code lock rule and an abort that kept
the falling or shifted threshold gave none until the bench was fixed (design
failures 9, 12 and 13), then failures; so did carries to 62 − C and to C + 1
(23:08). Since the anchored measurement (2026-12-22): the bench without
the carry correction (the crossed step marked measured, its C unchanged)
gave 3 failures, first edges 3.58 and 4.58 LSB off after carries across
corrected steps. The planted fault
`tests/faults/logic_search_falling.patch` (the search stops at any sign
change), applied with `patch -p1` to a copy in /tmp (2026-12-20 23:21, the
final RTL and bench):
`failures = 40` (rtl 20, netlist 20: searches stopped at the falling change
in the underflow, overflow and falling-edge-start scenarios and a random
plant, and no lock after them), exit status 1. Regenerated for the moved
context (2026-12-22 19:12 on commit 2116d61, 20:11 on commit 8b189fa, and
2026-12-23 00:06 on commit 1748173, the shared bit step):
`failures = 62` (rtl 31, netlist 31), exit status 0 (failed checks are the
row's figure). On commit 3bdc2e9 (four steps each side, 00:25):
`failures = 64` (rtl 32, netlist 32). Regenerated again for the two
header lines of RV33 (2026-12-23 08:59 on the tree of commit f1d25ca):
`failures = 64` (rtl 32, netlist 32), exit status 0.

## Start-up on transistors

`tclsh benches/lock.tcl -mode startup -start logic -corner C -fref F
-updates N` runs the whole core with the logic in d_cosim from reset, with
test mode a off and C at its reset value: trim, search, C, tracking and
lock, with the settle of one update (`fast`). The trace of every clk_lgc
edge goes to startup_logic.txt, and `make logic-replay
TRACE=build/lock/startup_logic_C_F/startup_logic.txt` drives the same
decisions through the RTL, checks that its codes match the trace at every
edge, and prints its registers.

Run at ss, 800 MHz (design-time run 2026-12-22 18:54-19:48, commit 6816872,
80 updates, 3161 s of CPU, 39.0 s an update; replay: 80 rows, 0
mismatches):

| step | edges | result |
|---|---|---|
| rising trim | 5-12 | code 115, not railed |
| search | 13-16 | tap 0 early, tap 1 late: k = 1 |
| z(1) at the trim | 17-22 | 15 |
| step 0 → 1, direct | 22-27 | z(0) = 52: C = 37 |
| step 1 → 2, anchor (2, 2) | 28-43 | threshold code 249 (134 codes for 13 fine codes), z(1) = 39, both trials as expected: C = 37 |
| tracking | 44- | from tap 1, fine 15; cycle 14-16 (RV27's 2 LSB) |
| lock | 60 | lock high to the end (edge 79); edges counted from the first with rst_n high |

STATUS: c_unmeasured 0, search_fail 0, trim_railed 0. The lock bench's
probe at ss, 800 MHz (its line path with the core's loads, run
2026-12-22 20:02, stopped after the probe) reads an LSB of 4.143 ps and
taps 0, 1, 2 at 1167.06, 1322.94 and 1480.36 ps: steps of 37.62 and 38.00
codes (the probe's C 38) and the lock at tap 1, fine 14.4. The logic's 37
and 37 lie within one code of them, rounded down as designed.

Run at ff, 500 MHz, the case that failed in release 2 (design-time run
2026-12-23 01:26-02:19, commit 176ba97 with the extracted core, 90
updates, 3168 s of CPU, 34.8 s an update; replay: 90 rows, 0 mismatches):

| step | edges | result |
|---|---|---|
| rising trim | 5-12 | code 134, not railed |
| search | 13-28 | taps 0 to 14, one an edge; tap 14 kept |
| C of step 13 → 14 | 29-48 | fine approach at tap 14 and tap 13, threshold code 93 |
| C of step 14 → 15 | 49-72 | threshold code 183 at tap 15, fine 2 |
| tracking | 73- | from tap 14, fine 30; cycle 30/31, the sign alternating every update |
| lock | 89 | lock high at the last edge of the run |

STATUS: c_unmeasured 0, search_fail 0, trim_railed 0; C 35 and 35 (both
measured). The lock run's probe at ff, 500 MHz on the same commit
(`build/lock/ff_500/probe.txt`, 01:26) reads an LSB of 2.613 ps and taps
13, 14, 15 at 1913.09, 2006.03 and 2098.81 ps: steps of 35.57 and 35.50
codes, and the lock at tap 14, fine 29.7. The logic's C lie within one
code of them, rounded down. In release 2 the same case kept C at its reset
30 against the line's 35.

## The first crossing of an unmeasured step (RV22)

A carry across a step whose C was never measured uses an estimate, so its
first edge lands as far off as that step's own mismatch. The logic bench
prints the worst of these first edges in the Gaussian case as
`carry_edge_estimated_max_lsb`. Four attempts were made to bring it within
2 LSB. None did. Attempts 2 and 3 are each a commit followed by its revert,
so you can apply them again with `git cherry-pick`. Attempt 4 is kept.

| attempt | estimate of an unmeasured step | commit | crossings of measured or corrected steps | first crossings of estimated steps, worst | cells |
|---|---|---|---|---|---|
| none | mean of the two steps beside the tap | 1748173 | 14 | 18, 3.56 LSB | 2777 |
| 1 | measured before its first crossing | analysis only | | | |
| 2 | running mean of every step measured or corrected | 0f3c957 | 14 | 18, 3.12 LSB | 2963 |
| 3 | the mean of the two, and each step's own C kept in a memory of 31 steps | 66664c8 | 20 | 12, 3.12 LSB | 4128 |
| 4 | the mean of the two, and C kept for four steps each side of the tap | 3bdc2e9 | 20 | 12, 3.12 LSB | 2891 |

Runs: `tclsh benches/logic.tcl` on each commit (2026-12-23 00:05, 00:11,
00:14 and 00:23), failures 0 on the RTL and the netlist each time.

Attempt 1 looked for a measurement of each step before the loop crosses it.
There is none in this hardware, for three reasons:

- A step j → j + 1 can be measured only on a threshold on which the zeros
  of both taps lie in the fine range. From the rising trim, dac8 moves a
  zero by about ±21 fine codes in the bench's plant (6 dac8 codes a fine
  code) and about ±12 at ss, 800 MHz on transistors (134 codes for 13 fine
  codes in the start-up run). The steps two or three taps from the lock tap
  need a move of 2C to 3C codes (60 to 150), beyond the DAC and beyond the
  ramp's linear window. The falling edge (pol = 1) puts its zeros T/2 away,
  5 to 7 taps at 800 MHz, where other steps lie.
- The line has one output. While the loop is locked, tap k + 1 can only be
  seen by sending the clock through it, and that first visit is the
  crossing itself, with the error of the estimate. A measuring excursion
  such as the monitor's puts edges tens of LSB off, which is not acceptable
  with `lock` high.
- An estimate cannot reach 2 LSB. With σ = 2.68 % a step of C codes lies
  2.68 % × C × √(1 + 1/n) from the mean of n others at 1σ. At 3σ that is
  4.0 codes for C = 50 and 2.4 for C = 30, before the loop's own place in
  its limit cycle (up to a code) is added.

Attempt 2 narrows the estimate's spread from about 1.22σ to 1.07σ of one
step. The 3.12 LSB left in attempts 2 to 4 is one step of the C ≈ 30 plant
(32.31 codes where the steps average 30, +7.7 % or 2.9σ) crossed from tap 7
to tap 6. Its cause is that step's own mismatch.

Attempt 3 shows that 6 of the 18 estimated crossings of the RTL before it
cross steps that the loop had measured or corrected earlier and dropped when
they left the window of two steps each side. One of them (step 5 → 6 of the
C ≈ 50 plant, crossed again after its correction had left the window) lands
2.09 LSB off. With the memory these six use their own C, and all 20
crossings of measured or corrected steps land within 1.09 LSB. The memory
costs 217 flops (31 steps of 7 bits) and 1351 cells, which the logic's
power budget cannot take as it stands.

Attempt 4 keeps the same gain at a fraction of the cost: C for four steps
each side of the tap instead of two, 28 flops and 114 cells more. The
bench's drift spans three taps each side of the lock tap, so it gives the
same crossings as the memory. A step left more than four taps behind is
estimated again. Its first crossings are unchanged, so RV22 stays part met.

Meeting RV22 for every step needs a measurement range of 2C to 3C fine codes
about the lock, so that each step within the drift range is measured at
start-up, or a fine span that holds two steps. Both are outside the logic.

## Design failures, cause and fix

1. **A 40-bit output vector came out wrong in ngspice** (release 1). Cause:
   the shim tests output bit i with `1 << i` (int). Fix: outputs in vectors
   of at most 32 bits; here `aux` (6) and `codes` (27), whose order is the
   same by width class, name and declaration.
2. **Two d_cosim instances of one library crashed ngspice** (release 1).
   Cause: a shared dlopen handle. Fix: one instance.
3. **The smoke deck ran with a comment line as its cell list** (release 1).
   Fix: no cells line in a behavioural deck.
4. **`check -assert` said every output had no driver** (release 1). Fix:
   `read_liberty -lib` first; lpflow/probe cells excluded.
5. **The netlist failed a reset check taken 1 ns after rst_n fell**
   (release 1). Fix: checks wait 2 ns.
6. **The coarse step could not be measured for one lock point in five.**
   Cause: with a fine span under two steps (C > 31, the architecture's
   1.6-2 steps), the zeros at taps k and k−1 lie 1..62 apart only when
   z(k) ≤ 62 − C: no choice of search code or neighbouring tap can hold both
   for every lock point (the interval has length 61 − C < C). The first cut
   tried tap k+1, which can never succeed (z(k) < 32 < C). Fix: shift SA1's
   threshold by 64 dac8 codes (11-13 fine codes at K × LSB = 12-14 mV a
   code), which moves both zeros alike, and measure the pair again
   (replaced after failure 14).
7. **The smoke deck read every code one update late.** Cause: samples taken
   2 ns before edge n, not n + 1. Fix: the sample time; the RTL was right.
8. **The bench compiler stopped with an internal fault** (Verilator 5.046)
   on a call of the bench's random function inside a loop of a task. Fix:
   the xorshift written out in that loop. A comment starting with the
   simulator's name is read as a pragma: reworded.
9. **The first lock-rule scenario did not tell ±2 from ±3.** Cause: a
   drift of one code in three spreads beyond ±3 in every block. Fix: a
   pattern (+1 in 5, runs ≤ 3) found by enumeration whose every 16-update
   block lies beyond ±2 and within ±3.
10. **The watchdog preset a line that had just restarted.** Cause: after a
   preset the quiet count restarted at 0 and fired again two edges later,
   before the line's first toggle had crossed the two-flop synchroniser
   (smoke deck: presets at edges 31 and 33 on one stop). Fix: three edges of
   hold-off after each preset; the bench checks one preset for a line that
   restarts at once.
11. **An abort could leave SA1's threshold shifted.** Cause: the watchdog
   (or a stop) during the shifted measurement of C, or during the falling
   trim, restored the trim code only from the trim states. Fix: every abort
   and every stop puts the last rising trim back.
12. **The bench's lol check missed a loss of lock at 9 equal signs.** Cause:
   it only required a reason when lol rose. Fix: it also requires lol at the
   eighth equal sign while locked (and lock kept before it), with the run
   counted from the first tracking update as the logic counts it.
13. **The bench did not see a threshold left shifted after an abort**
   (failure 11 put back by hand gave 0 failures). Cause: no abort in a trim
   or a shifted measurement, and no check of the threshold in place. Fix:
   the watchdog during the monitor's falling trim, and a check every update
   that trim_code is the last rising trim while tracking or searching.

14. **C stayed at its reset value on transistors** (design review RV21,
   the landed lock bench from reset with test mode a off). Cause: the fixed
   64-code shift of failure 6 assumed 11-13 fine codes a shift. At ff,
   800 MHz the trim code was 48, the shift clamped at 0 and every trial read
   late (the threshold below the ramp's reach); at ff, 500 MHz the zeros
   moved 4 codes. Either way the second pair was still off the range. Fix:
   the threshold is found at an anchor by successive approximation, so the
   zero lands on the anchor whatever the slope, with two trials that reject
   a flat ramp and a flag when the search rails ("Measuring C").
15. **The step above the lock tap could not be measured for most zero
   positions** (logic bench, first cut of the anchored measurement: 4 of the
   10 random plants). Cause: the lower zero z(k) − C must be raised to fine
   2, and dac8's ±128 codes reach only about ±21 fine codes at 6 codes a
   fine code. Fix, in part: when z(k) is low the lock moves to k − 1, whose
   step below needs the smaller move; an unreached step takes the mean of
   the two beside the tap and is corrected after the first carry across it.
   The first crossing of a step never measured stays off by its mismatch
   (Open).
16. **The no-rising-edge case found an edge** (logic bench). Cause: the
   bench forced every tap early and then every tap late in one search pass,
   which is a low→high change. Fix: late first, then early, and the plant
   released at tap 31, so the next pass starts afresh from tap 0.
17. **The replay bench read no rows** (Verilator 5.046). Cause: a `continue`
   in a loop with delays skipped the rest of the loop for good. Fix: the row
   in an `if`, no `continue`.
18. **A re-trim or monitor start on a carry's update undid the carry**
   (design review RV33). Cause: in TRACK the carry loads the new tap and
   fine code and shifts the C window, and the locked branch later in the
   same edge holds (re-trim) or freezes (monitor) the old codes, so the last
   assignment kept the old codes under the shifted window. The next carry
   then took the C of the neighbouring step and landed off by the two
   steps' difference with `lock` high. Fix: neither starts on an update
   that carries. The monitor's request stays pending and the re-trim
   counter holds at its last count, so both start on the next update,
   which cannot carry because the carry leaves fine inside 1..62.

### The decision ran through a whole update's arithmetic

`sign` and `mon_sign` fed the successive approximation, the choice of C and
PERIOD's product, so the routed flow read −10.3 ns of setup at the slow
corner (flow notes, "Design failures"). Fix: the next state of every
register is written once as a function of the decision and evaluated with
it tied to 0 and to 1, and the decision (mon_sign in the monitor's states,
sign elsewhere) selects between the two at the last gate. PERIOD is computed
over the two updates after the falling lock, and the last successive
approximation step no longer decodes the bit number. The logic bench reads
0 failures and the same trace hash (2851100841) before and after, on RTL
and netlist (commits 920c1f5 to d0daa9c, 2026-12-23).

## Open

- RV22, not met for steps never measured: the first carry across a step
  that no threshold could reach uses the mean of the two steps beside the
  tap, and its first edge lands up to its mismatch away (12 such crossings
  in the Gaussian case, worst 3.12 LSB against 2, run 2026-12-23 00:23 on
  commit 3bdc2e9; the attempts are in "The first crossing of an unmeasured
  step"). The step is corrected
  after that crossing, and every later crossing lands within 2 LSB while
  the step stays within four steps of the tap (before commit 3bdc2e9 two,
  and one crossing of a step that had left that window landed 2.09 LSB
  off). A
  step can only be measured when its two zeros can be brought inside the
  fine range by dac8, which the DAC's range (about ±21 fine codes) and the
  fine span (63 codes against C up to 50) allow for the step k − 1 → k and
  for one neighbour in 733 of 1066 of the bench's step places. Measuring more steps
  needs a wider threshold range (a second DAC range for the measurement)
  or a longer fine span.
- The carry correction reads the first run of signs after a carry: on a
  loop whose limit cycle spans 2 LSB (RV27) it is off by a code, and under
  a drift of r codes an update it is off by about r × n.

- Monitor (release 3 with its bench): each coarse step crossed between the
  rising and falling locks is not measured one by one (case 3: PERIOD came
  within −4 %…+3 % of T/2 on random plants with ±3 % step spread); PERIOD
  counts whole taps at the one measured C (MON_T also gives the step at the
  falling edge). The falling lock is the zero found by MEAS, not a tracked
  16-update lock. The skew (V − V0)/G × LSB is left to the reader of the
  registers.
- The lock bench's `benches/lib/cosim.tcl` and `spice/harnix_core.sp` still
  use release 1's ports (sel[31:0], presets as inputs): the new port order
  above, tapdec between tap[4:0] and sel[31:0], and `alive` from the core.
- Logic power, a risk for the 0.6 mW budget (row flow.power_mw, release 4):
  the netlist has 346 flops (318 before C was kept for four steps each
  side, 270 before the anchored measurement of C, release 1: 17); the tt
  liberty gives 41 fJ of
  internal energy on CLK a cycle for sky130_fd_sc_hd__dfrtp_1, plus 1.8 fF
  of pin, so the flops' clock pins alone take about 346 × 47 fJ × 100 MHz
  = 1.6 mW, before the clock tree and the data. About 180 of them (the
  window of steps, which changes only at a carry, the
  configuration, trim and monitor registers, the rising lock codes, the
  counters of events) change a few times a run: clock gating of those (the
  kit's sky130_fd_sc_hd__dlclkp) saves about 0.7 mW; the rest needs gating
  by state (lock block, search, SAR registers). Not done here.
- Timing at 100 MHz is the flow's row (`flow.*`, release 4).
