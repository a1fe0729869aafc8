# Integration of the loop (release 1): failures met, cause and fix

The analog top is `spice/harnix_core.sp`; the lock bench is
`benches/lock.tcl` (probe of the line path, then the loop with the logic in
d_cosim). What closing the loop found, in the order met.

## 1. The chain inverted (fixed)
Cause: the fine line is two loaded stages and an output inverter (it
inverts); rx, the coarse line, the output buffer and the spine were each
non-inverting, so the spine end's rising edge came from the reference's
falling edge. The loop would have locked at T/2 plus a period and taken the
reference's duty into its static error. Fix: the output buffer is one
inverter after the fine line's output inverter (`outbuf.md`, failure 3). The
behavioural stand-ins of the fine line and the buffer invert likewise, so a
block can be swapped for its stand-in without changing the lock point.

## 2. The code register loaded too late after the line's edge (fixed for 500 and 800 MHz)
The first top clocked the strobe retimers on the coarse output's falling edge
and assumed a load about 0.25 ns after it. The cells as built give: the tree
puts `cout` 0.26 ns (tt) to 0.47 ns (ss) after the selected tap (coarse line
notes: tap 0 is 444 ps tt, 577 ps ss, of which one stage), and the two clock
inverters that drive the 38 register clocks (sized for 280 fF) take 0.26 to
0.35 ns each. A load 0.8 ns after the falling edge lands in the next rising
edge's passage through the fine line, and, for a make-before-break pair, while
taps k and k+1 differ. Fix: the retimers are clocked on the coarse output's
rising edge; the load then comes d = 0.70 ns (tt), 0.89 (ss), 0.58 (ff) after
it (flop, two clock inverters, flop: the cells' notes), after the rising edge
has left the fine line (0.39 ns at ss, code 63), and at 500 and 800 MHz while
both taps of a pair are at one level. At other frequencies a fixed d can land
while the taps differ: that is the second review's case 2, open (pending),
whose fix (each tap's flop clocked by its own tap's falling edge) needs the
coarse line's taps as ports.

## 3. The fine code bits are heavy (fixed)
Cause: fine bit 5 switches 2 x 32 load units: about 90 fF of gate (fine line
notes); a register flop's output (0.64 um pull-down) would take about 0.6 ns
to move it. Fix: bits 3 to 5 are each buffered by two clock inverters in the
top.

## 4. The kit's poly resistors carried twice their capacitance (fixed in the netlist flow)
Cause: the kit's xschem symbols for res_high_po write `m=1` on the instance,
which in ngspice replaces the `m=0.5` of the two end capacitors inside the
kit's subcircuit (dac8 notes, F5). Fix: `make netlist` strips that `m=1`.

## 5. sign-off command benches see only their `cell`
`$SIGNOFF_NETLIST` holds the cells named in the bench's `cell` key; the line
bench names the five cells of the line path, the lock bench all eleven. The
detector's netlist repeats the `rx` subcircuit (its replica): ngspice keeps
the first definition ("redefinition of .subckt rx, ignored"), which is the
same schematic.

## 6. Time step of the benches
See `benches.md`: T/50 timed edges to about ±1.5 ps, which made the fine
line look non-monotonic (a step of -2.9 ps at tt in the first line bench run);
the line bench runs at T/200, the lock bench at T/50 with trtol=1.

## 7. Behavioural loop
The stand-ins in `spice/behav/` (same names and ports as the cells) close the
loop with the logic in d_cosim; they are bench aids and proved slower to
simulate than the transistor blocks (B-sources with 32-way maxima and stiff
integrators), so the block-by-block swaps were not run one at a time: the
loop was closed on the stand-ins and then on all transistor blocks. Runs and
results: see the section "Runs" below.

## 8. The first edge after fine 31 <-> 32 is 20 ps late (open; DR2)
Seen in the lock run at tt, 800 MHz (`make lock`, run of 2026-12-20 10:11,
`build/lock/tt_800/lock.dat`): in the limit cycle every edge lies between
-14 and -5 ps, but the one edge after each 31 -> 32 load reads +15 ps and the
one after 32 -> 31 reads +8 ps, which makes the window's pk-pk 33.5 ps
(dj limit 15). Cause: fine bits 3 to 5 pass two clock inverters (section 3,
about 0.55 ns) and bits 0 to 2 do not, so on the major carry the fine line
holds mixed codes (e.g. 0b000000 or 0b111111) for about half a nanosecond,
and at 800 MHz the next rising edge crosses the fine line in that time.
Between the carries the skew also drifts by about 3 ps over the 8 periods
after each load (the switched loads' internal nodes settling; fine line
notes, open problem 2). Fix (release 2): equal-delay code buffers for all six
bits inside the fine line, sized for each bit's load, and the load timed so
that all bits settle before the next rising edge at every corner; then the
DR2 run at fine 31/32.

## Runs
- Lock bench, tt, 800 MHz, all blocks on transistors (design-time run
  `tclsh benches/lock.tcl -corner tt -fref 800`, 2026-12-20, 55 min):
  probe: tau0 0.973 ns, fine LSB 2.69 ps, lock at tap 2 near fine 35;
  preset fine 20. Released at -39.6 ps, the loop stepped up one code per
  update and locked: window from update 10 for 23 updates, codes 29 to 32,
  alternating sign (longest run 3 on the approach), static error -10.0 ps
  (no trim in release 1: the detector's zero), dj 33.5 ps (section 8),
  power 4.61 mW. Per-update log: `lock_log.csv` in the run folder.
- Behavioural loop (all eleven stand-ins, same deck): the probe and the
  logic in d_cosim ran (presets loaded, two updates of synchroniser, early
  sign = 0 at the preset); a full behavioural lock run was stopped after
  22 minutes, slower than the transistor loop, so the swaps were not run
  one by one.

## 9. The lock bench's length at ff (changed before a run confirmed it)
At ff the fine LSB is 2.26 ps, so a 40 ps preset is 18 codes; with the
logic's two updates of reset synchroniser the loop reaches its limit cycle
about update 18, and a 16-update window would end at the bench's last update
(32 after release): a lock judged 0 for want of bench length. The preset is
now 34 ps from the probed lock point (row lock_start asks 30; the tt run
placed its preset within 0.4 ps of the probe's target) and the bench runs 34
updates after release. Confirmed at ff, 800 MHz (section 10): the window
opened at update 18 and held to the last, 34.

## 10. The lock bench's cost (CI ran out of time)
The CI run of the release-1 submission (commit 63da609) was ended at CI's
120 minutes. Design-time lock runs with the KLU solver (2026-12-20 from
14:45, four lock runs and the line bench at once on 8 cores) measured what a
run costs: ss 500 MHz 55.5 min, ff 800 MHz 62.5 min (49187 time points for
380 ns: 129 a ns, against 99 at tt), tt and ff 500 MHz longer (below). The
whole coarse line toggles every period whatever the tap, so the time points
a ns hardly fall with the frequency, and a 500 MHz run simulates 1.56 times
as long as an 800 MHz one for the same updates.
Figures of those runs (all locked): ss 500 MHz released 37.3 ps early,
window from update 0 (the detector's zero lies 29 ps early at ss, near the
preset), static error -28.9 ps, power 2.80 mW; ff 800 MHz released 35.2 ps
early, window from update 18 for 17 updates, static error +6.6 ps, dj
10.7 ps, power 4.89 mW.
Cause: about 1700 kit devices (half of them the 38 code-register flops, which
cost a time point as much idle as switching) over 300 periods at about 170
time points a period. Fix for this release: the KLU solver
(`doc/notes/benches.md`, "Solver"); the lock bench first in the sign-off
configuration, so that its six runs start together; the logic held in reset
for one update instead of three (the code register is preset
asynchronously from the start, so the line runs at the preset codes
throughout); the preset 32 ps from the probed lock point instead of 34 (one
to two updates less approach; row lock_start asks 30, and the runs above
read 35 to 42 ps at 34); the probe at two periods a code instead of three,
and at 800 MHz whatever the loop's frequency (the line path's delays at 500
and 800 MHz agreed within 0.4 ps: probes of the ff runs above, tau0 747.0
and 746.6 ps, LSB 2.196 and 2.183 ps); the line bench's tap sweep at T/50
with trtol=1 (benches notes). Tried and dropped: no update in reset, which
put update 0 before the strobe that loads the bench's preset codes (the
skew read there, -98.7 ps, was that of the register's own preset, tap 1 and
fine 32; design-time check, tt 800 MHz, 2026-12-20 16:54).
Planned fix (release 2): stop the coarse line after the selected tap (power
too), and a register cell with fewer devices for the 38 code bits.

# Integration of the loop (release 2): failures met, cause and fix

The release-2 top is `spice/harnix_core.sp` over `spice/harnix_path.sp` and
`spice/harnix_codereg.sp`; the lock bench runs the logic's own start-up in
test mode a (configuration writes, a one-update settle, the rising trim on
the transistors) and then tracks from preset codes.

## 11. The fine line's keepers and the register's load edge disagreed (fixed)
Cause: the fine line's switched loads were drawn for a code load just after
an output falling edge, while the code register loads the fine code just
after an output rising edge (the inverting fine line's output rises when a
falling clock edge leaves it; the only time at which no edge sees a mixed
tap and fine code). A load on that edge connected units held at the wrong
rail: 0 -> 63 moved the next edge by -128 ps at tt in the fine line's block
bench. Fix: the keepers hold the level each node has at the register's load
(fine line notes, last section).

## 12. The line path misread the entry-selected coarse line (fixed)
Cause: `benches/lib/linepath.tcl` took the last coarse-output edge of each
segment as the one through the segment's tap. With an entry-selected line a
tap change applies only to edges launched after it, and an edge through tap
31 at ss stays about 5.5 ns in the line: the lock bench's probe read taps 11
and 12 as equal at tt (2140 and 2141 ps; design-time run 2026-12-21 00:05),
and the model bench read a tap pair equal at ss. Fix: a segment whose tap
changed is read by the edge launched by the first reference edge after the
change (later tap changes do not touch it), one whose fine code changed by
the last coarse-output edge inside it, and the deck runs long enough for the
last launched edge to arrive. The line bench at tt then read a range of
3.675 ns, steps 115.8-122.0 ps (design-time run 2026-12-21 00:08).

## 13. The trim-code offset test mode was too narrow for 31/32 (fixed)
Cause: the wrapper passed a 6-bit signed trim offset in trim codes (+-32
codes, about +-17 ps at tt), but placing the limit cycle at fine 31/32 from
wherever the tap's lock code falls needs up to half a coarse step, about
+-60 ps (about 90 codes at tt). Fix: the wrapper's offset is in units of 4
trim codes (-128..124), the register's full range; the wrapper's own bench
and the d_cosim smoke deck check the scaling (logic bench: 0 failures).

## 14. The fine line's span fell below 1.25 coarse steps (fixed)
Cause: the entry-selected coarse line's step came out at 118 ps tt, 158 ps
ss (the architecture planned 90 and 125): the first-cut fine line's span,
141 ps tt and 174 ps ss, was 1.10 coarse steps at ss, below the row
fine_span. Fix: the unit capacitors were doubled (W = 0.84): span 1.51 tt,
1.34 ss, 1.50 ff coarse steps (fine line delay deck, 2026-12-21 00:33); its
price is the rise-fall span difference (RV8, pending) and 0.70 mW at code 63.

## 15. A whole-loop run costs an hour (open)
See the benches notes, "Cost of a whole-loop update": 64 s of one core an
update at tt, 800 MHz against the budget's 25 s; the 200-step grid over the
lock window doubles its updates' cost. The sign-off configuration keeps the
lock bench's six runs and leaves the project's 31/32 runs and the carry
bench's planted fault out (pending). Since section 16 the grid costs nothing
extra, but an update still costs about 67 s of one core at tt, 800 MHz
(design-time run 2026-12-21 05:53, 45 updates in 3030 s): the budget is
still not met.

## 16. The 200-step grid made the 800 MHz lock runs unfinishable (fixed)
Cause: the isolated source with a corner every T/200 that release 2 used
for the row dj is a breakpoint every T/200, and ngspice cuts the step to a
tenth of the gap and the order to one after each breakpoint: 882 time
points a period under the grid against 139 without it (design-time runs,
2026-12-21 05:23-05:45). No 800 MHz lock run of the CI test run of commit
1d1655f ended in CI's 120 minutes. Fix: a maximum step of T/200 over the
whole run, which costs 1.13 times the edges' own steps at 800 MHz and no
more at 500 MHz (fewer rejected points), and device bypass after the
operating point (0.8 of the time; edges within 0.84 ps). Benches notes,
"The 200-step grid and device bypass after the operating point".

## 17. The loop settled 14-22 ps early at 500 MHz after its trim (fixed at the cause)
Cause: the detector's sampler-clock input was passive (two transmission
gates into a slow node) and its delay followed the whole shape of the
driving edge: the spine end, driven through the spine's end resistors,
rises fast through mid-rail and then creeps to VDD, where ref_in in trim
mode rises linearly, so the hold edge came 13 ps later in lock mode than
in trim mode at tt, 500 MHz (core deck benches/blocks/core_zero.tcl; the
detector's block benches drive fb from an ideal source and could not see
it). Fix: fb and ref_in each enter through an equal NAND and inverter
before the splitters (detector notes, failure 14): trim zero less lock
zero +1.1 tt, -2.0 ss, +1.6 ff ps in the core at 500 MHz. Its price: the
falling trim moved off the falling lock at ss and ff (detector notes,
failure 15; pending RV7) and the detector's power rose to 0.95 mW at tt.

