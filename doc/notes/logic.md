# Logic (release 2): harnix_ctrl, its d_cosim model and the logic bench

Files: `rtl/harnix_ctrl.sv` (controller), `rtl/harnix_cosim.v` (d_cosim
wrapper), `rtl/tb/harnix_ctrl_tb.sv` (logic bench),
`rtl/tb/harnix_cosim_tb.sv` (the wrapper's bench), `benches/logic.tcl`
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
| 4 MEAS | 12 or 24 | 6-bit successive approximation of the zero at k and k−1 (bit kept on sign = 0): C = z(k−1) − z(k); when the pair is off the fine range (C > 31), SA1's threshold is shifted by 64 codes and the pair measured again |
| 5 TRACK | | one step an update; carry in one load: 63 & UP → k+1, 63 − C; 0 & DOWN → k−1, C; past tap 31/fine 63 or tap 0/fine 0: loss of lock and a new search (N + 1 after an underflow) |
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
  lock held; consecutive re-trims start 264 updates apart.
- Monitor (case 4): CTRL.mon_start is taken while locked; lock falls at once
  and stays low until a new 16-update lock block after the return. Sequence:
  V, V0, G (MV … MG2), falling trim (pol = 1), search with pol = 1 for the
  falling edge upward from the frozen tap (downward if none by tap 31), its
  zero by MEAS (falling lock to MON_F, the step there to MON_T), the half
  period in fine codes (whole taps at C) to PERIOD,
  the rising trim, back to the frozen rising codes, TRACK. 85 updates in the
  bench's plant at 800 MHz (budget 160).
- Trim results: rising trims write TRIM (before, after); the after value is
  the successive approximation plus the test offset (mode b), saturated to
  0..255. The falling trim goes to MON_T only.

## Register map (16-bit; R = read only)

| addr | name | bits |
|---|---|---|
| 0 | CTRL | [0] start (reset 1) [1] mon_start (write 1, reads 0) [2] retrim_en (1) [3] test a: preset codes [4] test b: trim offset [5] wd_en (1) [6] fast: settle of 1 update (0) |
| 1 | STATUS R | [3:0] state [4] lock [5] lol [6] c_unmeasured [7] search_fail [15:8] loss-of-lock events |
| 2 | CODES R | [4:0] tap [10:5] fine |
| 3 | CARRY | [5:0] C (reset 30; written by MEAS) |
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
wrapper's present order of writes.)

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
right fine jump; no tap wrap; codes held through trims; SA1's threshold is
the last rising trim whenever the loop tracks or searches the rising edge;
trims start at 128,
last 8 updates and give the plant's code (+ offset); a search stops only at
a low→high change near the rising (or, pol 1, falling) edge; search + C
≤ 64 updates; tracking starts within an LSB of the zero; lock only while
tracking or re-trimming with pol 0 and only after a block that meets the
rule; lock falls only with lol or the monitor's start; lol at the eighth
equal sign while locked; wd_pre one update, with the preset codes, after
alive stopped, then a search from tap 0; re-trims 264 updates apart.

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
C = 38 with the zero high and low at tap k (shifted second measurement);
the lock rule on a forced drifting code and on runs of 4; 10 random plants
(500-800 MHz, LSB 2-4.5 ps, C 28-39, ±3 % step spread, SA offsets ±15 codes,
trim-blind ±2 ps), the monitor on the first four of them.

Exploration runs (bench copies in /tmp, RTL only, 2026-12-20 23:19-23:21,
not part of the row): 200 random plants, 0 failures, lock at most 76
updates, search + C at most 41; the monitor on 40 random plants, 0
failures, PERIOD within −4 %…+3 % of T/2 (whole taps counted at the one
measured C against steps spread ±3 %: case 3's per-step measurement).

| figure (design-time run of `tclsh benches/logic.tcl`, 2026-12-20 23:20, final RTL) | value | limit |
|---|---|---|
| failures (RTL + wrapper + netlist + interface) | 0 (0 + 0 + 0 + 0) | 0 |
| checks (RTL run; the netlist run the same, same trace hash) | 40322 over 4024 updates | |
| lock from reset release, worst plant | 66 updates (1.06 µs at 500 MHz) | budget 168 (lock time 5 µs) |
| search + C, worst | 34 updates | 64 |
| lock, latency 0: fine pk-pk / sign runs | 1 code / 1 | DR1 |
| latency 1 (printed) | 3 codes, runs of 3 | DR1's failing case |
| monitor sequence, 800 MHz plant | 85 updates | 160 |
| cells (sky130_fd_sc_hd, tt liberty) | 2017 (270 flops) | |
| area | 17253 µm² | |
| bench time | 45 s | 5 min |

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
(23:08). The planted fault
`tests/faults/logic_search_falling.patch` (the search stops at any sign
change), applied with `patch -p1` to a copy in /tmp (2026-12-20 23:21, the
final RTL and bench):
`failures = 40` (rtl 20, netlist 20: searches stopped at the falling change
in the underflow, overflow and falling-edge-start scenarios and a random
plant, and no lock after them), exit status 1.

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
   code), which moves both zeros alike, and measure the pair again.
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

## Open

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
  the netlist has 270 flops (release 1: 17); the tt liberty gives 41 fJ of
  internal energy on CLK a cycle for sky130_fd_sc_hd__dfrtp_1, plus 1.8 fF
  of pin, so the flops' clock pins alone take about 270 × 47 fJ × 100 MHz
  = 1.3 mW, before the clock tree and the data. About 150 of them (the
  configuration, trim and monitor registers, the rising lock codes, the
  counters of events) change a few times a run: clock gating of those (the
  kit's sky130_fd_sc_hd__dlclkp) saves about 0.7 mW; the rest needs gating
  by state (lock block, search, SAR registers). Not done here.
- Timing at 100 MHz is the flow's row (`flow.*`, release 4).
