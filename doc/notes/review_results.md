# Design review: the long results

These are the runs behind the design review record (`doc/design_review.rst`)
where a finding's results are too long for its table row. The record gives
each finding's severity, fix and state, and its row names the section here
that you read for the runs. A figure names the run that made it: a
design-time run (a block bench or a bench run by hand with
`spice/init/.spiceinit`, dated) or a CI test run, whose figures are in the
README's results table. What is not met stands in `signoff/pending` with its
reason.

## DR1: latency and the limit cycle

The lock bench writes a per-update log (`lock_log.csv`: sign, tap, fine,
skew) and prints `sign_run_max` and `code_pp` over the lock window, at every
corner, 500 and 800 MHz. The logic bench runs a behavioural plant at latency
0 and 1.

- Logic bench (RTL and Yosys netlist, design-time run 2026-12-21 00:2x):
  latency 0 gives 1 code pk-pk with the sign alternating every update;
  latency 1 gives 3 codes in runs of three (printed).
- Lock bench at ss, 500 MHz (CI test run of commit 7cd6485, 2026-12-21):
  after the approach the code alternates 3/4 with the sign every update.
  Over the window the code spans 3 to 5 and the longest sign run is 3 (the
  approach's tail).
- CI test run of commit e4e2e49 (2026-12-23 03:25-04:19): `sign_run_max` 1
  and 2 window codes at five of the six lock points, `sign_run_max` 2 and 3
  codes at ff, 500 MHz (see "RV27: the limit cycle and the logic's lock").

## DR2: the code register's load windows

The code register is split in two loads. The tap is loaded while the
received reference is low, and the fine code after the falling clock edge
leaves the fine line. The fine bits come from identical flops on one clock.
The carry bench and the project's lock run across fine 31/32 (row
`dj_31_32`) cover it.

- Register block bench: the six fine bits arrive within 0.7 ps of each other
  at the fine line's pins (tt/ss/ff, 2026-12-20 23:43-23:47). The fine line
  itself then spreads the bits by 52-140 ps from its pins to its banks
  ("RV4: the fine bits' spread").
- `dj_31_32` (the lock bench's `-mode 3132`, not in CI) at 800 MHz on the
  cells of commit a38aa18 (design-time runs 2026-12-21 11:42-12:47): tt
  9.36 ps and ff 7.35 ps, met. At ss 29.0 ps, the first edge after each
  32 -> 31 load 25.6 ps late, the fine bits in the banks after the next edge.
  16.72 ps at ss on the register of commit 9f01211.
- On the final cells the row is met at every corner at design time ("RV16:
  DJ across fine 31/32").
- The lock run with the coarse preset slid over 8 taps is not built (pending
  `DR2`).

## DR3: start-up and the line watchdog

The code register has an asynchronous preset (tap 1, fine 32) from reset and
from the logic's line watchdog (`alive` is the line's output divided by 16).
The logic bench checks the watchdog and that the tap never leaves 0..31. The
d_cosim smoke deck and the start-up bench (`lock.tcl -mode startup`: the
whole core with the logic from a supply ramp and from an operating point
forced to every select 0 and every select 1) run it on transistors.

- Logic bench: watchdog preset and new search checked (0 failures). Smoke
  deck through ngspice: the watchdog fires two updates after `alive` stops
  (design-time run 2026-12-20 23:17).
- Start-up bench at ss and ff, 800 MHz (design-time runs 2026-12-21
  16:57-17:34, integration notes, section 21): in all six runs the register
  holds tap 1 / fine 32 and the line runs 0.16-0.32 clk_lgc after the supply
  reaches 90 % (or after the forced operating point), before the first
  clk_lgc edge. One select is high at the end.
- A dead state after the boot preset (starts `dead` and `stuck`: the tap
  latches forced to q = qb, every select 0, once the logic has armed its
  watchdog; design-time runs 2026-12-22 00:30-00:58, ss, tt, ff, 800 MHz,
  integration notes, section 21). A short kill recovers alone, because the
  tap latches are rewritten every ref_rx low phase. Held dead, the watchdog
  presets the register and the line runs again 5 clk_lgc edges after the
  kill at tt and ff, 6 at ss, where the alive divider's dynamic nodes leaked
  on the stopped line (110 °C) and faked one alive change.
- Fixed by keepers in div8's toggle stages (commit 2c794c9; div8 notes):
  4 / 5 / 5 edges at ss / tt / ff, no alive change while the line is dead
  (runs 2026-12-22 01:10-01:23).
- A watchdog fire while tracking and 500 MHz are not run (pending `DR3`).

## DR4: the trim range

The detector trim bench (`detector_trim.tcl`) runs the 8-step trim with
±45 mV of forced comparator offset and +20 ps of path skew.

- Before the detector's input buffers: tt (codes 57, 96) and ss (code 98)
  off both rails, within 0.25 ps of the nominal residual. At ff +45 mV railed
  at 0, with 3.0 ps left (design-time runs 2026-12-20 23:13 to 2026-12-21
  00:14).
- With the buffers, ±45 mV and +20 ps at every corner: codes 111 / 149 tt,
  133 / 173 ss, 58 / 94 ff, off both rails. Residuals -0.125 to -0.625 ps,
  within 0.25 ps of the nominal case (design-time runs of
  `detector_trim.tcl`, 2026-12-21 12:50-13:06; detector notes).
- With the lvt pull-up of RV7's second attempt, at ff (the corner nearest
  the rail): codes 140 nominal, 64 / 100 with +45 / -45 mV, residuals
  -0.125 ps (design-time run 2026-12-21 18:17-18:40).