## 18. The probe put the preset next to the settle point (fixed)
Cause: the probe's line path modelled the detector's load on the
receiver's output and the spine end by release-1 capacitors; release 2's
splitter leg on ref_rx acts as about 17 fF, and the probe ran 21-31 ps
faster than the loop at the same codes (probe notes). Fix: the probe deck
carries the core's own detector and alive divider (within 2.2 ps of the
core at tt, ss, ff 500 and tt 800 MHz), runs at the loop's frequency in two
short runs, and the preset stands 36 ps from the probed lock point (30 for
the row lock_start, 3 for the probe, 3 for the static error after trim).

## 19. The dj_31_32 mode measured no detector gain (fixed)

The first runs of `benches/lock.tcl -mode 3132` (design-time, 2026-12-21
11:27, ss, tt and ff at 800 MHz) stopped at the detector-gain step at tt
and ff ("K = 0.0 V/s": both bisections ended at the bottom of the DAC's
range) and gave K = 0.234 mV/ps at ss, a sixteenth of the detector's slope.
Cause: the gain deck bisected SA1's flip at +-10 ps of skew about fb =
ref_in with 60 fF beside the detector on ref_rx. In lock mode the ramp
starts at ref_rx and the sampler at fb, and the received edge is very
sensitive to its load: with 60 fF plus the detector's own the held voltage
at zero skew was 0.585 V at tt, below the DAC's 0.6-1.2 V, so no threshold
in range flipped. With 43 fF (the core's other loads, rx_budget) it is
0.771 V in lock mode and 0.7707 V in trim mode (one transient each, tt,
11:45). Fix: the gain deck reads the held voltage itself (5 ps before the
comparators' clock, last of four periods) at 14 skews from -120 to +140 ps
and once in trim mode; the trimmed zero is where V(s) = V_trim, and the
offset for a settle-point move of z is V(s0 + z) - V_trim from the table
(the ramp is an RC charge, so its slope falls from 9.8 to 2.3 mV/ps over
the range at ss). Design-time runs of 11:42: K at the zero 4.11 (ss), 6.58
(tt), 14.86 (ff) mV/ps; zero -0.12, -0.04, -0.01 ps; offsets +172.7, -41.0,
+4.2 mV, i.e. +76, -16, 0 trim codes for settle points moved from fine
19.3, 33.2, 31.3 to 31.5.

A re-analysis (`-reuse 1`) of a 31/32 run read every held voltage from the
last gain transient (its kg.dat holds one skew) and overwrote the table
with it ("V_trim not crossed", tt, 13:35). Fix: with -reuse the table is
read from the run's vhold.txt; the ff run's re-analysis printed its figures
again (trim offset 4.24 against 4.22 mV, the same code).

## 20. DJ across fine 31/32 at ss is 16.7 ps (open)

`benches/lock.tcl -mode 3132` at 800 MHz (design-time runs, 2026-12-21),
the limit cycle placed across 31/32 by the trim-code offset (the settle
point moved to fine 31.5 from the probed 19.3 at ss, 33.2 at tt, 31.3 at ff):

| run | ss | tt | ff |
|---|---|---|---|
| cells of commit a38aa18, 11:42-12:47: DJ (ps), codes | **29.01**, 30-33 | 9.36, 30-32 | 7.35, 30-32 |
| register and tapdec of commit 9f01211, 13:27-14:22 | **16.72**, 30-33 | not run | not run |
| seconds an update (six whole-loop runs at once) | 65.8 / 73.7 | 69.1 | 75.6 |

Edge by edge at ss (spine end against ref_in, the window): the settled
skews are 50.2 ps at fine 30, 53.7 at 31, 58.3 at 32; the first edge after
a 32 -> 31 load read 79.2 ps (25.6 late of 53.7) with the old register and
66.3 ps (12.6 late) with the new, after a 31 -> 32 load 63.4 (5.1 late) and
56.5 (1.8 early); every other edge within 0.9 ps. A 32 -> 31 load clears
bit 5 and sets bits 0-4: the rising bits leave the pulsed latch one
inverter before the falling one (register notes, failure 15), and the fine
line's own bit drivers (136-187 ps at ss) spread them, so for the next edge
the banks hold more than code 32. The carry bench's carry-down failures at
ss are the same window. Fix planned (row carry): a fine latch whose rising
and falling bits leave on one clock phase, and bit drivers inside the fine
line that settle within about 100 ps of its pins at ss.

## 21. Start-up bench (DR3): the code register loads before the first clk_lgc edge; the coarse chain stalls 2.9 ns after a fast ramp (observed, no fix needed); the watchdog's case: alive changes on a stopped line at ss (fixed: div8_t2 static)

The bench: `tclsh benches/lock.tcl -mode startup -corner C -fref F -start
ramp|zeros|ones` (benches/lib/startup.tcl, sourced by the lock bench; the
deck is the lock run's core and logic through the lock bench's own procs
`coredeck` and `runtail`, which the lock, 3132 and agree modes now use too:
the lock-mode and agree-mode decks are byte-identical to those of the
bench before the change, checked by writing both with `-reuse 1` from one
probe.txt at tt, 800 MHz). No probe: the logic is configured as in the lock
run with the preset codes equal to its reset codes (tap 1, fine 32) and C
at its reset value. Resets as in the lock run: the core's `rst` for 2.3
periods, the register's preset (`pre` = the bench's boot preset or the
logic's `wd_pre`) two periods more, the logic's `rst_n` 0.6 period before
the second clk_lgc edge.
- `ramp`: vddc from 0 to the corner's supply over 8 reference periods,
  ref_in (full swing) from time 0, every reset shifted by the ramp.
- `zeros`, `ones`: `.ic` in the operating point on the five tap latches'
  q and qb together (both 1 for zeros, both 0 for ones), the six fine
  staging flops' outputs and the six fine register outputs (0 for zeros,
  1 for ones); released at time 0. With q = qb the bit drivers give
  t = tn (0 or 1) and tapdec, one-hot only for complementary inputs, puts
  every sel at 0 (every NAND2/NAND3 at 1, NOR2 at 0: no entry, DR3's dead
  line) or every sel at 1. The runs read the forced state back from the
  operating point: tap bits not complementary, 0 (zeros) or 32 (ones) sel
  high, fine 0 or 63.
- Figures from t_ref (vdd at 90 % for ramp, time 0 otherwise): clk_lgc
  edges (and clk_lgc periods) until the register holds tap 1 (t, tn
  complementary, sel1 alone high) and fine 32 to the end, and until
  clk_out toggles to the end (no gap over 1.5 T); alive's changes at the
  logic's samples after its reset; watchdog presets; sel high at the end;
  pass = both within 3 clk_lgc edges and 3 clk_lgc periods, alive seen,
  one sel. Length 40.3 periods from the start of reset (5 clk_lgc), 48.3
  with the ramp; at most T/50 a step; bypass after the first period after
  the ramp, as in the lock run.

Design-time runs at 800 MHz, 2026-12-21 16:57-17:34 UTC, one at a time
(nice 5), bench time per run in the last row:

| corner, start | ss zeros | ss ones | ss ramp | ff zeros | ff ones | ff ramp |
|---|---|---|---|---|---|---|
| forced sel high in the operating point | 0 | 32 | - | 0 | 32 | - |
| register at tap 1 / fine 32 after t_ref (ns) | 2.23 | 2.52 | 3.22 | 1.86 | 2.03 | 1.61 |
| clk_out toggling from (ns after t_ref) | 1.50 | 1.76 | 3.88 | 1.18 | 1.34 | 2.26 |
| clk_lgc edges to load / to toggle | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| the same in clk_lgc periods (load) | 0.22 | 0.25 | 0.32 | 0.19 | 0.20 | 0.16 |
| alive changes seen by the logic (of 4 samples) | 3 | 3 | 3 | 3 | 3 | 3 |
| watchdog presets | 0 | 0 | 0 | 0 | 0 | 0 |
| sel high at the end (min-max after load) | 1 (1-1) | 1 (1-1) | 1 (1-1) | 1 (1-1) | 1 (1-1) | 1 (1-1) |
| register = logic's codes at the end | yes | yes | yes | yes | yes | yes |
| pass | 1 | 1 | 1 | 1 | 1 | 1 |
| ngspice seconds (updates) | 285 (5.0) | 271 (5.0) | 292 (6.0) | 435 (5.0) | 465 (5.0) | 445 (6.0) |

Every start loads before the first clk_lgc edge: the boot preset holds tap
1 and staging fine 32 while the core is in reset, and the fine register
copies 32 at the line's first edge. The loop is never dead here; the logic's
watchdog never fires (the line runs before the logic leaves reset). What
the bench does not show: a dead state that arises after the boot preset
has ended (a capture mid tap change), where only the watchdog acts; the
logic arms it after its configuration (state out of IDLE at the fourth
clk_lgc edge after rst_n) and fires after two quiet edges, so such a run
needs about 10 clk_lgc by that count, past this bench's 6 updates (run
since with the starts dead and stuck, below).

