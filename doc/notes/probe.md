# probe — why the lock bench's probe put the preset about 8 fine codes short

The lock bench first runs a probe, which is the line path alone (the shared
line-path deck). It uses the probe to place the preset codes 32 ps from the lock
point. In the CI test run of commit 7cd6485 (500 MHz, logs of the lock bench
at tt, ss and ff), the whole loop read the spine end's skew at the preset
code 21-31 ps later than the probe predicted:

| corner, 500 MHz | preset (tap, fine) | probe's prediction (ps) | loop, first update (ps) | difference |
|---|---|---|---|---|
| tt | 10, 5 | -35.0 | -9.7 | 25 ps, 7.9 LSB |
| ss | 6, 8 | -35 | -4.5 | 30 ps, 7.7 LSB |
| ff | 14, 29 | -32 | -11.1 | 21 ps, 8.2 LSB |

This places the preset next to the settle point, so the row lock_start (at least
30 ps) fails.

## Benches

- `benches/blocks/core_delay.sp` (block bench, `tclsh benches/blk.tcl
  benches/blocks/core_delay.sp tt`) holds the real `harnix_core` with the
  logic replaced by sources. The codes td/fd are held at tap 10, fine 5
  (`tap=`, `fine=`, `fref=` override them) and are loaded by the code register:
  preset for 4.3 periods, rst released at 2.3 periods, and a strobe high for
  the first half of every 8-period update from 5.5 periods. Also trim = pol =
  0 and DAC codes 128. The bench prints ref_in rising -> spine_end rising at
  VDD/2 over 3 periods after 12, as a delay modulo T and as the lock bench's
  skew.