- On the extracted core (`tclsh benches/blocks/detector_trim.tcl C nom dr4p
  dr4n`, commit 176ba97, 2026-12-23 01:28-01:46, 112-129 s a case) no case
  rails. Codes nom / +20 ps with +45 mV / with -45 mV are 235 / 184 / 223 at
  tt, 250 / 206 / 247 at ss and 202 / 137 / 174 at ff, with offsets after
  trim of -0.38 to -1.63 ps. The nominal code at ss is 5 codes from the top
  rail in this deck, which drives fb from an ideal source and loads ref_rx
  with 10 fF, so its codes are not the core's (pending `DR4_rerun`).

## DR5: edge rates after trim

The detector trim bench reads the offset after trim against `ref_in`'s edge
(30, 60, 120, 200 ps) and the spine end's (45, 60, 75 ps). The spine
replica holds the spine end's edge at 60 ± 15 ps.

- After trim the offset moves -6.0 ps (30 ps edge), +17.3 (120 ps) and
  +41.4 (200 ps) at tt: 0.2-0.3 ps a ps, the sampler input's sensitivity.
  The spine end's edge moves it +3.5 / -3.8 ps (45 / 75 ps).
- Spine end's edges 58.3-58.7 tt, 73.8-74.2 ss, 45.9-46.5 ff (outbuf and
  spine bench, 2026-12-20 23:11).
- With the detector's input buffers (RV5) the offset left after trim in the
  core follows the spine end's edge at about 0.17 ps a ps. The spine end's
  edge in the core is 61.3 tt, 73.2 ss, 49.8 ff ps (`core_zero.tcl`,
  2026-12-21 06:36-06:45).
- The 8 ps row holds for `ref_in` edges of about 25 to 90 ps only. Open
  (pending `DR5`).

## DR6: the falling trim

Each mux leg has a phase splitter, `pol` trims each edge, and the detector
bench compares each trim with its lock (`detector_split.sp`).

- Rising trim within 0.24 ps and falling trim within 1.32 ps of the matching
  lock at tt, ss, ff (`detector_split.sp`, 2026-12-20 23:03-23:09).
- After the detector's input buffers (RV5, detector notes, failure 14) the
  rising trim stays within 0.15 ps, but the falling trim is -3.37 ps off the
  falling lock at ss and +7.67 ps at ff (`detector_split.sp`, 2026-12-21
  06:29-06:33; detector notes, failure 15).