Observed in the ramp (not a failure against DR3): at ss the line's output
stayed high from 6.7 ns to 12.1 ns (vdd at 90 % at 9.0 ns) while ref_rx and
the coarse line's broadcast node toggled and sel1 alone was high (debug
rerun of the ss ramp deck to 13.5 ns with the line's internal nodes,
design-time run 2026-12-21 17:35). Cause: during the ramp every chain node of the coarse line above
the entry sits mid-rail and resolves to 0 (y = 0), and the rest state
y[k] = 1 has to run down from y[32] = vdd through the 30 unused pairs; until
it reaches y[2], z[1] = NAND2(y[2], e[1]) holds the output. A block run of
the coarse line alone (ss, the same 8-period ramp, tap 1, design-time run
2026-12-21 17:39, read every 0.5 ns) shows the wave: y[31] high by 5.5 ns,
y[24] by 7.5, y[16] by 9.0, y[8] by 10.5, y[4] by 11.0, y[2] by 11.5, the
output toggling from 12.0 ns (about 0.19 ns a pair over taps 24 to 8). It cost 0.39 clk_lgc at ss and 0.23 at ff from vdd
at 90 %, inside the 3 clk_lgc of DR3, and a supply ramp of microseconds
would settle the chain during the ramp (not run). In operation the chain is always at rest
above the entry (every e = 1), so a watchdog preset does not meet it. No
change.