- `benches/blocks/core_delay.tcl` is the substitution driver. `-variant core`
  gives the same core. `-variant probe` gives the probe's line path exactly as
  the shared line-path deck builds it (Crx 22 fF, sel and fine bits from
  sources, Cfo 1.5 fF, Cconv, Cfb 20 fF), with the codes held. `-variant
  parts` gives the probe with the core's parts put back one at a time: `-rxl
  real` (div8, the sign retiming, the code register's clock cells and pulse
  generator instead of Crx and Cfo), `-sel dec` (tapdec drives sel), `-fb reg`
  (the register's latches drive the fine bits), `-alive 1` (the alive divider
  on clk_out), and `-det 1|2|3|4` (the detector: on ref_rx and spine_end with
  its DACs; on spine_end only; on ref_rx only; on both with threshold
  sources). All runs use the lock bench's settings: trap, trtol=1, KLU, T/50,
  16 periods, and the mean of the last 4 periods. Each run has one thread and
  is niced.

## Measured

These are design-time runs of `benches/blocks/core_delay.tcl`, made one at a
time in /tmp/h2 on 2026-12-21 between 05:20 and 06:30 UTC, with the project's
`.spiceinit`. Each figure is the skew of the spine end from the nearest ref_in
edge, in ps (the lock bench's skew; delay = skew + N T). The spread over the
4 edges is under 1.9 ps in every run.

**The core reproduces the loop.** The core deck, with the codes held by
sources through the register, gives the loop's first-update skew within 1 ps:

| corner | codes | core (this bench) | loop (CI) | probe deck, codes held | probe's prediction (CI) |
|---|---|---|---|---|---|
| tt 500 | 10, 5 | -9.95 | -9.7 | -33.20 | -35.0 |
| ss 500 | 6, 8 | -4.31 | -4.5 | -36.51 | -35 |
| ff 500 | 14, 29 | -10.14 | -11.1 | -28.52 | -32 |
| tt 800 | 3, 30 | -10.92 | (not run to the end) | -35.55 | -35.6 (its probe.txt) |

The probe deck with the codes held lands within 0.1-3.5 ps of the probe's own
prediction, which is made from stepped codes, 800 MHz and the fine line's LSB
at tap 0. The lock frequency (500 against 800 MHz) therefore carries none of
the gap: the gap is 23 ps at 500 MHz and 25 ps at 800 MHz at tt.

**Substitution at tt, 500 MHz (tap 10, fine 5; probe -33.20, core -9.95).**
Each row puts the named part or parts back into the probe, one change at a time
and not cumulatively; the last two rows are the proposal below.

| step | skew (ps) | against the probe |
|---|---|---|
| probe at 800 MHz (tap 3, fine 30) | -35.55 | (gap to the core at 800: 24.6) |
| probe at the loop's frequency, 500 MHz | -33.20 | 0 |
| receiver's real loads (div8, sign retiming, register's clock cells and pulse generator) instead of Crx, Cfo; and the register's latches drive the fine bits | -32.31 | +0.9 |
| tapdec drives sel (tap bits from sources) | -32.75 | +0.5 |
| alive divider on clk_out | -29.56 | +3.6 |
| **detector (with its DACs) on ref_rx and spine_end instead of Cfb** | **-17.85** | **+15.4** |
| of which: detector on ref_rx only (Cfb kept) | -8.01 | **+25.2** |
| of which: detector on spine_end only, instead of Cfb 20 fF | -41.69 | -8.5 |
| sensitivity: Crx 22 -> 32 fF | -18.40 | +14.8 (1.48 ps/fF) |
| detector (threshold sources) instead of Cfb | -12.10 | +21.1 |
| detector (threshold sources) and alive | -12.16 | +21.0 |

The detector's load on the receiver's output carries the difference. The
detector puts on ref_rx the splitter pair that release 2 added, which is SR
(a transmission gate 2/4 that is always on, into the polarity mux and IR1) and
NRX (a NAND, 3.8/1 of gate, whose output swings opposite, so Miller). ref_rx
is the node that every tap's edge leaves from. It also carries the coarse
line's input driver (about 20 fF) and the 22 fF of Crx. Its delay moves 1.48
ps for each fF at tt, so the detector's leg counts like about 17 fF. The
probe's Crx (22 fF) is the sum of the core's other ref_rx loads without that
leg (the real div8, retiming and register give the same skew within 0.9 ps),
so the leg is missing from the probe. Its comment still names the
"detector ramp" of release 1. Against this, Cfb (20 fF) is heavier than the
detector's fb input, and the detector in its place takes 8.5 ps off. The
net is +21 ps. The remaining steps (the register's latches and tapdec in
place of sources, the alive divider, the lock frequency) change the skew by
at most 3.6 ps each. They are not additive to better than 3-4 ps. The alive
divider moved the skew +3.6 ps without the detector, 0 with it at tt and
+4.0 ps with it at ss. That is the same size as the scatter of trtol=1 edge
timing between decks (see "Precision").

No circuit fault shows up in the fine bits or the register. With the register's
latches driving the fine line, the fine bits sat at 1.8000 / -0.0001 V, giving
code 5, and the skew moved by only 0.9 ps.

## Proposal for the probe (shared line-path deck; not edited here)

The smallest change measured to meet 3 ps is to put two of the core's own
parts in the probe deck:

1. the detector in place of `Cfb`: `Xdet ref_rx ref_in spine_end trim pol
   vth vmon sign mon_sign vdd 0 detector` with `trim` and `pol` at 0 and `vth`
   and `vmon` from sources at VDD/2 (the DACs are not needed);
2. the alive divider on `clk_out`, as harnix_path has it: `Xad clk_out rst a8
   vdd 0 div8`, `Xat an a8 rst alive vdd 0 tspc_dffr`, `Xai alive an vdd 0
   clkinv`, with `rst` a source released after 2 periods.

Keep `Crx 22f` and reword its comment: it now stands for div8, the sign
retiming and the register only, since the detector is in the deck. Add
`detector`, `div8`, `tspc_dffr` and `clkinv` to the cells of the line bench
if the line bench shares the deck. They already sit in the lock bench's list.
The detector alone is not enough, because it misses the core by 4.6 ps at ss.

Checked against the core (skew, ps). "Probe + detector + alive" is
`-variant parts -det 4 -alive 1`, and "probe + detector" is `-det 4`:

| corner | core | probe today | probe + detector + alive | difference | probe + detector | difference |
|---|---|---|---|---|---|---|
| tt 500 | -9.95 | -33.20 | -12.16 | -2.2 | -12.10 | -2.2 |
| ss 500 | -4.31 | -36.51 | -4.84 | -0.5 | -8.88 | **-4.6** |
| ff 500 | -10.14 | -28.52 | -10.65 | -0.5 | -12.51 | -2.4 |
| tt 800 | -10.92 | -35.55 | -8.88 | +2.0 | -11.90 | -1.0 |

Cost: the probe has 548 kit devices today (rx 4, coarse line 446, fine line
86, outbuf 2, spine 10). The detector adds 150 and the alive divider 64, for
762 devices (+39 %). In these 16-period runs at tt 500 MHz the probe took
67 s, the probe with the detector 94 s and the probe with both 107 s (+60 %,
because the detector's and the divider's own edges add time points). The
probe's 34 segments x 2 periods at 800 MHz would grow in about that
proportion. The whole core (1516 devices) took 206 s.

Precision: the same deck (probe + detector + alive, tt 500) read -12.16 ps,
and -8.93 ps when two more vectors (ref_rx, cout) were saved. That run had 5
fewer time points out of about 3100. So at T/50 with trtol=1, decks that
should agree differ by up to about 3 ps, which is as large as the target. The
-2.2 / +2.0 ps above sit inside that scatter. The block bench's core
run, which saves every node, is a second figure of the same kind (below).

A lumped fix, with Crx raised by about 17 fF and Cfb lowered, was not tried
across corners. A gate-and-Miller load, scaled by 1.48 ps/fF, would have to
track the detector's input within 2 fF at every corner, and the detector's
own netlist does that by construction.

## Found on the way (other blocks: pending list)

- ref_rx is loaded far past the receiver's design load. The rx notes size
  stage 2 (6.5/2.5) for 20 fF ("coarse line, div8, detector"). The core puts
  on it the coarse line's input driver (about 20 fF), about 22 fF of div8,
  retiming and register, and the detector's splitter leg (about 17 fF
  equivalent). A fF there moves every tap's delay by 1.48 ps at tt. Edge
  figures are in "ref_rx edge" below. This is not a fault of the loop,
  because the detector and its trim set the lock point. It does make the
  line's delay depend on every block that touches ref_rx. The detector notes'
  "about 8 fF more than release 1" on ref_rx understates the leg's effect.
- The lock bench's probe model of ref_rx (Crx) and of the spine end (Cfb)
  predates release 2's detector splitters (above).
- The list of saved vectors moves edges. The core deck and the probe +
  detector + alive deck, with ref_rx (and cout) saved in addition to ref_in
  and spine_end, read spine-end skews +3.3 and +3.2 ps later: 5 fewer time
  points of about 3100, with trap, trtol=1, KLU and T/50. The bare probe deck
  did not move (2697 points both ways). The simulator-traps page says ".save
  of four vectors changed nothing" (on time). It does change edges here, by
  about the size of the lock bench's 3 ps tolerances, so a figure compared
  across decks should come from decks that save the same vectors.

## ref_rx edge

These are design-time runs of `benches/blocks/core_delay.tcl` with `-slew`, at tt
and 500 MHz, 2026-12-21 06:02-06:18. They report ref_in rising -> ref_rx at
VDD/2 and the 10-90 % rise of ref_rx:

| deck | ref_in -> ref_rx (ps) | ref_rx 10-90 % (ps) | ref_in -> coarse out (ps) | skew (ps) |
|---|---|---|---|---|
| probe today | 75.0 | 81.5 | 1488.6 | -33.20 |
| probe + detector + alive | 91.9 | 130.4 | 1512.9 | -8.93 |
| core | 88.1 | 125.2 | | -6.62 |

The rx notes measure 61 ps into 20 fF. Of the 24 ps that the detector and
alive add, 17 ps are already there at ref_rx (the receiver's own delay). The
other 7 ps come from the coarse line's input driver, which sees an 81 -> 130
ps edge.

The skews in this table were read with more vectors saved than in the
tables above, and read +3.2 to +3.3 ps against them, in the core and in the
probe with detector and alive alike. The probe alone did not move. The
comparison between decks holds within the same save set (core - proposal:
+2.3 here, +2.2 above).

The block bench `benches/blocks/core_delay.sp` saves every node and measures
in its control block. Its design-time run at tt (2026-12-21 06:24, tap 10,
fine 5, 500 MHz) read delay 1993.29 ps, skew -6.71 ps. That matches the core
run above with ref_rx saved (-6.62) and not the one with two vectors saved
(-9.95). The loop's CI figure (-9.7, eleven vectors saved) sits between the
two.

## The reference driver (design review RV23)

`core_delay.sp` and `core_delay.tcl` drive `ref_in` through the board's
reference driver (`spice/refdrv.sp`, the lock bench's `linepath::refsrc`),
with the port crossing mid-supply at T/2 + 37.5 ps at tt, where the ideal
pulse crossed. Every delay is read at the `ref_in` port. The block bench
at tt (tap 10, fine 5, 500 MHz), `tclsh benches/blk.tcl
benches/blocks/core_delay.sp tt`, design-time runs of 2026-12-23 on the
cells and extracted core of commit 28cc73c:

| deck | delay (ps) | skew (ps) | run | CPU (s) |
|---|---|---|---|---|
| ideal pulse (commit 28cc73c) | 1999.52 | -0.48 | 09:13-09:15 | 84.8 |
| reference driver (commit a3777f5) | 1999.77 | -0.23 | 09:19-09:20 | 83.4 |

The driver moves the core's skew by +0.26 ps. The substitution driver,
`tclsh benches/blocks/core_delay.tcl -corner tt -fref 500 -tap 10 -fine 5
-variant core` (schematic detector core, mean of the last 4 edges), read
-0.97 ps (0.69 ps pk-pk) with the ideal pulse (commit 28cc73c) and -0.99 ps
(0.48 ps pk-pk) with the driver (commit d2d51f5). These were design-time
runs of 2026-12-23 10:00-10:02, 74.9 and 79.6 s of CPU. Both runs stopped on
"no log" after ngspice had finished, because a relative `-dir` was read
again after the script's `cd`. The figures come from `-reuse 1` on their
waveforms, and commit 1947ba8 fixes the path.

## Design failures

1. **The probe predicted the loop's delay 21-31 ps short (CI test run of
   7cd6485, all corners at 500 MHz; lock_start failed).** Cause: the probe
   deck lumps the detector's load on ref_rx into a Crx of 22 fF that no
   longer holds it. Release 2's detector splitter leg (SR, NRX) on ref_rx is
   worth +25 ps at tt (1.48 ps/fF), and Cfb 20 fF overstates the detector's
   fb input by -8.5 ps. Fix (proposed, for the shared line-path deck): the
   detector in the probe in place of Cfb, with thresholds from sources, plus
   the alive divider on clk_out. This is within 2.2 ps of the core at tt, ss
   and ff 500 MHz and tt 800 MHz (the detector alone misses by 4.6 ps at
   ss).
2. **The probe placed the 31/32 runs 3-4 codes too high after the
   register's part 5** (design-time 31/32 runs of the lock bench at ss and
   tt, 800 MHz, on commit 2667c62, 2026-12-21 18:05-19:08: the trim-code
   offset aimed the limit cycle at fine 31/32 and the loop settled at 27-29
   at both corners; ss's start error 52.8 ps against the 36 ps aimed).
   Cause: the shared line-path deck stood in for the fine register's pulse
   generator on the fine line's output with `Cfo 1.5f`, where that input is
   6.3 um of gate (about 8 fF) before part 5 and 10.8 um (about 14 fF at the
   1.28 fF/um the fine line's bit inputs measure) since part 5 added the
   pulse's second NAND: the loop's path is slower than the probe's by the
   difference. Fix: `Cfo fout 0 14f` in the line-path deck (the lock
   bench's probe and the line bench) and in the model bench's line path
   (commit 58a3730); the 31/32 runs on it are in the pending list's
   dj_31_32 when made.
3. **The gate-area 14 fF overstated the pulse generator's load** (CI test
   run of commit 58a3730, 2026-12-21 19:10: start errors 18.8 ps at ss 800,
   20.5 at tt 800, 18.7 at ss 500 MHz against the 36 aimed, so the row
   lock_start failed, and with the preset four codes from the settle point
   the lock window opened in the approach's tail: DJ 16.2 ps at ss 800).
   From the runs' start errors (tt 800 MHz: 47.0 ps with 1.5 fF, 20.5 with
   14 fF, 2.1 ps a fF) the cell acts as about 5 fF on the path's timing,
   not the 14 fF of its gate area: its NAND inputs sit on stacks and switch
   with the edge. Fix: the lock bench's probe carries the cell itself (the
   pulse generator and its six latches, as in the code register) instead
   of a lumped load; the line bench keeps its lumped 14 fF (its rows are
   steps and spans, in which the load cancels; its tau0 reads long).

## Adopted (lock bench, 2026-12-21)

The lock bench's probe now builds the shared line-path deck with the core's
own loads (`linepath::deck ... coreloads 1`: the detector in lock mode with
its thresholds at VDD/2 on ref_rx and the spine end, the alive divider on
clk_out; `Crx 22f` kept for div8, the sign retiming and the register). The
line bench keeps the lumped loads, so its `tau0_ns` reads the path about
25 ps short at tt (pending, DR8).

To pay for the 39 % more devices, the probe is two short runs at the loop's
own frequency and at T/200 (the lock run's step) instead of one run of all
32 taps at 800 MHz: (a) tap 0 at fine 0, 63 and 32 and tap 4 at fine 32
(tau0, LSB, mean coarse step, N, the tap nearest the lock point), (b) that
tap and its two neighbours at fine 32; the lock tap is chosen among the
measured taps that have a measured neighbour (for C). Design-time run at
ss, 800 MHz, 2026-12-21 06:32: both runs together 3 min 15 s (the one-run
probe took 5 to 7 minutes under the same load); tau0 1.017 ns with the
core's loads (0.985 ns by the line bench's lumped deck), LSB 4.04 ps, lock
tap 1 at fine 19.3.