- With the falling trim's extra pull-up as an lvt device (detector notes,
  failures 15-17): -3.02 tt, -1.87 ss, +2.93 ff ps (`detector_split.sp`,
  2026-12-21 17:55-17:59), the rising trim within 0.32 ps.
- On the extracted core, since the comparators were resized (detector notes,
  failures 18 and 22), the falling trim less the falling lock is -9.86 ps at
  tt, -7.11 at ss and -2.87 at ff against 2 ps (detector_split deck, commit
  176ba97, 2026-12-23 01:26-01:28). Open (pending `RV7`). The monitor bench
  is not built (pending `monitor`).

## DR8: tau0 at ss

The line bench prints `tau0_ns` at every corner, and the lock bench prints
`periods_in_line`.

- Entry-selected coarse line: tap 0 is 233 ps tt, 290 ps ss (budget 200 at
  ss). tau0 is 0.765 ns at tt (line bench, design-time run 2026-12-21
  00:08) and 0.974 ns at ss (model bench, 2026-12-20 23:24), within 1.0 ns.
- The agreement bench at ss with the +40 ps step (design-time run 2026-12-21
  11:41, tau0 1.017 ns with the core's loads): N = 1, tap 1, the loop
  resettled in 8 updates stepping down fine 19 -> 9 without a carry or a
  rail.
- On the cells of commit ebd05d9 (tau0 1.035 ns at ss with the pulse
  generator's cell on the fine line's output; design-time agreement runs
  2026-12-21 23:09): N = 1, the loop resettled in 9 updates at ss. Model
  less transistors +11.1 % ss, 0.0 % tt, +7.1 % ff with the model's line
  path on the core's own loads (attempt 3; model notes, failure 12).
- On the final cells (commit 7a56a74, 2026-12-22 02:14) the loop resettled
  in 8 at ss and the row read +25.0 / +9.1 / +7.1 %: not met at ss, not in
  CI (pending `model_agreement`).
- `periods_in_line` is 1 in every lock run of the CI test run of commit
  e4e2e49. tau0 at ss is above the 1.0 ns target (pending `DR8`).

## Case 2: carries on transistors

The tap is loaded while the received reference is low (every entry gate
then outputs 1), and the fine code after the falling clock edge leaves the
fine line. The carry bench runs at 500, 560, 640, 720 and 800 MHz at every
corner (the project's row `carry`). The same runs answer RV9 and RV12.

- First cut at 800 MHz (design-time runs 2026-12-20 23:47 to 2026-12-21
  00:01): no pulse cut or added at tt, ss, ff. High time 51.1-51.8 % tt,
  50.1-50.9 % ff, but 40.9 % once at ss, where the tap decoder settled
  149 ps after the received reference rose. First-edge errors 1.25-3.4 LSB.
- Part 3 (tap latches on the received reference's low phase, pulsed fine
  latches; 2026-12-21 00:24-01:12): failures 1/1/3/4 at ss 560-800 MHz, 1 at
  tt 720 and 800.
- Part 4 (both tap polarities into a two-level tapdec, a clocked-inverter
  fine latch; commit 9f01211, design-time carry bench runs 2026-12-21
  12:00-13:20): no pulse cut or added. Failures 0 at ss 560 and tt 720 (and
  tt 800 on the cells just before the last driver width), 1 at ss 640 and
  720, 3 at ss 800 (first edges after fine loads, up to 3.7 LSB; high time
  50.7-52.4 %). The fine line's own bit drivers (136-187 ps at ss) were what
  was left.
- Part 5 (fb one inverter from each fine pin and ft two, p from its own
  NAND, wider latch stacks; commit 2667c62; register notes): every bank line
  settled 223-284 ps after the fine line's output edge at ss (397 before).
  Carry bench at 500, 560, 640, 720 and 800 MHz at ss, tt and ff
  (design-time runs 2026-12-21 18:05-19:00): 0 failures in all fifteen, no
  pulse cut or added, high time 50.40-53.19 %, worst edge 0.971 LSB (ff
  500 MHz).
- Met at design time. The bench is not in CI for its cost (row `carry`
  pending, RV2). The planted fault `carry_single_load` on a copy gives 3
  failures (tt 800 MHz, 19:01-19:10).

## Case 3: coarse step spread under mismatch

The coarse-line mismatch run takes 30 samples. The monitor's scale takes the
mean of the measured steps for the others.

- Step spread without mismatch: -0.12…+0.42 % tt, -0.14…+1.29 % ss,
  -0.20…+0.22 % ff (coarse line taps deck, 2026-12-20 23:22-23:31).
- With mismatch (`coarse_line_mismatch.sp` at tt, design-time run
  2026-12-21 16:55-19:14, ended by the out-of-memory killer after 21 of 30
  samples): deviation sigma 2.68 %, extremes -7.99 / +8.57 % over 651 steps,
  against ±3 %. The case holds, and the steps that the monitor cannot measure
  are not within ±3 % of the measured ones.
- The monitor's per-step scale is not built (pending `review2_case3`,
  `coarse_line_budget`).

## RV2: simulation cost

Cost is measured in the benches notes ("Cost of a whole-loop update" and
"The 200-step grid and device bypass after the operating point"), and each
run's seconds are in the README.

- Release-1 loop 73 s an update at tt, 800 MHz; release-2 loop 64 s
  (design-time run 2026-12-21 00:39).
- The 200-step grid of a breakpoint source cost 6.3 times the points and
  kept every 800 MHz run from ending in CI. It was replaced by a maximum step
  of T/200 (1.13 times) and device bypass after the operating point (0.8
  times): 67 s an update at tt 800 (design-time, 2026-12-21 05:53), 74-104 s
  under CI load (CI test run of commit 74bc937), 73.7-100.8 s in the CI test
  run of commit 36b24b4 (2026-12-21 13:30: `make test` 6013 s, with a
  design-time run beside it for 52 minutes; benches notes).
- Those were wall seconds on an oversubscribed machine. The same tt, 800 MHz
  deck costs 24.0 s of CPU an update (lock bench's `cpu_seconds`,
  design-time run 2026-12-21 23:48; profile in the benches notes, "Cost
  profile of the whole loop": the T/200 step sets the points, the devices
  evaluated set the cost a point).
- An update of the whole loop costs 21.0 s of CPU at ss, 800 MHz
  (design-time run 2026-12-23 02:15) against 25.
- The CI test run of commit e4e2e49 (03:25-04:19) took 3255 s (54 minutes)
  on 8 cores, the lock runs 1445-2658 s of CPU (31.6-43.2 s an update, 174
  core-minutes), the line bench 1352 s and its fault 1234 s (43 core-minutes
  together).
- The carry bench (15 runs), the three 31/32 runs and the three agreement
  runs, about 250 core-minutes more at the figures of release 2, stay out of
  CI (pending `RV2`).

## RV3: the fine line's first edge after a load

The fine line load bench reads the first edge after a load and the drift
over an update.

- Drift at most 0.07 ps at every corner.
- The first edge is within 1 ps where the register gives its lead at
  800 MHz, except 31 -> 32 at ss (-0.14 to -1.6 ps between the two runs
  bracketing its lead) (fine line notes, last section).
- Since the part-5 bit drivers (one stage to fb): 0 -> 63 at ss reads
  +4.5 ps with 165 ps of lead (-0.45 before; fine line load bench,
  2026-12-21). The logic makes no such load in operation, because its loads
  are steps of one, the carries 63 -> 63 - C and 0 -> C, and presets to 32
  (pending `RV3`).

## RV4: the fine bits' spread

The register block bench and the fine line bits' input capacitance cover it.

- Equal 3.2 fF on all six bits, skew at the pins within 0.7 ps. Inside the
  fine line the bit drivers take 52-140 ps to the banks.
- Part 5 (fb one inverter from each pin, ft two, p from its own NAND): equal
  9.7 fF inputs, skew at the pins within 0.5 ps (register block bench, ss,
  2026-12-21 17:58). At ss every line settled 171-284 ps after the fine
  line's output edge through the register (242-397 before), bits 0-4 by
  257 ps and bit 5 by 284 ps. They are not within 20 ps of each other
  (pending `RV4`). The carry bench and the 31/32 run are what judges them.

## RV5: acquisition at ss

The detector is trimmed before release, `start_error_ps` is read from the
settle point too, the probe has the core's own loads, and the detector's
zero in trim and lock mode is compared in the core
(`benches/blocks/core_zero.tcl`).

- CI test run of commit 7cd6485: the loop settled 14-22 ps early at 500 MHz
  next to its preset, and at ff the trim railed.
- Causes found: the detector's passive sampler-clock input timed the spine
  end's edge 13 ps later than ref_in's (detector notes, failure 14; fixed by
  input buffers), and the probe lacked the detector's load on the receiver
  (probe notes; fixed).
- CI test run of commit 74bc937 (2026-12-21 06:49): every corner locked at
  500 and 800 MHz after the trim (codes 120 ss, 96 tt, 40-44 ff), static
  error -3.8 to +0.9 ps. Start error 36.1-37.6 ps at tt and ff, 26.6 and
  29.95 ps at ss (preset on the early side, where the probe's and the static
  error's few ps ate into it).
- The preset moved to the late side. Sign-off run of commit ebf0f59
  (2026-12-21 07:52): start error 39.8-46.1 ps, static error -2.7 to
  +1.8 ps, DJ 7.3-13.1 ps at 800 MHz.
- After the register's part 5 the probe needed the pulse generator's cell on
  the fine line's output (a lumped 14 fF gave start errors 18.7-20.5 ps in
  the CI test run of commit 58a3730; probe notes, failure 3). With the cell
  and a 42 ps preset (commit 523ae82, design-time lock runs 2026-12-21 20:20
  onward): start errors 36.5-40.2 ps, static error -1.46 to +1.09 ps, N = 1.
- CI test run of commit e4e2e49: start error 37.27-41.79 ps, static error
  -1.779 to +0.276 ps (README results).

## RV16: DJ across fine 31/32

The project's row `dj_31_32` places the limit cycle at 31/32 by the
trim-code offset. `make lock` and `make test` install the Python packages
(`make pydeps`).

- `benches/lock.tcl -mode 3132` (not in CI: three more whole-loop runs),
  800 MHz, the circuits of commit a38aa18, design-time runs 2026-12-21
  11:42-12:47 (the first form's gain deck measured K = 0: integration notes,
  section 19): codes 30-33 ss, 30-32 tt and ff, across 31/32 in each. DJ
  29.0 ps at ss (not met: the first edge after each 32 -> 31 load 25.6 ps
  late of its settled delay), 9.36 ps tt and 7.35 ps ff (met).
- On the register and tapdec of commit 9f01211 (ss, 2026-12-21
  13:27-14:22): 16.72 ps, not met. The 32 -> 31 load's first edge was
  12.6 ps late (was 25.6), because bit 5 falls one inverter after bits 0-4
  rise.
- On the register's part 5 (cells of commit ebd05d9, 2026-12-21 23:34 to
  2026-12-22 00:30, the window's edges of commit 3d62723, the offset aimed
  by hand): DJ 12.31 ps ss (codes 31-34), 6.30 tt, 4.97 ff (30-32), each
  across 31/32, the first edge after every load within 0.2 ps of its code's
  settled skew.