### The watchdog's case: starts dead and stuck

`tclsh benches/lock.tcl -mode startup -corner C -fref F -start dead|stuck`
(benches/lib/startup.tcl). The run starts as the lock run does (boot
preset, tap 1 / fine 32, the line running, the logic's reset released);
the logic leaves IDLE at its fourth clk_lgc edge after rst_n, which arms
the watchdog (rtl/harnix_ctrl.sv: `wd_fire` needs `st != S_IDLE`; the
wrapper's first CTRL write stops the sequencer at edge 1, `run` rises at
edge 2, the write of start = 1 lands at edge 3, SETTLE at edge 4; with
CTRL.fast the trim runs from edge 5 to 13). The kill: KILL_AT = 9 whole
reference periods after the period of the arming edge, at 0.35 of a period
(the middle of ref_rx's low phase, where the tap latches are written):
9.33-9.51 periods after the measured arming edge, 1.45 periods after the
next edge, so the logic is **trimming** (its first trim update; `trim` = 1
read back at the kill), where a watchdog fire presets the codes and the
register and the trim goes on (a fire while tracking would also restart
the search: not run). Ten bench-only ideal switches (`sw`, 1 ohm / 10 Gohm)
tie the five tap latches' q and qb to an ideal source at vdd, so t = tn = 0
and tapdec puts every sel at 0 (DR3's dead line, as start zeros):
- `dead`: closed for KILL_PER = 4 periods, then open, as the brief asked
  (a capture mid tap change). t_ref = the release.
- `stuck`: closed by the same pulse and opened only when wd_pre rises (a
  switch with hysteresis on v(kp) - 2 v(wdpre)): a dead state that nothing
  but the watchdog's preset clears. t_ref = the kill.

The bound, from the logic's watchdog (written beside WD_WITHIN): alive's
last change in the update where the line dies reaches a_sync[1] at the 2nd
edge and a_prev at the 3rd, the 4th and 5th are the two quiet edges
(a_quiet 1, then wd_fire, wd_pre 0.5 ns later); the asynchronous preset
restarts the line a line delay after that, before the 6th edge. Pass: the
register at tap 1 / fine 32 and clk_out toggling within **5 clk_lgc edges**
of t_ref, alive changing at the logic's samples after that, one sel high
and the register at the logic's codes at the end, the kill effective (no
sel high from half a period into it, no line edge from 1.5 periods in)
and, for stuck, exactly one watchdog preset. A second fire would come 4
edges after the first (a_hold): outside the bound. Length: to the 5th edge
after the kill's update and 2 edges more (12.6 clk_lgc), at most T/50 a
step, bypass after the first period.

Design-time runs at 800 MHz, 2026-12-22 (at most two at a time, nice 5;
t_ref as above):

| corner, start | ss dead | ff dead | tt dead | ss stuck | ff stuck | tt stuck |
|---|---|---|---|---|---|---|
| run (UTC) | 00:30-00:35 | 00:30-00:37 | 00:54-00:58 | 00:40-00:46 | 00:40-00:47 | 00:49-00:53 |
| logic in trim at the kill; sel high, line edges while killed | yes; 0, 0 | yes; 0, 0 | yes; 0, 0 | yes; 0, 0 | yes; 0, 0 | yes; 0, 0 |
| watchdog presets after t_ref (clk_lgc edges to it) | 0 | 0 | 0 | 1 (**6**) | 1 (5) | 1 (5) |
| register at tap 1 / fine 32 after t_ref (ns; edges) | 0.31; 0 | 0.19; 0 | 0.25; 0 | 59.21; **6** | 48.83; 5 | 48.98; 5 |
| clk_out toggling after t_ref (ns; edges) | 1.20; 0 | 0.83; 0 | 0.99; 0 | 59.96; **6** | 49.58; 5 | 49.74; 5 |
| alive changes at the samples after that | 6 of 6 | 6 of 6 | 6 of 6 | none (one sample left) | 1 of 1 | 1 of 1 |
| sel high at the end; register = logic's codes | 1; yes | 1; yes | 1; yes | 1; yes | 1; yes | 1; yes |
| pass | 1 | 1 | 1 | **0** | 1 | 1 |
| ngspice seconds (clk_lgc) | 300 (12.6) | 429 (12.6) | 266 (12.6) | 314 (12.6) | 407 (12.6) | 257 (12.6) |

What the runs show:
- **The dead state of DR3 does not outlive its cause in this register.**
  Released, the tap latches hold tap 1 again 0.19-0.31 ns later and the
  line toggles again 0.83-1.20 ns after the release, with no watchdog: the latches are written at every
  low phase of ref_rx, from td while the retimed strobe `en` is high (it
  was, at the release) and from their own q otherwise, which resolves q =
  qb within that low phase; they are clocked from the receiver, never from
  the line. The 4-period outage moved alive's next change past one logic
  sample (one quiet edge, 63.78 ns at ss, 63.54 at ff, 63.64 at tt), not
  two: the watchdog stays quiet, as it should. Of DR3's self-clocked register only
  the fine register (pulsed latches on the fine line's output) is clocked
  by the line, and every fine code leaves the line running.
- **The watchdog recovers a dead line that stays dead** (stuck): one
  preset, the register at tap 1 / fine 32 0.20-0.34 ns after wd_pre and
  the line toggling 0.95-1.10 ns after it, alive changing at the next
  samples, no second preset. At ff and tt it fires at the 5th edge after
  the kill, as the logic's timing gives (alive's last change fell in the
  kill's update); at ss at the 6th, past the bound, where the logic's
  timing gives the 4th (alive's last change fell 0.24 ns before the
  kill's update began): two edges late (below).
- Not shown: a fire while tracking (its new search), and at 500 MHz.

**Design failure (fixed 2026-12-22, below): alive changes on a stopped line at ss, so the
watchdog fires two edges late.** Stuck, ss (110 C): the line's last edges
are clk_out rising at 55.392 ns and falling at 56.045 ns, and alive,
falling at 53.533 ns (0.24 ns before the edge at 53.775), should hold to
the preset; it rose at 68.114 ns, with no line edge, and reset the
watchdog's quiet count, so wd_pre came at the 6th edge after the kill
(114.30 ns), not at the 4th (94.28 ns: the edge at 93.78 ns and the
logic's 0.5 ns). Cause, from a debug rerun of the same deck
with the alive divider's nodes saved (design-time run 2026-12-22
00:49-00:53): the alive divider (harnix_path: `Xad` a div8 on clk_out,
then the tspc_dffr toggle) is made of div8_t2 stages with no keepers. With
clk_out stopped low, the second stage's output o2 (low, its clock o1 high)
floats and leaks up: 0.01 V at 60 ns, 0.52 at 66, past vdd/2 at 66.55 ns,
1.39 V from 70 ns on. That slow edge clocks the third stage, whose output
o3 falls at 66.73 and rises again at 67.85 ns (a slow clock through
mid-rail), so a8 falls at 66.90 and rises at 68.02 ns, and the toggle
flop's rising clock gives alive's change at 68.11 ns, 12.7 ns after the
line's last rising edge. o3 then drifts down (1.60 V at 100 ns, 1.35 V at
113 ns), so a longer outage can give further changes. At tt (27 C) and
ff (-40 C) alive held for the whole 49 ns. The recovery still comes (the
quiet count restarts, the next two quiet edges fire it), but the
watchdog's timing is no longer the logic's: each leak-driven alive change
can put it back by up to two edges. Fix (not made: div8, div8_t2 and
harnix_path are not this bench's files; reported for the pending list): an alive
divider that holds its state when its clock stops (keepers on the
dynamic nodes, as tspc_dffr has, or static flops), then the ss stuck run
again against the bound of 5 edges. The clk_lgc divider is the same
cell, on ref_rx: it does not stop while the reference runs.

**Fix (2026-12-22): div8_t2 holds its state with its clock stopped.** The
stage (xschem/div8_t2.sch; div8 notes, topology and failures 2-4) now has
tspc_dffr's keeper scheme: while clk = 1, x/y are a latch (MN1B keeps x at
the old !o so y = 0 stays driven after o rises; MPKX, MPK, and MNKX gated
by a local xb hold x and y), while clk = 0 MPK2 (from p1) and MNK2 hold o
through a local ob; all minimum devices, no keeper fights a transition;
MP4 1.0 -> 1.5 wins back their load. Both div8 in the core change (clk_lgc
on ref_rx, alive on clk_out); harnix_path is unchanged. Block figures
(div8 notes, "Measured"): division and reset as before at ss, tt, ff, 800
and 500 MHz; the first-edge delay (the clk_lgc divider's ref_rx -> clk_lgc)
610.0 ps at ss (608.0 dynamic, +2.0), 465.1 at tt (-3.5), 368.6 at ff
(-11.3); input capacitance unchanged (3.4-3.6 fF, the load on clk_out);
power +65 % (69 against 42 uW at ss); stopped low then high for 100 ns
(div8_hold.sp) every node of the three stages drifts 0.71 mV at most at ss
(110 C), 0.24 at ff, out not at all. Kit devices: div8 67 (37), harnix_core
1594 (1534; `python3 tools/device_count.py harnix_core spice/*.sp
build/sch/*.spice`).

The start stuck again, design-time runs 2026-12-22 (two at a time, nice 5,
800 MHz; t_ref = the kill at 55.438 ns):

| corner | ss | tt | ff |
|---|---|---|---|
| run (UTC) | 01:10:43-01:16:01 | 01:10:43-01:16:38 | 01:16:43-01:23:41 |
| logic in trim at the kill; sel high, line edges while killed | yes; 0, 0 | yes; 0, 0 | yes; 0, 0 |
| alive's edges around the outage (ns) | falls 53.550, rises 102.293 | falls 54.416, rises 113.168 | falls 54.141, rises 112.899 |
| alive changes while the line is dead | **none** (68.114 before) | none | none |
| watchdog presets after t_ref (clk_lgc edges to it); wd_pre (ns) | 1 (**4**); 94.315 | 1 (5); 104.167 | 1 (5); 104.064 |
| register at tap 1 / fine 32 after t_ref (ns; edges) | 39.22; 4 | 48.99; 5 | 48.83; 5 |
| clk_out toggling after t_ref (ns; edges) | 39.97; 4 | 49.74; 5 | 49.58; 5 |
| alive changes between the samples after that (samples) | 2 (3): every one | 1 (2): every one | 1 (2): every one |
| sel high at the end; register = logic's codes | 1; yes | 1; yes | 1; yes |
| pass (bound 5 edges) | **1** | 1 | 1 |
| ngspice seconds (CPU seconds an update) | 317 (25.1) | 354 (28.0) | 417 (33.0) |

At ss the preset now comes at the 4th edge after the kill (94.315 ns; the
edge at 93.794 ns and the logic's 0.5 ns), which is what the logic's
timing gives there (alive's last change, 53.550 ns, fell before the kill's
update began, section above); at tt and ff at the 5th, as before. The
alive changes after the restart are those the logic samples as the line
runs again (the quiet count then holds). ngspice seconds against the
runs before (ss / tt / ff): 317 / 354 / 417 against 314 / 257 / 407 (the
sign-off run shared the machine; the 60 added kit devices are 4 % of the
core). Pending elsewhere: doc/design_review.rst (DR3) and signoff/pending
still call this divider not built.

## 22. DJ across fine 31/32 on the part-5 register: met at every corner (design time); the offset's placement is set by hand

`benches/lock.tcl -mode 3132 -corner C -fref 800 [-aim A]`, design-time
runs on the cells of commit ebd05d9 (the register's part 5, the probe with
the pulse generator's cell), with the lock window's edges of commit
3d62723 (benches notes, "The lock window's edges"):

| run | ss | tt | ff |
|---|---|---|---|
| aimed at 31.5 (23:09, edges of before): codes, DJ (ps) | 33-35 (window from 36), 17.18 | 33-35, 11.12 | 34-37, 10.62 |
| aim (fine code the probe's placement aims at) | 29.0 | 29.0 | 27.5 / 28.6 |
| trim offset (codes of the DAC), trim code after | 96, 211 | 4, 100 | 8 / 20, 56 / 68 |
| codes in the window | 31-34 | 30-32 | 29-31 / **30-32** |
| across 31/32 | 1 | 1 | 0 / 1 |
| **DJ (ps), limit 15** | **12.31** | **6.30** | 5.96 / **4.97** |
| run (start-end; the 23:34 runs stopped at their cost lines, fixed in commit 19d7c9d) | 23:34-23:51 | 23:34-23:53 | 23:34-23:56 / 23:58-00:30 (1938 s) |

Edge by edge (ss and tt, the register's code at the fine line's pins for
each edge): the first edge after every load is within 0.04 ps (ss) and
0.17 ps (tt) of its code's settled skew, the 32 -> 31 and 31 -> 32 loads
included (12.6 ps late before part 5, section 20); settled skews at ss
63.92 ps at fine 31, 67.55 at 32, 71.02 at 33, 76.13 at 34. The DJ at ss
is the limit cycle's span over 3-4 codes of 3.6-5.1 ps, not a load's
error. So part 5 closed section 20.

Placement: the offset is worked out from the probe's lock point and the
detector deck's held voltage against skew, V(s), with ideal 75 ps fb
edges. Aimed at 31.5 the loop settled 2.5 (ss, tt) to 4 (ff) codes above:
at tt a 46 mV change of offset moved the settle point by 3 codes (4.6 mV a
ps against the deck's 6.46), and with no offset the loop would sit about
2 codes above the probe's point (the lock runs settle 1-2 codes above it
too, probe notes, failure 3). So the runs above aim lower by hand, from
the first runs' codes (`-aim`, design time only); each run's own
`across_31_32` says whether it landed. Not fixed: a placement the bench
could make alone (a second offset from the first window's mean code, a
configuration write mid-run) is what the row would need in CI.

On the final cells (commit 7a56a74, with the dividers' keepers of DR3),
design-time runs 2026-12-22 02:14-02:49 with the same aims (29.0, 29.0,
28.6): ss **12.26 ps** (codes 31-34), tt **8.74 ps** (30-33), ff **4.83
ps** (30-32), each across 31/32; 1570, 1750 and 2040 s (34.3, 36.6 and
39.4 s of CPU an update, six whole-loop runs at once).


## 23. sign and mon_sign held for a whole update (RV34): retimed on div8's phase5

Before this change, `sign_q` and `mon_sign_q` were retimed on every falling
edge of the receiver's output, so they could change 0.36 T after a
`clk_lgc` edge at ss, 800 MHz. The routed logic's clock arrives after the
pin's edge, so flops of one update could read two decisions (design review
RV34). Both signs are now retimed once an update, on the receiver's falling
edge 5.5 periods after the rising edge that raises `clk_lgc`. div8 selects
that edge with a new output, `phase5`, which gates the falling edge through
`clkinv_en`, the gated clock cell of the code register. `clkinv_en` replaces
the clock inverter of the two retiming flops.

| cell | port | change |
|---|---|---|
| div8 | `in rst out phase5 vdd vss` | `phase5` added: !o1 & o2 & !o3, high for the input period that starts at the fifth rising edge after the one that raises `out` (div8 notes) |
| harnix_core | unchanged | `Xrxi` (clkinv) and its node `ref_rxb` removed; `Xsg` (clkinv_en on `ref_rx` and `phase5`) clocks `Xsq` and `Xmq` on node `sclk` |
| harnix_path | unchanged | the alive divider leaves `phase5` open (`a8p`) |

Every other instance of div8 takes the new port: the carry bench, the probe
and model line paths (their alive divider), `core_delay`, `loop_cost`,
`tspc_power`, the div8 block decks and the behavioural `div8_beh`.
`tspc_power.sp` still retimes a sign flop on every period, as the budget of
its time did.

### Choice of the edge

The code register loads 2.8-3.2 T after the `clk_lgc` edge (the lock
runs' `load_latency_periods`), after a falling edge has left the fine line.
The first spine-end edge through the new codes is therefore the one that
entered the line at the fourth rising edge after the edge that raised
`clk_lgc` (one period in the line at every corner). SA1 decides each edge
within half a period, so a falling edge reads the decision of the rising
edge before it. The candidates are as follows:

| retiming edge (T after the rising edge that raises clk_lgc) | spine-end edge read (1 = first with the new codes) | sign_q stable before the next clk_lgc edge |
|---|---|---|
| 4.5 | 1, up to 1.6 ps off its settled delay at 31 -> 32, ss (RV3) | about 3.6 T |
| **5.5 (built)** | **2** | **2.6-2.7 T (measured below)** |
| 6.5 | 3 | about 1.6-1.75 T, short of the 2 T that the controller assumes |

The edge at 5.5 T is the latest that keeps 2 T before the edge at 500 and
800 MHz at every corner. Its decision is the second edge through the new
codes. In the lock runs below, that edge lies within 0.18 ps (ss, 800 MHz),
0.24 ps (tt, 800 MHz), 0.55 ps (ff, 500 MHz) and 0.57 ps (ss, 500 MHz)
of the update's last edge.
This was read from each run's waveform over its 33 tracking loads: the
register's code at the fine line's pins, the fine line's output and the
retiming clock. The logic's latency stays at zero whole updates, because the
decision read at edge n is taken on an edge through the codes loaded after
edge n-1.

`phase5` is decoded as a NAND2 of o2 and the buffer's ob, then a NOR2 with
o1. Both of its edges follow div8's first stage by one gate, so it changes
only while `ref_rx` is high. The NOR holds it low while o2 and o3 change,
because o1 = 1 then. `clkinv_en` needs its enable steady while its input is
low, so the gated clock cannot glitch.

### Measured

The retiming clock was checked with `tclsh benches/blocks/sign_clk.tcl C F`
(div8, clkinv_en and the two flops on an ideal square with 60 ps edges,
their data the inverse of the last sample, 12 updates; design-time runs
2026-12-23 09:33-09:35, commit d1ce070, 16-21 s of CPU each). It gave one
pulse per update at every point, always on the falling edge of 5.5 T:

| corner, MHz | sclk high (T) | phase5 rise before ref_rx falls (T) | phase5 fall after ref_rx rises (T) | q setup / hold (T) |
|---|---|---|---|---|
| ss, 800 | 0.564 | 0.222 | 0.212 | 2.754 / 5.223 |
| ss, 500 | 0.540 | 0.325 | 0.133 | 2.660 / 5.326 |
| tt, 800 | 0.544 | 0.284 | 0.157 | 2.697 / 5.295 |
| tt, 500 | 0.527 | 0.365 | 0.098 | 2.624 / 5.371 |
| ff, 800 | 0.528 | 0.328 | 0.121 | 2.657 / 5.341 |
| ff, 500 | 0.518 | 0.392 | 0.076 | 2.598 / 5.400 |

The lock bench now prints the window over the whole run, from the first
`clk_lgc` edge after the core's reset: `sign_setup_t` (the least time from a
change of `sign_q` to the next `clk_lgc` rising edge), `sign_hold_t` (from
an edge to the next change), and the same for `mon_sign_q` when it changes.
The runs were design-time runs of `tclsh benches/lock.tcl -corner C -fref F`
on the extracted detector core, 2026-12-23 09:03-09:30. They ran at commit
95bfb67, and their waveforms were read again with `-reuse 1` at commit
59d425a.

| run | sign_setup_t | sign_hold_t | sign_q changes | mon_sign_q (changes) |
|---|---|---|---|---|
| ss, 800 MHz | 2.705 | 5.290 | 25 | 2.705 / 5.290 (1) |
| tt, 800 MHz | 2.654 | 5.339 | 28 | 2.654 / 5.346 (1) |
| ff, 500 MHz | 2.573 | 5.421 | 20 | 2.573 / 5.426 (1) |
| ss, 500 MHz (09:40-10:04, commit 5961098) | 2.630 | 5.368 | 28 | 2.631 / 5.369 (1) |
| ff, 800 MHz (10:02-10:22, commit 834a1ee) | 2.617 | 5.374 | 23 | 2.618 / 5.383 (1) |
| ss, 800 MHz, 31/32 mode, `-aim 29.0` (10:02-10:26, commit 834a1ee) | 2.705 | 5.290 | 18 | 2.705 / 5.290 (1) |
| tt, 500 MHz (10:11-10:31, commit 5961098) | 2.597 | 5.399 | 26 | 2.597 / 5.403 (1) |

`mon_sign_q` changes once in a lock run. It rises at the first retiming edge after the core's reset, before the logic leaves reset, and stays high, because the lock run does not exercise the monitor. The
controller's header can state that `sign` and `mon_sign` change only
between 5.2 T after a `clk_lgc` rising edge and 2.5 T before the next one
(T the reference period) at 500-800 MHz and every corner. These are the
least figures above, rounded down.

### The loop with the new retiming

The lock figures of the same runs are compared below with the CI test run of
commit e4e2e49, which used the retiming of every period. CPU is ngspice's
user and system time for the whole run.

| run | lock_flag (update) | static error (ps) | DJ (ps) | window codes | trim code after | power (mW) | CPU (s) |
|---|---|---|---|---|---|---|---|
| ss, 800 MHz | 1 (31) | -2.491 | 3.715 | 2 (14/15) | 195 | 4.1842 | 1185 |
| tt, 800 MHz | 1 (31) | -0.889 | 4.357 | 2 (29/30) | 178 | **4.6887** | 1190 |
| ff, 500 MHz | 1 (31) | +0.259 | 3.178 | **2** (31/32) | 135 | 3.5526 | 1514 |
| ss, 500 MHz | 1 (31) | -1.446 | 5.006 | 2 (43/44) | 198 | 2.9034 | 1319 |
| ff, 800 MHz | 1 (31) | +1.977 | 3.680 | 2 (29/30) | 133 | 5.1457 | 1104 |
| tt, 500 MHz | 1 (31) | -0.245 | 4.685 | 2 (41/42) | 179 | 3.1859 | 1116 |
| ss, 800 MHz, 31/32 mode | 1 (47) | +45.772 | 8.693 | 3 (25-27), not across 31/32 | 255 (railed) | 4.2857 | 1335 |
| CI run of e4e2e49, all six lock runs | 1 | -1.779 to +0.276 | 2.201-5.475 | 2, 3 at ff 500 | 192 at ss 800, 133 at ff 500 | 4.9614 at tt 800 | 1445-2658 |

The ff, 500 MHz run now shows a 1-LSB cycle and locks at update 31 (47 in
the CI run). Power at tt, 800 MHz is 0.27 mW lower, because the three-stage
clock inverter no longer switches every period. The ss, 800 MHz static
error moved from -1.779 to -2.491 ps, outside the CI range but inside the
+-4 ps stretch limit. This is not a loss of accuracy, as explained in the
next section.

The 31/32 run at ss (`tclsh benches/lock.tcl -mode 3132 -corner ss -fref
800 -aim 29.0`, the aim of the last design-time runs) did not reach 31/32.
Its offset of 80 codes drives the trim code to the rail (195 + 80 > 255),
so the cycle sits at 25-27. On these cells the loop without an offset
settles at fine 14/15 at ss, so 31.5 would need about 17 codes x 4.14 ps x
3.19 mV/ps, about 225 mV or 100 DAC codes, where the trim leaves about 60.
The CI run's trim code of 192 at ss leaves the same room, so the retiming
is not the cause. DJ (8.693 ps) stays within the 15 ps limit. The window
figures of that run are the same as the lock run's.

### Design failures

1. **The static error at ss, 800 MHz moved by -0.71 ps.** Cause: the
   receiver now carries clkinv_en's input (1.5 um of gate) where it carried
   clkinv's (1.89 um), so the path is faster at the same codes. The core
   delay deck (`tclsh benches/blocks/core_delay.tcl -corner ss -fref 800
   -tap 1 -fine 15 -variant core -steps 200`, 2026-12-23 09:55, 52-63 s of
   CPU each) reads 2495.88 ps on this branch and 2496.53 ps on commit
   19e5d9a, which is 0.65 ps faster. The detector's zero does not move,
   because the trim sees the receiver's shift in both modes (the trim code
   moved 192 -> 195). The loop cycles over the same two codes around that
   zero, so their mean skew, the static error, moves with the path. The
   static error therefore lies anywhere within half an LSB (2.1 ps at ss)
   of the zero, depending on the path's delay modulo one LSB. No fix was
   made, because loading the receiver back to the old value would only
   place the cycle where it was. The ff, 800 MHz run's static error of
   +1.977 ps is also above the CI run's greatest (+0.276 ps). The same deck
   at ff (`-corner ff -tap 1 -fine 30`, 10:31) reads the path 0.41 ps
   faster (2041.64 against 2042.05 ps). A shift that takes the cycle to the
   next pair of codes moves the static error by one LSB less the shift,
   +2.2 ps at ff (LSB 2.61 ps). That fits, but the CI run's ff, 800 MHz
   codes were not compared.
2. **The first 31/32 run stopped at the logic's lock.** The lock rose 6 ns
   before the end of the run's update limit, less than the run's tail after
   a lock. In that branch the run control resumed with the lock's stop
   still armed, so ngspice stopped again at once and the bench failed on an
   unexpected stop. Fix: the stop is deleted before the run resumes to the
   end (`runtail` in the lock bench). The fault was already in the bench
   and shows only when the lock rises within the tail of the limit.
3. **The retiming clock deck stopped on a time step too small at 500 MHz**
   at an input edge, with the maximum step at exactly T/200 (10 ps, on the
   source's corners). Fix: the deck's maximum step is T/201.

### In the CI test run of commit 9ee28d4

With the fine line's wider output pfet beside the new retiming (duty notes,
failure 1), the CI test run of commit 9ee28d4 (2026-12-23 12:31-13:38) read
static errors of -4.234 ps (ss, 800 MHz) to +2.099 ps (tt, 500 MHz), DJ
2.433-5.217 ps, two codes at every point and `lock` at every point. The
window was 2.565 T before and 5.290 T after the edge at the least. The ss,
800 MHz error moved from -2.491 ps to -4.234 ps because the fine line's
change moved the path by +2.4 ps there, and the two-code cycle now sits
on codes 13/14 instead of 14/15, the mean skew shifting as in failure 1
above. The goal `static_phase_error_total_ps` then reads 7.9589 ps against
8, with almost no margin, and the stretch row's 4 ps is missed. The cause
is the cycle's place relative to the detector's zero, within half an LSB
(2.6 ps at ss), so you should expect the figure to move by up to that much
with any change of the path's delay. Halving it needs a finer LSB at ss or
a cycle centred on the zero (RV40 and the crossings come next).