- On the final cells (commit 7a56a74, 2026-12-22 02:14): 12.26, 8.74,
  4.83 ps. Met at every corner at design time, not in CI (pending
  `dj_31_32`; integration notes, section 22).
- The lock window's edges were timed from the logic's edge, three edges
  before the register loads, so the 31/32 run at ss read 17.18 ps from three
  edges of a code outside the window. Fixed (benches notes, "The lock
  window's edges").
- `make pydeps` installs NumPy, SciPy and Matplotlib when missing.

## RV21: measuring C

C is measured for any zero position and any C up to 50, and a failed
measurement is flagged with the last good C kept. The logic bench has
plants with C 28-50, every zero position and trim codes near both rails. A
start-up from reset on transistors at ff 500 MHz and ss 800 MHz runs it on
the circuit.

- C is taken at an anchor on SA1's threshold for both steps beside the lock
  tap. The logic bench (commit a294b36, 2026-12-22 19:21) runs 533 C cases,
  58 flagged exactly where no dac8 code reaches the step.
- The start-up from reset with no preset codes or C at ss, 800 MHz measured
  C 37 and 37 against the probe's 37.62 and 38.00 and locked (18:54-19:48,
  3161 s of CPU).
- At ff, 500 MHz (2026-12-23 01:26-02:19, commit 176ba97, extracted core,
  3168 s of CPU) it measured C 35 and 35 against the probe's 35.57 and
  35.50, tracked 30/31 with alternating signs and raised `lock` at edge 89
  (logic notes, "Start-up on transistors").

## RV22: the C of the crossed step

Each step beside the lock tap is measured and corrected after a carry. The
logic bench's plant has Gaussian 2.68 % steps and checks the first edge
after every carry against 2 LSB.

- A window of four measured steps each side of the tap shifts with every
  carry (commit 3bdc2e9). On the logic bench (2026-12-23 00:23) the 20
  crossings of measured or corrected steps land within 1.09 LSB.
- The first crossing of a step that dac8 cannot reach (its C estimated from
  its neighbours) lands up to 3.12 LSB off in 12 cases (3.56 over 18 cases
  before).
- Four attempts are recorded in the logic notes ("The first crossing of an
  unmeasured step"). The case is out of reach on this hardware, because
  while locked the line's one output gives no look at a new tap before the
  crossing (pending `RV22`).

## RV23: the reference driver

A real-edged driver through a source impedance gives 60 ps 10-90 % at the
port in every bench.

- `spice/refdrv.sp` is in every bench: 60.1/59.1 ps at tt, 68.7/71.8 ss,
  53.1/49.2 ff (refdrv_edge deck, 2026-12-22 18:20). The probe at tt moved
  by 0.5 ps.
- The model bench's ISF kicks and its detector deck's skew axis are not yet
  read at the port (about 16 ps apart at ss and ff). The model bench's
  detector deck keeps the ideal reference pulse, because with the driver it
  stops on 'Timestep too small' at 500 MHz at every corner (model notes,
  failure 13; pending `RV23`).

## RV27: the limit cycle and the logic's lock

A detector block run steps the skew both ways to find the memory. Each lock
run goes on until the logic's `lock` rises, with the project's rows
`lock_flag` and `limit_cycle` on it.

- The detector_memory block deck found SA1 holding its last decision, first
  on the schematic (detector notes, failure 18: a NOR latch behind
  inverters, a precharge equaliser, a wider tail and pair), then on the
  extracted core at ss (failure 23: x and y not back at VDD; failure 24:
  decisions within about 6 mV of the threshold not latched).
- That dead band was 5 ps at ss, 800 MHz and was brought to about 3 ps by a
  wider sampler-clock driver (design-time runs 2026-12-23 01:56-02:33).
- In the CI test runs of commits 5f0f09e and e4e2e49 the logic's `lock` rose
  in all six lock runs (`lock_flag`), and five show 2 codes with the sign
  alternating every update, dj 2.201-4.837 ps.
- At ff, 500 MHz the cycle takes 3 codes (dj 5.475 ps, `lock` at update
  47), because code 31 sits within about 0.1 ps of the flip and reads either
  way (pending `harnix:spec:limit_cycle`, `RV27`).

## RV30: bench tests

The benches' measurements have short tests in `tests/`, with inputs in
`tests/cases/`, run by `make test`.

- `make benchtests`, first in `make test`, checks the wave library, the line
  bench, the lock bench's analysis and the model bench's own functions on
  synthetic runs with answers worked out by hand, runs that must fail among
  them (117 checks, 6 s, commit 9788674).
- Found by the tests: `benches/lib/wave.tcl` skips a waveform line with the
  wrong number of columns without an error, so a truncated waveform file
  could be read as a short one (RV38), and the Tcl and Python crossings
  differ for a signal that settles exactly on the level (pending `RV30`).
