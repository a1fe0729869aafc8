# Benches: time steps, cost and accuracy

Measured while building the line and lock benches (release 1). The runs are
design-time runs of the line path (receiver, coarse line, fine line, output
buffer, spine replica) at tt, 800 MHz, fine codes 0 to 23 at tap 0, two
periods a code (`benches/lib/linepath.tcl`); the figure is the delay step
between adjacent codes, whose true value is 2.3 to 2.9 ps.

| run | time points for 60 ns | ngspice time | step between adjacent codes (ps) |
|---|---|---|---|
| max step T/50 | 3295 | 63 s | 1.40 to 4.96: about ±1.5 ps of timing noise per edge |
| max step T/50, trtol=1 | 5730 | 104 s | 2.02 to 3.25 (about ±0.4 ps) |
| max step T/50, reltol=1e-4 | 6607 | 116 s | 2.25 to 2.96 (about ±0.3 ps) |
| max step T/200 | 10316 | 125 s | 2.29 to 2.89, alternating as the binary bits do (±0.1 ps) |

- The line bench's fine sweeps use T/200: their rows judge single steps of 2
  to 6 ps and the sign of the smallest one. Its tap sweep used T/50 with
  trtol=1 until 2026-12-22 and now uses T/200 too: the T/50 run read the
  coarse steps up to 9 ps off and the range 12 ps long at tt, and cost more
  than the T/200 run ("Cost of the line bench").
- The lock bench uses T/50 with trtol=1: its figures are means and pk-pk
  values of many edges against limits of 8 and 15 ps, and a lock run is
  about 280 periods of the whole loop.
- The first two periods after the operating point give delays a few ps off the
  steady ones: the line path runs a warm-up segment before the first measured
  code.

## Bench tests

The benches' own measurements are tested without a simulator. You run them
with `make benchtests` (or `tclsh tests/run.tcl`), and `make test` runs them
before anything else. They take about 7 s and need no build, only NumPy and
SciPy. Each check prints `ok` or `FAIL` as it runs, and the last line gives
the counts and the seconds. The exit status is 1 when any check fails. A case
file that is missing or cannot be read, and a Python run that does not reach
its last line, count as failures.

The line and lock groups write a synthetic run folder under `build/tests`
(waveforms in `wrdata` form, the ngspice log, `probe.txt`) and run the bench
on it with `-reuse 1`. The edge times follow from a delay table in the case
file, so every figure has an answer worked out by hand in the case file's
comments.

| group | source | what it checks |
|---|---|---|
| wave | `tests/wave_test.tcl`, `tests/cases/wave_table.dat` | `benches/lib/wave.tcl`: reading a `wrdata` table with a repeated time point, and an error naming the file and the line for each garbled table (a column missing or too many, an empty line, an unbalanced brace, a value that is not a number, NaN, a last line cut short, a header with no data, no header, an empty or missing file), interpolated crossings in each direction, values at a time, trapezoid means, and the pairing of edges with the nearest reference edge (later edges positive, a tie to the later reference) |
| line | `tests/line_test.tcl`, `tests/cases/line_tt.txt` | `benches/line.tcl` on a tap sweep and three fine sweeps at 800 MHz: coarse range and steps, tau0, fine span over the largest step, fine LSB, largest and smallest fine step, rows of `line_delays.csv`. A missing log, a spine end that never switches and a run cut short must stop the bench. |
| lock | `tests/lock_test.tcl`, `tests/cases/lock_tt_800.txt` | `benches/lock.tcl` at tt, 800 MHz: static error, DJ and power over the logic's lock block, the start error, the window's codes and signs, the probe's tap choice, preset and C, rows of `lock_log.csv`, and the fallback window when `lock` never rises. A coarse time grid, a block that breaks the lock rule, a logic library that did not load and a missing probe log must stop the bench. |
| duty | `tests/duty_test.tcl` | `benches/lib/duty.tcl`: a 55 % clock (and its complement, 45 %), the least and greatest high time in both orders, rise and fall delays from the launching edges, the lock codes the lock bench would choose (nearest mid-range, N = 2, a tap with no measured neighbour passed over). A lost pulse, a glitch, too few periods, a flat output, an edge out of the count, no tap in the fine range, and a waveform file missing, without a vector, with a column missing, a line cut short, a garbled number or no data must fail. |
| model | `tests/model_test.py` | `benches/model.py` and the parts of `model/dll.py` it prints: crossings, `read_wrdata`, segment lengths, the line table (LSB, C), the settling count, the settling time of an ideal line after a 40 ps step (130 ns), and rj of tones (only the in-band tone outside the limit cycle's lines counts) and of white noise (a quarter of its power lies in 10 kHz to 100 MHz) |

The model group imports `benches/model.py` under another name, because the
package `model/` has the same name. The import runs no simulation.

## Cost

Every kit device costs about 35 us of ngspice time per time point (a chain of
400 inverters: 800 devices, 4962 points, 142 s; static devices cost the same
as switching ones: 1000 static inverters beside 100 switching ones took the
run from 7 s to 90 s). The whole loop's device count sets the lock bench's
time; the first-cut dac8 (784 devices each, twice) was half of it, one of the
reasons for its second cut (`dac8.md`).

## Solver (KLU and device bypass)

The CI run of 2026-12-20 (commit 63da609) did not finish in CI's 120 minutes:
a lock run at 500 MHz is 37 updates of 16 ns, about 590 ns of the whole loop,
and the loop's time points are set by its edges, not by the T/50 limit (about
125 points a ns at 500 and at 800 MHz). Design-time runs of the first 40 ns of
the tt, 800 MHz lock deck (preset codes, 2026-12-20 14:00 to 14:30, two to four
runs at once on this machine):

| solver options | time points | transient time | spine-end edges against the KLU run |
|---|---|---|---|
| Sparse (default) | 5573 | 301 s (2 at once) | |
| `klu` | 5569 | 245 s (2 at once), 227 s (4 at once) | (reference) |
| `klu bypass=1` | 5559 | 185 s (4 at once) | 31 edges within ±0.71 ps, mean about 0 |
| `klu`, trtol=7 in `.option` or in `.control` | 5569 | as `klu` | identical: ngspice sets trtol to 1 in any deck with XSPICE devices |

On the line path alone (the probe deck, no XSPICE device, 20 ns), against a
T/200 run, edges were 7.7 to 12.9 ps late with trtol=7, 2.0 to 3.3 ps with
trtol=1 (the figures above) and 0.3 to 0.7 ps with trtol=0.3, all at T/50.

- The benches run `klu`: 1.2 to 1.3 times faster than the sparse solver,
  with the same number of time points (its edges were not compared).
- Device bypass was tried in the lock bench and dropped (design failure).
  Cause: with `bypass=1` the operating point of the line path at ff came out
  with the coarse output at 0.96 V and the spine end at 0.90 V while the
  reference was low (without bypass: 0 V, a proper logic state); the bogus
  state made a spine edge before the first reference edge, the probe took it
  as the first delay and read tau0 as -503 ps at 800 MHz and found no tap at
  500 MHz (design-time lock runs, ff, 2026-12-20 14:39). Fix: no bypass;
  and the line path's analysis now anchors on the first spine edge after the
  first reference edge. The loop's time per run stays what the solver above
  gives: see "Wall time in CI".

## Wall time in CI

A sign-off run starts the lock bench at six corner-frequency pairs and the
line bench at three corners on 8 cores; the fault then reruns the line bench
at three corners. The line bench starts its four runs (the tap sweep and the
fine sweep at taps 0, 15 and 31, each from rest) together: 7 minutes at tt
with KLU, sharing the cores with four lock runs (design-time run 2026-12-20
14:39). A lock run is the long pole: 55 to 63 minutes for ss 500 and ff
800 MHz with KLU (design-time runs of 14:45, eight runs at once; integration
notes, section 10), longer at 500 MHz tt and ff.

CI test run of commit 5581bf9 (`.ci/run` on a fresh clone, 2026-12-20
15:59, two design-time lock runs sharing the cores for its first 25
minutes): 111.5 minutes in all. signoff ran eight benches at once: the line
bench at three corners (four runs each, 25 minutes) and five lock runs; the
sixth lock run (ff 800 MHz) started when a line bench ended. Lock runs: 64 to
89 minutes; ff 500 MHz was ended by the then 100-minute limit about 15
minutes short of its end (its probe at 500 MHz took 19 minutes under that
load). The fault then reran the line bench at three corners: 11 minutes.
Changes since, for the submitted commit (not run as a whole): the line
bench's runs at nice 10, so that the lock runs keep their cores while the
line runs share what is left (same figures); the probe at 800 MHz for every
run; the line bench's tap sweep at T/50; the lock bench's limit 118 minutes.
Estimate for CI on an idle 8-core machine: the ff 500 MHz lock run, about
100 minutes, then the fault's 8 to 11 minutes: 110 to 115 of CI's 120
minutes. That is too close: the fix is in the design (integration notes,
section 10), release 2.

History: the first CI test (2026-12-20 10:12) ran its line bench as one
sequence of runs, which passed its then 40-minute limit under the load of
nine benches; the CI run of the release-1 submission (commit 63da609, sparse
solver, line bench before lock in the configuration) was ended at 120
minutes. Since then: KLU, the lock bench first in the configuration, and a
shorter lock run (integration notes, section 10). The CI run's own time of
each bench is in the README's results table.

## The planted fault went uncaught (flow failure, fixed)

In the CI test run of commit 5581bf9 the fault `fine_msb_load_dropped` (the
fine line's MSB load cut from 32 units to one, in `fine_line_stage.sch`)
left every line figure as without it: "no item of spec:fine_monotonic went
from pass to fail". Cause: in the Makefile each netlist depended on its own
schematic and the symbols only, so patching the child schematic did not
rebuild `build/sch/fine_line.spice`, which holds the child. Fix: every
schematic is a prerequisite of every netlist. Checked on a copy: patched,
`make netlist` rebuilt `fine_line.spice` (its checksum changed), and the
line bench on the faulted copy at tt (design-time run 2026-12-20 17:53)
read fine_min_step_ps = -31.4 (the 31 -> 32 step; without the fault 2.3 to
2.4 ps at tt) and fine_span_steps = 1.41: the row fine_monotonic fails.

## Cost of a whole-loop update (release 2, part 1)

Budget (architecture, "Budgets"): an update of the whole loop at 800 MHz at
most 25 s of one core; the whole sign-off run at most 90 minutes on 8 cores,
worked out from each bench's update count times the measured cost of an
update before the bench joins. Devices by block are counted by
`tools/device_count.py` (kit devices below each instance of the core,
hierarchy expanded); the run's time points, iterations and rejected points
are ngspice's `rusage all`, which the lock bench now prints.

### Release-1 loop (baseline)

Design-time run of the landed lock bench (commit 0798ba5, with `rusage all`
added) in a clone of that commit, tt, 800 MHz, reset plus 4 updates (60.4 ns
of the loop), 2026-12-20 22:42, on this machine with seven other workers'
simulations running (load 7 to 11 on 8 cores):

| quantity | value |
|---|---|
| kit devices in the core | 1739: code-register and retiming flops 876 (tspc_dffr 840, tspc_dff 36), coarse line 476, detector 124, dac8 116 (two), clock inverters 54, fine line 42, div8 37, spine 8, rx 4, outbuf 2 |
| accepted time points | 6270 (104 a ns) |
| rejected time points | 2179 (26 % of all attempted) |
| Newton iterations a time point | 4.0 (33701 for 8449 attempted points) |
| transient time | 443 s for 60.4 ns: 7.3 s a ns, **73 s an update** (10 ns) |

The budget asks a factor of three: the release-2 changes that serve it are
the 11-flop code register (38 flops before), the entry-selected coarse line
(only the stages from the entry to the output toggle), and no make state.

### Release-2 loop

Design-time run of the first 40 ns (the configuration writes and the start of
the trim) of the tt, 800 MHz lock deck, 2026-12-21 00:39, with the
entry-selected coarse line, tapdec, the split code register (first cut) and
the new fine line, four other simulations on the machine:

| quantity | value |
|---|---|
| kit devices in the core | 1508: clock path 1169 (coarse line 446, tapdec 202, code register 359, fine line 86, alive divider and its flop 64, spine 10, outbuf 2), detector 134, dac8 116 (two), div8 37, sign retiming 48, rx 4 |
| accepted time points | 4470 (112 a ns) |
| rejected time points | 1655 (27 %) |
| Newton iterations a time point | 3.8 |
| transient time | 254 s for 40 ns: 6.4 s a ns, **64 s an update** |

So the per-point cost fell by a fifth with the device count (41 ms a point
against 52), but the time points a ns did not fall: the loop's edges set
them, and the 25 s budget is not met (pending RV2). Over the lock window at
800 MHz the bench adds a time point every T/200 (row dj), which makes those
updates about twice as dear; the lock bench therefore takes 200 steps a
period only over its last 18 updates, and only at 800 MHz, where dj is
judged (at 500 MHz its figures are means over many edges). A whole lock run
(45 updates) is then about an hour of one core.

Design failure (cost): the first lock runs of release 2 took the 200-step
grid over the whole tracking phase (30 updates): the tt, 800 MHz run took
more than 75 minutes of one core (2026-12-21 00:05 to 01:20 and on). Fix:
the grid over the last 18 updates only, and the window looked for there.

### The 200-step grid and device bypass after the operating point

The CI test run of commit 1d1655f (2026-12-21) ran out of CI's 120 minutes
with three of six lock runs unfinished: the 800 MHz runs. Design-time runs
of the first 40 ns (tt, 800 MHz) and 48 ns (ff, 500 MHz) of that commit's
lock decks, 2026-12-21 05:23 to 05:45, six to eight other simulations on
the machine (ngspice `rusage all`):

| deck | maximum step | bypass | accepted | rejected | iterations | time |
|---|---|---|---|---|---|---|
| tt 800, breakpoint source every T/200 from 20 ns | T/50 | after the operating point | 16346 | 810 | 54401 | 574 s |
| tt 800, no grid | T/50 | after the operating point | 4570 | 1721 | 23739 | 241 s |
| tt 800, maximum step T/200 throughout | T/200 | after the operating point | 6945 | 199 | 25839 | 272 s |
| ff 500 | T/50 | none | 5424 | 2342 | 30007 | 380 s |
| ff 500 | T/50 | after the operating point | 5425 | 2318 | 29952 | 307 s |
| ff 500 | T/100 | after the operating point | 5568 | 2203 | 30095 | 320 s |
| ff 500 | T/200 | after the operating point | 6122 | 1357 | 28507 | 313 s |

Design failure (cost): the grid of time points that release 2 used for the
row dj, an isolated source with a corner every T/200, put 882 time points in
each period against 139 without it. ngspice cuts the step to a tenth of the
gap after every breakpoint and restarts at first order, so each T/200
interval took about four points: the 18 updates under the grid cost as much
as about 110 updates without it, and no 800 MHz lock run could end in CI.
Fix: the maximum step T/200 over the whole run. It costs 1.13 times the
edges' own steps at 800 MHz and nothing more at 500 MHz (a smaller step
cuts the rejected points from 30 % to 3 to 18 % and the iterations with
them), and every edge of every update is then timed as the row dj asks; the
lock bench checks the largest step over its window.

Device bypass after the operating point: the run stops after one period,
turns `bypass=1` on and resumes (`stop when time > T`, `option bypass=1`,
`delete all`, `resume`), so the operating point that release 1 saw go wrong
with bypass at ff is taken without it. It saves a fifth of the time (ff,
500 MHz: 307 s against 380, the same time points). Spine-end edges against
the run without bypass: 24 edges within 0.84 ps, mean -0.004 ps (ff 500);
on the line path alone (the probe's deck, tt, 25 ns) 19 edges within
0.35 ps, mean 0.01 ps, 41 s against 52. Bypass moves single edges by less
than a picosecond and no mean: the lock bench uses it, the line bench, which
reads fine steps of 2 to 4 ps edge by edge, does not. ngspice prints the
deck's own stop as an interruption; the benches' run check
(`benches/lib/ngrun.tcl`) passes only as many stops as the deck asks for.

Whole sign-off run, worked out from these counts before the benches joined:
six lock runs of about an hour each (about 400 core-minutes), the line bench
(four runs at each corner, and again for its planted fault), the model bench
(about 10 core-minutes a run, four runs), the logic bench (under a minute,
and again for its fault). The carry bench (about 30 core-minutes a corner),
its planted fault and the project's 31/32 lock runs (three more hours) do
not fit and stand in `signoff/pending`.

Design failure (CI time): the CI test run of commit 7cd6485 (2026-12-21
01:24, `.ci/run` on a fresh clone with the carry bench in the
configuration) started the line bench's three runs and five lock runs; the
line bench's twelve simulations, at nice 10, got about a third of a core
each behind the five lock runs (7.7 minutes of CPU in 32 minutes), so the
sixth lock run would have started after about 50 minutes and ended past
CI's 120 minutes. Its line runs were ended by hand (the run's line rows are
then not judged), the line bench was run on its own afterwards (below),
and the configuration changed: the line bench's simulations run at the
lock runs' priority (they end in about a quarter of an hour), signoff gets
nine places so that all six lock runs start at once, and the carry bench
left the configuration. The lock runs of that test run took 74 to 90
minutes each under that load (ss and tt at 500 MHz: 4439 and 5309 s), and
signoff runs its planted faults only after every row's runs: about 110
minutes in all, too close to 120. The lock bench therefore tracks for 24
updates instead of 30 (39 updates a run): the windows of that run opened by
update 2 to 5, and at 800 MHz the 200-step grid covers updates 6 to 23.
Second design failure of the same run: every lock run kept every node's
waveform, about 5 GB at 800 MHz, and the kernel's out-of-memory killer ended
the ss, 800 MHz run after an hour (six runs and the line bench's twelve
simulations on 24 GB); the lock and line decks now `.save` only the vectors
they write.

## CI test runs of 2026-12-21 (commits 74bc937 and ebf0f59)

`.ci/run` on a fresh clone of commit 74bc937 with an empty HOME started at
06:49 and ended at 08:55: 125 minutes, SIGNOFF FAIL. From 07:52 on a
second sign-off run (`signoff run --only spec` on a fresh clone of commit
ebf0f59, the preset moved to the late side: below) shared the machine, so
its times from then on are those of two runs at once. Lock runs (wall
seconds, the probe included; seconds an update of the whole loop): ss 800
MHz 3343 (73.8), tt 800 3639 (74.9), ss 500 3633 (80.9), tt 500 4934
(104.4), ff 800 5061 (99.2), ff 500 6306; the line bench 928-992 s a corner;
the logic bench 55 s; the planted faults 1172 s. Every lock run locked
(static error -3.8 to +0.9 ps); its failures were the pending list's rows
that now pass (lock, dj, static_error), the row lock_start at ss (26.6 and
29.95 ps: the preset on the early side, fixed in ebf0f59) and the planted
fault below.

Design failure (flow): the planted fault logic_search_falling went uncaught:
"1 of 1 runs gave no value": the faulted logic bench printed failures = 40
but exited 1, as it did on any failed check, and signoff reads no figure
from a command that exits non-zero. Fix: the logic bench exits 1 only when a
check cannot run (a build or run that does not finish, a missing netlist);
failed checks are its figure. On a faulted copy (design-time run
2026-12-21 08:57): failures = 40, exit status 0.

Design failure (CI time): the line bench's twelve simulations ran beside
the six lock runs at the same priority for the first 16 minutes (18
simulations on 8 cores), which slowed the lock runs, the sign-off run's
long pole. Since every lock run had its own slot (`-j 9` until release 3), the line bench's
simulations now run at nice 10: the lock runs keep a core each and the line
runs share the other two (the priority changes no figure).

## CI run of commit 3c04255 (the submission of 2026-12-21): the line bench ended by its limit

The project's CI on commit 3c04255 ended SIGNOFF FAIL after 5615 s (94
minutes), with "fine_msb_load_dropped: spec:fine_monotonic fails without the
fault too": the row fine_monotonic had no passing figure in the spec runs.
The printed part of CI's output names no other row; the lock runs gave
their six static errors (-2.726 to +1.817 ps, the same as the sign-off run
of ebf0f59), so the lock bench ran as before.

Design failure (CI time): at nice 10 the line bench's twelve simulations
(about 62 core-minutes: 4 minutes for a tap sweep and 5.5 for a fine sweep,
from the CI test run of commit 74bc937, where they ran at 0.36 of a core
each for 15 minutes) got about 0.9 of a core while the six lock runs and
the model bench's four runs (ten simulations at nice 0 on eight cores) ran,
and two cores after the model bench ended: about 58 core-minutes by 40
minutes, the line bench's limit then. signoff ended them unfinished. Fix:
the line bench's limit is 100 minutes (its work ends at about 50 minutes on
what the lock runs leave); the priority stays, since it keeps the lock runs,
the long pole, on a core each. Expected CI time: the ff 500 MHz lock run
(about 82 minutes in that run) and the faults (11.5 minutes): about 95
minutes.

## CI test run of commit 36b24b4 (2026-12-21 13:30)

`.ci/run` on a fresh clone with an empty HOME: SIGNOFF OPEN (every
measured row met; spec 5285 s; faults 704 s, both caught), `make test` 6013
s. Beside it: a design-time 31/32 lock run at ss (nice 0, 13:27-14:22) and
the planted carry fault's carry bench on a copy (nice 10, 13:31-14:41).
With six lock runs and that run at nice 0 on eight cores the line bench's
niced runs got almost nothing for 52 minutes (tap sweeps done at 42-50
minutes, the fine sweeps at 59-63): 3676-3872 s a corner, and the model
bench, which waits for one of signoff's nine places, started only after
them. Lock runs (wall s, s an update): ss 500 3540 (80.3), ss 800 3258
(73.7), tt 500 4125 (87.5), tt 800 3649 (76.9), ff 800 4129 (81.4), ff 500
5074 (100.8). Without the run beside it the line bench gets two cores from
the start (about 31 minutes), the model bench then runs beside the lock
runs, and the ff 500 MHz lock run (85 minutes) and the faults (12 minutes)
set CI's time: about 97 minutes, against the 90-minute target (RV2).

## Cost profile of the whole loop (2026-12-22)

Pending RV2: an update of the whole loop at 800 MHz read 68-80 s against
the 25 s budget, and the line path alone cost about a quarter as much a
nanosecond as the whole loop. Profile of the whole loop block by block,
design-time runs 2026-12-21 23:10 to 2026-12-22 00:20 in the rv2 clone
(commit ebd05d9 plus the change below), signoff's start-up lines
(`spice/init/.spiceinit`: hsa, nomodcheck, one thread), one thread a run,
never more than two of these runs at once, with 1 to 12 simulations on
the machine in all (a count every 10 s).

### Decks

All decks are the lock bench's own tt, 800 MHz deck (`build/lock/tt_800/lock.sp`,
written 23:11 by `tclsh benches/lock.tcl -corner tt -fref 800 -updates 2`,
that run then stopped by its process id; the full run's deck differs only
in its stop time; probe: lock tap 3, preset fine 41, C 36) cut at 30.3
periods (37.875 ns: the bench's reset, 4 periods and 3 updates, so reset
and the first configuration writes; the codes stay at the preset tap 1,
fine 32), with the bench's own run lines (`runtail`: maximum step T/200,
trap, trtol=1, KLU, device bypass from the second period on). The variants
change one block each, by text substitution in bench-local copies of
`harnix_core.sp` and `harnix_path.sp`. `benches/blocks/loop_cost.tcl`
writes every deck below from the lock deck, and with `-report` prints the
counts table of the next section from the runs' logs and waveforms:

| deck | what changes | kit devices | equations |
|---|---|---|---|
| base | nothing | 1534 | 8326 |
| line | the probe's deck (`linepath::deck` with the core's loads: rx, coarse and fine lines, the fine register's pulse generator and latches, outbuf, spine, the detector in lock mode, the alive divider), tap 1, fine 32 from sources | 850 | 4692 |
| noxs | d_cosim and its bridges replaced by sources: strobe as the logic makes it (10 ns period, 15 ps edges), codes at their reset values | 1534 | 8326 |
| noxs0 | the same with strobe held at 0 (every logic output constant) | 1534 | 8326 |
| nodet | detector removed: 17 fF on ref_rx, 20 fF on the spine end, sign and mon_sign from sources | 1384 | 7538 |
| idac | both dac8 replaced by ideal B sources of their codes | 1418 | 7840 |
| notapdec | tapdec removed, the selects from sources (tap 1) | 1342 | 7334 |
| nodiv | div8 and the sign retiming removed: clk_lgc from a pulse source on div8's edges, sign_q and mon_sign_q from sources | 1449 | 7866 |
| noalive | the alive divider (div8, toggle, inverter) removed, alive from a source | 1470 | 7976 |
| nomon | the monitor's comparator SA2 (in a copy of the detector's netlist), its retiming flop and its dac8 removed; vmon 0.9 V, mon_sign and mon_sign_q from sources (pair at 00:21) | 1434 | 7858 |
| nobyp | base without device bypass | 1534 | 8326 |
| vrefb | the reference as a B source of the same trapezoid (no breakpoints at its corners) | 1534 | 8326 |
| vntol4, abstol9 | base with `vntol=1e-4`, or `abstol=1e-9`, set with the bypass after the first period | 1534 | 8326 |

### What forces the time points

ngspice's `rusage all` (the counts are the same on every run of a deck; a
second run of base, 23:35, gave the same points, iterations and edges to the
last digit):

| deck | accepted | rejected | iterations | a point | points a period (periods 6-29) | spine-end edges against base: largest, mean (ps) |
|---|---|---|---|---|---|---|
| base | 6530 | 74 | 24047 | 3.64 | 215.5 | |
| line | 6434 | 29 | 23346 | 3.61 | 212.0 | (another deck) |
| noxs | 6543 | 66 | 24055 | 3.64 | 216.0 | 0.226, -0.038 |
| noxs0 | 6519 | 72 | 23885 | 3.62 | 215.1 | 0.205, +0.012 |
| nodet | 6468 | 5 | 22401 | 3.46 | 213.0 | (loads changed) |
| idac | 6550 | 85 | 24173 | 3.64 | 215.5 | 0.200, -0.016 |
| notapdec | 6530 | 73 | 24084 | 3.65 | 215.5 | 0.200, +0.014 |
| nodiv | 6573 | 91 | 23993 | 3.60 | 216.8 | (loads changed) |
| noalive | 6518 | 114 | 24073 | 3.63 | 214.7 | (loads changed) |
| nobyp | 6535 | 71 | 24144 | 3.65 | 215.7 | 0.240, +0.041 |
| vrefb | 6199 | 154 | 23255 | 3.66 | 203.3 | 0.265, +0.163 |
| vntol4 | 6504 | 70 | 22644 | 3.44 | 214.4 | 0.180, -0.048 |
| abstol9 | 6510 | 72 | 23695 | 3.60 | 214.7 | 0.163, -0.045 |
| nomon | 6524 | 75 | 24059 | 3.65 | 215.2 | 0.165, +0.003 |

- The maximum step sets the time points, no block does: the cap alone
  gives 200 points a period, 85 % of all steps after the fifth period are
  at the cap, the line path alone takes 212.0 points a period, and removing
  any block moves the count by at most 1.3. Between edges the step would
  grow past T/200: the circuit is quiet most of the period.
- Breakpoints a period: the reference's four corners (625, 700, 1250 and
  1325 ps of each period; ngspice lands on all 120 of the deck's), each
  followed by a step cut to a tenth; together with the receiver's edges they
  are the 12 points a period above the cap (the 25 ps bins holding the
  corners take 6-8 points against 4.0-4.2 elsewhere), and the same in the
  line path. The logic adds one breakpoint for each change of a dac_bridge
  output (its ramp start, followed by steps of 0.625, 1.25, 2.5 and 5 ps):
  the strobe twice an update and each code bit that changes, 0.25 to about
  1 a period; the adc_bridge inputs and d_cosim post events only and force no
  analog point. The PWL resets add three at the start.
- The Newton iterations a point (3.6) are the same in every deck; the
  detector gives 69 of the 74 rejected points and 7 % of the iterations.
- The logic in d_cosim costs nothing measurable: noxs and noxs0 take the
  same points and iterations as base, and ran in 82.5 s (23:21) and 79.0 s
  (23:32) of CPU against 79.0 s (23:12) and 78.3 s (23:35) for base.

### What costs per iteration

The per-iteration cost follows the devices evaluated: every kit device is
evaluated in full at the first Newton iteration of every time point (BSIM4
never bypasses an iteration in predictor mode) and again whenever its
terminals move; the kit's model (rbodymod = 1, drain and source resistance
nodes from nrd and nrs) gives 5.4 equations a device. Without bypass the
load time is 2.3 us a device and iteration (nobyp: 85.7 s of load time for
24144 iterations of 1534 devices, 23:30); with it, 1.3 us on average.
CPU seconds of ngspice (user and system, `/usr/bin/time`) of a variant and
base started together (pairs, 2026-12-22 00:07 to 00:19, 10 to 12
simulations on the machine in all):

| variant | devices removed | base CPU s | variant CPU s | variant / base |
|---|---|---|---|---|
| nodet | 150 (detector) | 113.3 | 82.4 | 0.73 |
| notapdec | 192 (tapdec, static) | 116.2 | 104.3 | 0.90 |
| idac | 116 (two dac8, static) | 110.1 | 90.6 | 0.82 |
| nodiv | 85 (div8, sign retiming) | 105.7 | 102.6 | 0.97 |
| nomon | 100 (the idle monitor: SA2, its retiming flop, its dac8) | 112.9 | 104.0 | 0.92 |
| nobyp | none (bypass off) | 111.3 | 145.7 | 1.31 |
| line | 684 (all but the line path's) | 96.2 | 41.6 | 0.43 |

A pair's ratio holds to a few per cent (the variant ends first and base
then runs with less beside it); the counts above are exact. Every base run
of the profile gave the same edges to the last digit.

The line path alone against the whole loop: 36.1 s against 79.0 s of CPU
(started together, 23:12), 41.6 s against 96.2 s in the pair: 2.2 to 2.3
times for 1.8 times the devices and the equations, not four times. The
earlier figures (1.6 s a ns for the probe's deck, 6.4 s a ns for the loop)
came from runs with different steps, bypass and load (the loop's 6.4 s a
ns: T/50 without bypass, release-2 first cut, 2026-12-21 00:39). The detector is the dearest block a device (its ramp,
hold and comparator nodes move every period, so its devices are seldom
bypassed). The static tapdec still costs, since each of its devices is
evaluated once a time point; the DACs cost more than their count, since
the comparators' kickback moves their outputs every period.

### An update's cost is the machine's load, not the deck

The whole tt, 800 MHz lock bench in this clone (probe and 45 updates;
figures identical to the design-time run of commit 523ae82 in the README:
start 36.516 ps, static -0.319 ps, dj 10.618 ps, power 4.4940 mW):

| run | simulations on the machine, this one included | lock run wall s | s an update |
|---|---|---|---|
| commit 523ae82, README (2026-12-21 20:20) | six lock runs beside the CI test's model and fault runs | about 3110 | 69.2 |
| rv2 clone, 2026-12-21 23:22-23:38 | 4 to 8 | 965 | 21.4 |
| rv2 clone with the change below, 23:48-00:07 | 1 to 8 | 1080 (CPU 1078.5) | 24.0 (CPU 24.0) |

The deck is the same (79061 points, 971 rejected, 295455 iterations in both
runs here), so the 68-80 s an update of the CI runs and the README are the
machine's load, not the deck's cost: with at most eight simulations on the
eight cores an update costs 21-24 s of CPU, within the 25 s budget. Two
further facts:
- ngspice's own "Total analysis time" is wall time, not CPU: two copies of
  base pinned to one core (`taskset`, 23:39-23:43) read 213.0 and 213.4 s
  there, 221 s of wall and 109.2 and 109.6 s of user time.
- The CPU time of the same deck is not fixed either: base took 78.3-79.0 s
  of CPU at 23:12 and 23:35, 96-116 s in eight runs from 23:45 to 00:19
  (its wall time no longer than its CPU time, so not for want of a core),
  and 110.9 s sharing a core with its copy. The spread does not follow the
  count of simulations here (100.1 s at 00:02 with three, 79.0 s at 23:12
  with eight); a run holds 1.22 GB (0.70 GB the line path) and its load of
  1534 BSIM4 instances is bound by memory, so whatever else loads the
  machine's memory slows it. A cost in seconds of one core is a figure for
  a stated load; when the simulations outnumber the cores the wall time
  grows on top of it.

### The fix and its effect

Candidates measured on the short deck (figures above): `vntol=1e-4` after
the operating point saves 5.8 % of the iterations (edges within 0.180 ps,
mean -0.048), `abstol=1e-9` 1.5 % (0.163 ps), the reference without
breakpoints 5.7 % of the points and 3.3 % of the iterations but twice the
rejected points (0.265 ps, mean +0.163): each moves edges by more than the
0.1 ps allowed for a loosened setting and saves at most a few per cent; none
is taken. No bench-side change moves the time points, which the 200 steps a
period set; a real cut needs fewer devices evaluated a point (the
detector's, then the code register's clocked flops and the static decoder
and DACs), which is a cell matter. One such: the monitor's comparator SA2
fires every period while the monitor is idle, which is every update of the
lock runs, and kicks its DAC's output; the idle monitor (SA2, its
retiming flop and its DAC) is 8 % of an update (nomon, edges within 0.165
ps, mean +0.003). Holding SA2's clock while no monitor sequence runs would
save part of that and SA2's power; it needs an enable from the logic and a
detector port, and every whole-loop figure moves with it (not done here).

Taken (benches/lock.tcl): the bench prints `cpu_seconds` and
`cpu_seconds_per_update` (ngspice's user and system time, from bash's
`times`) beside the wall seconds, so that the budget is judged in seconds
of one core as the architecture states it, and the ratio of wall to CPU
shows an oversubscribed machine. The deck and every figure are unchanged
(the second run above: same counts and figures; 24.0 s of CPU an update).
For CI's time the profile says: six lock runs of 45 updates at about 22-25
s of CPU an update are 17-19 minutes each with a core each and no more
simulations than cores (the 500 MHz runs' cost an update was not measured
here); the same tt, 800 MHz deck took 69.2 s an update beside the CI
test's model and fault runs, and the lock runs of the CI tests took 55-85
minutes.

### The profile with the reference driver

The profile above was taken when the lock deck still drove `ref_in` from
an ideal pulse. The lock deck now drives it through `spice/refdrv.sp`
(design review RV23), so `base` and every variant cut from it carry the
driver, and `line` has it through `linepath::refsrc`. The `vrefb` variant
had replaced the ideal pulse and found no such line in the new deck. It
now replaces the ideal square inside the driver (a bench-local copy of
`refdrv.sp`) with a B source of the same trapezoid, so the driver's
devices stay and only the square's corners are no longer breakpoints.
Note that a braced parameter in a B source is pasted in as text, so every
one is put in parentheses (without them `time-{cross - 103p}` read as
time − cross − 103 ps, 206 ps late). Checked on the driver alone with 20 fF
on its port at tt: the port's first rise at 662.34 ps against 662.14 ps
with the pulse.

Design-time runs of commit 2eaf567 (its `loop_cost.tcl`), 2026-12-23 09:03-09:08:
the deck written by `tclsh benches/lock.tcl -corner tt -fref 800 -updates 2`
(stopped by its process id once `lock.sp` existed, after the two probe
runs), `tclsh benches/blocks/loop_cost.tcl -deck build/lock/tt_800/lock.sp
base vrefb`, each deck run on its own with `ngspice -b prof.sp -o
prof.log` and `spice/init/.spiceinit`, then `-report`. Eight other
simulations were on the machine when the pair started.

| deck | accepted | rejected | iterations | points a period (periods 6-29) | equations | CPU s | spine-end edges against base: largest, mean (ps) |
|---|---|---|---|---|---|---|---|
| base | 6649 | 278 | 25355 | 218.5 | 8725 | 126.3 | |
| vrefb | 6296 | 289 | 24303 | 207.2 | 8725 | 110.7 | 0.276, +0.133 |

The driver's square costs what the ideal pulse did: without its corners
the deck takes 5.3 % fewer points and 4.1 % fewer iterations, and the
edges move by up to 0.276 ps, more than the 0.1 ps allowed for a loosened
setting, so the square stays a pulse. The base deck has more rejected
points than in the first profile (278 against 74) and 399 more equations.
The deck has changed in several ways since then, so this pair does not
say how much of that the driver accounts for. The substitutes of `noxs`
and `nodiv` still fit the driven deck: its clk_lgc rises first at
3.650 ns and its strobe crosses mid-supply at 4.169 ns, where those
sources put them. The other variants were not run again: at about 2
minutes of CPU each, the fourteen decks would take about 28 minutes.

## The lock window's edges (design failure, measurement; fixed in commit 3d62723)

The lock bench read the window's skews (rows static_error and dj, and the
window's power) from the spine-end edges between the logic's clk_lgc edge
of the window's first update and that of its last. The code register loads
the logic's code 2.9-3.1 periods after that edge (the strobe's retiming on
the line's output; `load_latency_periods` in the bench's output: 2.86 ss,
2.98 tt, 3.08 ff, 800 MHz), so the window's first three edges carried the
code before the window's first, and its last code's edges after its own
load were left out. The 31/32 run at ss, 800 MHz of 2026-12-21 23:09 (cells
of commit ebd05d9) showed it: the window opened at update 6 (fine 36, within
+-2 of the window's mean 34.1), and its first three edges were fine 37's at
88.1 ps, outside the band, so `dj_pp_ps` read 17.18 ps where the window's
own codes (36 down to the 33-35 limit cycle) span 84.5 to 71.0 ps; every
code's edges were within 0.3 ps of each other. Fix: the deck writes the
register's fine code at the fine line's pins (`freg`) and the fine line's
output; each spine-end edge belongs to the code that the fine line held
when its output edge left (a load falls in the quiet window between one
edge's exit and the next one's entry); the window's edges run from the
register's load of the window's first code to its load of the code after
the window's last (where a code did not change, the logic's edge plus the
median load delay). The window itself (the rows' +-2 codes over 16
updates or more) is chosen as before.

Effect at tt, 800 MHz (design-time run of commit 3d62723, 2026-12-21
23:34, 20 minutes beside eight other runs): DJ 7.33 ps, static error
-0.47 ps, power 4.496 mW, start error 36.5 ps, window 23 updates from
update 9, 177 edges; the run of commit 523ae82 (2026-12-21
20:20, same cells and probe) read DJ 10.62 ps and static error -0.32 ps
with the old edges.

The six lock runs with the new edges (design-time runs of commit 19d7c9d in
a fresh clone, 2026-12-21 23:34 (tt 800) and 2026-12-22 00:08 (the other
five at once, beside four model runs and two helpers' runs: 9 to 12
simulations on the eight cores)), against the runs of commit 523ae82 (same
cells, probe and decks but for the two saved vectors; README):

| run | DJ (ps), new / old edges | static error (ps), new / old | window (updates, from) | load latency (periods) | wall s, s an update |
|---|---|---|---|---|---|
| ss 500 | 13.88 / 17.55 | -1.66 / -1.46 | 23, 7 | 3.07 | 1718, 36.6 |
| ss 800 | 8.02 / 12.98 | -1.01 / -0.80 | 23, 7 | 2.81 | 1629, 35.0 |
| tt 500 | 7.33 / 11.02 | -0.03 / +0.14 | 23, 9 | 3.17 | 1913, 39.5 |
| tt 800 | 7.33 / 10.62 | -0.47 / -0.32 | 23, 9 | 2.97 | about 1200 |
| ff 500 | 5.12 / - | +1.78 / - | 24, 12 | 3.23 | 2518, 47.6 |
| ff 800 | 5.84 / 7.83 | +0.96 / +1.09 | 23, 13 | 3.08 | 2014, 37.9 |

Every run locked with N = 1; start errors 36.5-40.3 ps. The old edges
added the code before the window's first (the approach's last code before
the band) to the window: 3.5-5 ps of DJ at every run.

## CI test run of commit 61b3dd5 (2026-12-22 01:24)

`.ci/run` on a fresh clone with an empty HOME, nothing else on the
machine: SIGNOFF OPEN, exit 0, `make test` 2561 s (43 minutes); every
measured row met at every corner; the planted faults 234 s, both caught.
Lock runs (wall s; CPU s an update): ss 500 1573 (32.9), ss 800 1423
(30.2), tt 500 1785 (36.1), tt 800 1580 (31.7), ff 800 1870 (34.8), ff 500
2316 (43.5); the line bench 1030-1148 s a corner, the logic bench 24 s. So
on this machine the long pole is the ff 500 MHz lock run at 39 minutes and
the faults; CI's own run of commit ebd05d9 (same benches, the CI machine)
took 87 minutes. The lock runs' CPU an update here, 30-44 s, is above the
24 s of the tt, 800 MHz run with fewer simulations beside it (memory load,
"Cost profile of the whole loop") and includes 60 more devices (the alive
and clk_lgc dividers' keepers, DR3). An earlier CI test run of commit
2577776 was stopped by hand after 23 minutes when the keepers came in.

## The reference driver (design review RV23)

Every bench used to drive `ref_in` from an ideal pulse source with 75 ps
ramps, a source with no impedance. The benches now drive it as a board
does, through `spice/refdrv.sp`: an ideal square into a two-stage kit CMOS
buffer on its own supply, a 25 ohm series resistor and 0.5 pF of package
and pad capacitance at the port. The driver's supply is the corner's vdd and
is not the core's, so the lock bench's power figure does not include it.
The output stage (230 um pfet, 55 um nfet) sets the port's 10-90 % edge,
and the pre-driver's 4:1 ratio sets the port's high time to 50 %. The
ideal square starts 103 ps ahead, so that the port crosses mid-supply at
`cross` at tt. The benches pass T/2 + 37.5 ps, where the old pulse crossed.

Measured by the `refdrv_edge` block deck (`tclsh benches/blk.tcl
benches/blocks/refdrv_edge.sp CORNER`, 800 MHz, the receiver with 43 fF on
its output and the detector in lock mode on the port, design-time runs of
commit c76d173, 2026-12-22 18:20, 18-20 s of CPU each):

| corner | 10-90 % rise (ps) | 10-90 % fall (ps) | high time (%) | port crossing from `cross` (ps) |
|---|---|---|---|---|
| tt | 60.1 | 59.1 | 49.99 | 0.0 |
| ss | 68.7 | 71.8 | 49.94 | +16.1 |
| ff | 53.1 | 49.2 | 50.10 | -16.7 |

Every bench with a `ref_in` uses it: the line path and the lock bench's
probe (`linepath::refsrc`), the lock and start-up decks (`coredeck`), the
31/32 run's detector-gain deck, the carry bench, the model bench's line
and ISF decks, the detector bench, and the block decks of the core and the
detector (`core_delay`, `core_zero`, `detector_memory`, `detector_period`,
`detector_skew`, `detector_split`, `detector_trim`; detector notes, "The
reference driver in the block decks"). The model bench's detector deck
keeps an ideal pulse (model notes, failure 13). The model bench's `.noise`
decks hold `ref_in` at a DC level through the same 25 ohm and 0.5 pF. Every
skew and delay is read at the `ref_in` port, so the driver's corner shift
of about 16 ps moves no figure that is read from edges. The detector bench
starts its driver 47 ps after T, where its former inverter put the port, so
its bisection keeps its range. With seed 0 at tt it reads a drive skew of
-7.95 ps, trim code 63 and a residual of +1.680 ps, against +1.62 ps before
(design-time run of commit 7db9fcb, 2026-12-22 18:37, 83.1 s of CPU).

The probe at tt, 800 MHz moved by half a picosecond. The 75 ps ideal ramp
was already 60 ps from 10 % to 90 %, so only the source impedance is new.
The driver's run is the lock bench's probe of commit af854ba (2026-12-22
18:43); the ideal run is the same two decks with the old pulse (18:43 and
19:44, 57-60 s of CPU each):

| probe figure, tt, 800 MHz | ideal pulse | driver |
|---|---|---|
| tau0, tap 0 fine 0 (ps) | 804.35 | 804.91 |
| fine LSB (ps) | 3.295 | 3.294 |
| tap 0, 2, 3, 4 at fine 32 (ps) | 909.22, 1144.11, 1262.40, 1380.67 | 909.89, 1144.66, 1262.89, 1381.19 |
| ref_in 10-90 % rise (ps) | 60.0 | 60.4 |

## Lock runs end on the logic's lock (design review RV27)

A lock run used to stop after a fixed number of tracking updates (the
approach, one a fine code, the 16-update window and 3 more), so the logic's
`lock` rose in some runs and not in others. Now the deck stops when `lock`
(d_cosim's aux output) rises, simulates one more update and two periods,
and ends. The update at which `lock` rose is logged as `lock_update`, and
`lock_flag = 1` is printed. The logic judges aligned blocks of 16 tracking
updates, counted from the first one, so the earliest lock is at update 15,
31 or 47. The update limit is the approach from the preset rounded up to
the next block start, plus that block and `LOCK_SPARE` (1) more: 48 updates
when the preset lies 16 codes or fewer from the probe's point. A run that
reaches the limit prints `lock_flag = 0`. The project's row `lock_flag`
requires 1 in every lock run.

The DJ and static-error window was at first chosen as before, with
`window_in_lock_block` counting its updates inside the logic's own block.
It now lies on that block ("The lock window on the logic's lock block").

Note that every stop after the first is met during `resume`, and ngspice
then prints "simulation interrupted" without "run". `ngrun::problem` now
accepts both forms after a "condition met" line. The deck echoes one
`lock_bench_stop` line for each stop it meets, and the bench checks the
count of stops against these lines.

### Run at tt, 800 MHz

Design-time run of commit af854ba (`tclsh benches/lock.tcl -corner tt
-fref 800`, 2026-12-22 18:43-19:36), with two other lock runs and two to
four other simulations beside it:

| figure | this run | CI test run of commit 61b3dd5 |
|---|---|---|
| lock_flag, lock_update | 1, 31 | not printed |
| locked, window | 1, 23 updates from update 9 (16 inside the logic's block) | 1 |
| static_error_ps | -0.089 | -0.481 |
| dj_pp_ps | 7.071 | 7.203 |
| start_error_ps | 37.263 | 36.571 |
| power_mw | 4.5535 | 4.5569 |
| codes, sign_run_max | 29-31, 3 | 29-31, 3 |
| trim codes before and after | 128, 96 | 128, 96 |
| tracking updates | 32 (the limit 48) | 32 |
| CPU | 2915 s for 45.6 updates, 64 s an update | 31.7 s an update |

The run took 220 time points a period (82276 accepted, 3613 rejected),
as the runs before did. The cost of a point doubled with the machine's
load, not with the driver's four devices.

The bench printed 47.8 s an update for this run, because it divided the
run's CPU by the update limit. It now divides by the updates simulated.

### Cost of running to the logic's lock

The tracking updates of a run were d + 19 before, where d is the preset's
distance in fine codes (42 ps over the LSB). They are now the update at
which `lock` rises plus one, or the limit. Here d is 13 at tt (LSB 3.29 ps,
measured by the run above) and about 11 at ss and 17 at ff (LSB about 4.0
and 2.5 ps, scaled from tt by the fine line's own LSBs). The loop's
approach ends 2 to 4 updates before d, because the window band takes the
approach's last codes (windows from update 7 at ss, 9 at tt, 12-13 at ff
in the runs of commit 19d7c9d). Lock at update 31 is then possible at
every corner. The cost of an update is each run's CPU an update in the CI
test run of commit 61b3dd5 (30-44 s, nothing else on the machine):

| run | updates before | lock at 31 | at the limit | CPU added at the limit |
|---|---|---|---|---|
| ss 500, ss 800 | 30 | 32 (+2) | 48 (+18) | 592 s, 544 s |
| tt 500, tt 800 | 32 | 32 (0) | 48 (+16) | 578 s, 507 s |
| ff 500, ff 800 | 36 | 32 (-4) | 64 (+28) | 1218 s, 974 s |

If every run locks at update 31, the six runs together cost about 190 s of
CPU less than before. If every run reaches its limit, they cost about 73
core-minutes more. The ff 500 MHz run, the long pole in CI, would then grow
from 39 to about 59 minutes. The sign-off limit of 110 minutes for the lock
bench still holds.

## Cost of the line bench (2026-12-22)

The line bench makes four ngspice runs a corner on the line path alone
(548 kit devices: coarse line 446, fine line 86, spine 10, rx 4, outbuf 2,
with the detector, the register and the converter as lumped loads): a tap
sweep (taps 0 to 31 at fine 0) and a fine sweep (codes 0 to 63) at each of
taps 0, 15 and 31. Every device in the deck is on the measured path, so the
cost is set by the periods simulated and the time points a period.

Design-time runs of the bench's own decks (commit 3754b9b's settings, the
project's `.spiceinit`), two at a time, with 4 to 12 other simulations on
the machine, 2026-12-22 18:09-19:26. Iterations are ngspice's `rusage`
counts, which repeat exactly from run to run; CPU seconds are bash's
`times` for ngspice and follow the machine's load (the same tt fine deck
took 152 s at 18:20 and 199 s at 18:43).

| run | periods | time points (rejected) | iterations tt / ss / ff | CPU s tt / ss / ff |
|---|---|---|---|---|
| taps, 3 periods a tap, T/50, trtol=1 | 108 | 13554 (4870) tt | 69043 / 58496 / 83490 | 238.8 / 178.5 / 242.2 |
| fine at tap 0, 2 periods a code, T/200 | 140 | 30060 (0) | 102003 / 97322 / 104548 | 228.0 / 313.3 / 355.7 |
| fine at tap 15 | 140 | 30060 (0) | 111173 / 101907 / 115845 | 369.6 / 319.9 / 302.6 |
| fine at tap 31 | 140 | 30060 (0) | 114754 / 105391 / 118256 | 257.7 / 346.9 / 378.0 |
| a corner | 528 | | 397k / 363k / 422k | 1094 / 1159 / 1279 |

Where the time goes: 215 time points a period at T/200 (the cap sets
almost every step), 3.4 to 3.8 Newton iterations a point, three quarters of
the time in the devices' load. The tap sweep at T/50 with trtol=1 rejects a
quarter of its points and costs as much a period as the T/200 runs.

Changes (`benches/line.tcl`, `benches/lib/linepath.tcl`):
- The tap sweep runs at one period a tap and T/200: 44 periods, 34279
  iterations at tt. A tap change reaches only the edges launched after it
  (entry-selected line), so one period a tap reads the same delays as three:
  per tap within 0.07 ps of a three-period T/200 run at tt (range 3.66449 ns
  in both). The T/50 run it replaces read the range 12.1 ps long and single
  coarse steps 3 to 9 ps off. One period a tap failed at ff in the CI test
  run of commit a583d9e, and two periods a tap replaced it (section "CI test
  run of commit a583d9e").
- The fine sweeps end two periods after their last code instead of seven
  (the last code's edge reaches the spine end within one): 135 periods.
- Each run prints its CPU seconds, time points and iterations, and the bench
  prints `cpu_seconds` for the corner. The four runs still start at once
  (`-jobs` caps them at design time).

Tried and not taken:
- One period a fine code. Codes that change at a fixed place in the period
  need two, so the change was placed where the code register loads it, from
  the coarse output's edges of the tap run. Placed 0.40 ns after the coarse
  output's rising edge, odd codes 51 to 61 at ss read up to 1.14 ps slow
  (the change came while the previous code's edge was still in the fine
  line). Placed 0.15 ns ahead of its falling edge, steps at ss were off by up
  to 0.55 ps at codes 32, 48 and 56 (a load of many units had not settled
  0.78 ns later) and `fine_min_step_ps` read 2.794 against 2.954; at tt
  2.431 against 2.354; at ff no coarse-output edge fell in the read window.
  It would have halved the fine runs; the fine sweeps stay at two periods.
- Device bypass after the first period: 17 % less CPU in a pair started
  together (tt fine sweep at tap 0, 164.6 s against 199.4 s, same 15432
  points), and steps within 0.066 ps of the run without it at tt. Not checked
  at ss and ff, so it is off; `-bypass 1` turns it on.
- KLU is already in use; the deck holds no device off the measured path.

Figures before and after (design-time runs 2026-12-22; before: the bench of
commit 3754b9b, runs of 18:09 tt and 18:52 ss; after: commit 5edb175, runs of
20:05 tt and 20:17 ss):

| figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| coarse_range_ns | 3.6766 | 3.6645 | 4.8916 | 4.8794 |
| fine_span_steps | 1.7301 | 1.7759 | 1.6252 | 1.6577 |
| fine_step_ps | 4.397 | 4.397 | 5.224 | 5.224 |
| fine_min_step_ps | 2.354 | 2.354 | 2.954 | 2.954 |
| tau0_ns | 0.7863 | 0.7858 | 1.0137 | 1.0124 |
| coarse_step_max_ps | 121.55 | 118.42 | 160.62 | 157.47 |

The fine figures come from the same decks as before but for the shorter
tail; the coarse figures and the span move with the tap run's T/200 steps.
At ff (before, run of 19:14): range 2.8799 ns, span 1.7440, fine step
3.662 ps, smallest step 1.900 ps, tau0 0.6116 ns, the figures of the CI
test run of commit 61b3dd5; ff was not run after the change.

Cost after: 899.5 s of CPU at tt (taps 73.5, fine 254.9, 263.1 and 308.0 s; 29000 time points a fine run) for 350654 iterations against 397k before, 0.88. At ss 939.0 s of CPU for 325644 iterations against 363k, 0.90; at ff, not run in this form, the iteration counts give about 0.86. The planted fault was run on the one-period version at tt (`fine_min_step_ps` = -13.717, caught); the fine runs now are the decks in which it read -31.4 ("The planted fault went uncaught"). The bench and its planted fault cost about 0.88 of
what they did, not the 0.4 that was sought: the fine sweeps, 80 % of the
work, need two periods a code at T/200.

## CI budget

Each bench of `signoff/harnix.toml` with its runs and the CPU seconds of
its last measured run. A run's CPU time grows with the machine's memory
load ("An update's cost is the machine's load, not the deck"), so the
figures hold for about eight simulations on the eight cores.

| bench | runs | work a run | CPU s a run | source | core-minutes |
|---|---|---|---|---|---|
| lock | 6 (ss, tt, ff at 500 and 800 MHz) | probe and about 46 to 52 updates | 1382 (ss 800) to 2259 (ff 500), 10204 in all | CI test run of commit 61b3dd5: `cpu_seconds_per_update` times the updates | 170 |
| line | 3 corners, 4 ngspice runs each | 44 + 3 x 135 periods | 900 tt, 939 ss (measured), about 1100 ff (before, times the iteration ratio) | design-time runs of this section | 49 |
| model | 4 (ss 800, ss 500, tt 500, ff 500) | four line-path and block runs, then the model | 579 to 660 (wall, one simulation at a time) | model notes, design-time runs 2026-12-20 | 41 |
| detector | 30 samples at tt | 16 transients of about 9 periods | 45 | detector notes | 23 |
| duty | 3 corners and 30 samples at tt | the probe's two line-path runs (16 and 14 periods) and 8 periods at the lock codes | 57-64 | duty notes | 32 |
| logic | 1 | RTL and netlist benches | 24 (wall) | CI test run of commit 61b3dd5 | 0.4 |
| fault fine_msb_load_dropped | the line bench at 3 corners | as line | as line | as line | 49 |
| fault logic_search_falling | the logic bench | as logic | 24 (wall) | as logic | 0.4 |
| all | | | | | 365 of 800 (8 cores x 100 minutes) |

Before the changes above the line bench and its fault were 59 core-minutes
each by the runs of this section (1094 + 1159 + 1279 s a corner). The core
budget has room; CI's time is set by the longest lock run (ff 500 MHz, 2316
s of wall in the run of commit 61b3dd5) and the planted faults, which
signoff runs after every row's runs: the line bench's fault takes a tap run
and then a fine run of wall time, about 6 minutes on free cores. The figures
of this session's CI run (with the lock runs that go on until the logic's
lock) are to be added.

### Run at ss, 800 MHz

Design-time run of commit f97d91e (`tclsh benches/lock.tcl -corner ss
-fref 800`, 2026-12-22 19:46-20:30, three to five other simulations beside
it). The logic's lock rose at update 31, so the ss loop now shows lock
detection on transistors. The probe read tau0 1038.56 ps and an LSB of
4.141 ps (d = 11, preset fine 25).

| figure | this run | CI test run of commit 61b3dd5 |
|---|---|---|
| lock_flag, lock_update | 1, 31 | not printed (the run ended at update 29) |
| locked, window | 1, 24 updates from update 8 (16 inside the logic's block) | 1 |
| static_error_ps | -1.486 | -2.809 |
| dj_pp_ps | 7.975 | 11.417 |
| start_error_ps | 41.789 | 38.120 |
| power_mw | 4.0819 | 4.1231 |
| codes, sign_run_max | 14-16, 3 | 14-17, 4 |
| trim codes before and after | 128, 112 | 128, 115 |
| CPU | 2330.5 s for 45.6 updates, 51.1 s an update | 30.2 s an update |

This run's window holds 14-16 with runs of at most 3 equal signs, where the
CI run's held 14-17 with a run of 4. The logic accepts a block only with
runs of 3 or fewer, so a run at ss can still reach its limit with
`lock_flag = 0` when its limit cycle takes the longer form (RV27).

## CI test run of commit a583d9e (2026-12-22 20:41)

`.ci/run` on a fresh clone with an empty HOME, started 20:41:00, ended
21:52:07 (71 minutes): the detector core's configuration first (DRC, LVS,
extraction and its layout fault in about a minute, row k open), then the
whole DLL's. The verdict was SIGNOFF FAIL, for three faults of this
session's changes:
- The line bench stopped at ff: "taps: no settled coarse-output edge in
  segment 1 (0, 0)". The tap run's first segment is read by the fine rule,
  whose window runs from SETTLE (0.6 ns) after the change to CLEAR (0.5 ns)
  before the next one. One period a tap left that window 150 ps wide, and the
  ff edge fell outside it. Fix: two periods a tap (`TAP_PER 2`). Checked with
  `signoff sim signoff/harnix.toml line --corner ff` (21:53-21:57, 757.5 s of
  CPU): coarse_range 2.8697 ns, fine_span 1.7962, fine_step 3.671 ps,
  fine_min_step 1.88 ps. Since ff had no fine_monotonic figure, the planted
  fault fine_msb_load_dropped was judged unable to catch anything.
- The model bench stopped at 500 MHz at every corner (model notes, failure
  13).
- The pending list still held detector_residual and its goal, both met in
  this run (sigma 1.2592 ps over 30 samples, total 5.2645 ps), and signoff
  fails a pending row under which nothing fails.

What the run measured:

| lock run | static error (ps) | dj (ps) | lock_flag, update | codes | power (mW) | CPU s, s an update |
|---|---|---|---|---|---|---|
| ss 800 | -1.487 | 7.974 | 1, 31 | 14-16 | 4.1947 | 2409, 52.8 |
| tt 800 | -0.088 | 7.041 | 1, 31 | 29-31 | 4.6492 | 2530, 55.4 |
| ff 800 | -0.058 | 5.745 | 1, 31 | 28-30 | 5.0308 | 2769, 60.7 |
| ss 500 | -0.516 | 8.513 | 1, 31 | 43-45 | 2.8907 | 2693, 59.1 |
| tt 500 | +0.415 | 7.238 | 1, 31 | 41-43 | 3.1495 | 3072, 67.4 |
| ff 500 | +0.800 | 4.929 | 1, 31 | 31-33 | 3.4830 | 3496, 76.7 |

Every lock run has runs of at most 3 equal signs. The codes include the
approach's last code, so the span of 3 codes is not the steady cycle's.
The detector bench's 30 samples took 84.5-109.8 s of CPU each (2872 s in
all), the line bench 1077.5 s (ss) and 1133.8 s (tt).

Core-minutes of this run: lock 283, line about 56 (three corners), detector
48, model about 30 (the 800 MHz run and the failed ones), the faults about
20. In all about 440 of the 800 that 8 cores give in 100 minutes. The wall
time was set by the ff 500 MHz lock run (58 minutes of CPU).

## CI test run of commit 5f0f09e (2026-12-23 02:35)

`.ci/run` on a fresh clone with an empty HOME, started 02:35:36, ended after
2435 s (41 minutes). The detector core's configuration passed (DRC, LVS, row
K at every corner, its layout fault). The whole DLL's ended SIGNOFF FAIL on
one row, the project's limit_cycle at ff 500 MHz (3 codes; its reason is in
`signoff/pending`). Every bench ran on the detector core's extraction, with
`-j 9` and the line bench's four runs at once a corner.

| lock run | static error (ps) | dj (ps) | lock_flag, update | window codes | trim code | power (mW) | CPU s, s an update |
|---|---|---|---|---|---|---|---|
| ss 800 | -1.779 | 3.534 | 1, 31 | 14, 15 | 195 | 4.4405 | 1195, 26.2 |
| tt 800 | -0.290 | 4.348 | 1, 31 | 29, 30 | 178 | 4.9614 | 1258, 27.6 |
| ff 800 | -0.284 | 2.201 | 1, 31 | 28, 29 | 132 | 5.3857 | 1295, 28.4 |
| ss 500 | -0.742 | 4.837 | 1, 31 | 43, 44 | 196 | 3.0590 | 1343, 29.5 |
| tt 500 | +0.276 | 4.348 | 1, 31 | 41, 42 | 178 | 3.3519 | 1459, 32.0 |
| ff 500 | -1.012 | 5.475 | 1, 47 | 30, 31, 32 | 133 | 3.7151 | 2040, 33.1 |

Core-minutes of this run: lock 143, line 29.5 (555-619 s a corner), its
planted fault 22.6, detector 25.9 (30 samples, 50.4-57.4 s each), logic
about 1; the model bench prints no CPU time (its four runs ended 03:06-03:10).
An update cost 26.2-33.1 s of CPU against 52.8-76.7 s in the run of commit
a583d9e; what loaded that run's machine was not recorded.
The next commit gives signoff eight places and runs the line bench's
ngspice runs one at a time (`-jobs 1`), so that no more simulations run than
there are cores. Its CI test run (commit e4e2e49, 2026-12-23 03:25-04:19,
3255 s, SIGNOFF OPEN with limit_cycle listed) gave the same figures. The
line runs took 427-478 s of wall each (1352 s of CPU in all), the sixth lock
run (ff 500 MHz) started when the first line run ended, and the lock runs
cost 31.6-43.2 s of CPU an update (174 core-minutes in all). The line
bench's fault took 1234 s of CPU and the detector's samples 1779 s. The ff
500 MHz lock run, 2773 s of wall, set the run's length.

## The lock window on the logic's lock block (design failure, measurement; design review RV27)

The lock bench reads `static_error_ps`, `dj_pp_ps` and `power_mw` over the
16 updates that the logic judged when its `lock` rose. In its update u the
logic takes the code of update u - 1 and the sign decided on that code, so
for `lock_update` L the window holds the codes of updates L-16 to L-1 (as
`lock_log.csv` numbers them) and the signs of updates L-15 to L. The edges
are taken as before, from the register's load of the window's first code
to its load of the code after its last, so every spine-end edge of the
window is read. The specification's rule for `locked` (16 or more updates
within ±2 codes of their mean, no coarse change, starting within 64 updates
of release) is still tested on its own. It names no particular window, and
the logic's block is one that meets it, which the bench checks. A block
that breaks the rule stops the bench, because the logic and the bench then
disagree. When `lock` never rises (a design-time run with a short
`-updates`), the figures fall back to the first window of the rule and
`window_on_lock_block = 0` is printed.

Cause. The bench took the first window of the rule and extended it to the
end of the run. In every run that window opened 2 updates before the
code first reached the cycle, because the approach's last codes already
lie within ±2 of the cycle's mean. Every run therefore read 3 codes and
runs of 3 equal signs, and the approach's extra code added 1.8 to 4.4 ps
to DJ, where the steady cycle is 2 codes with alternating signs. Fix: the window above. The bench now also
prints the window's codes and signs as plain lines (`window codes:`,
`window signs:`, 1 for a late spine end) and the figures `window_codes`
(distinct codes) and `window_max_equal_signs` (the longest run of equal
signs decided on the window's codes). `sign_run_max` and `code_pp` are
read over the same window.

You can re-analyse a kept run with `-reuse 1` and the run folder as
`SIGNOFF_DIR`, with the corner's `SIGNOFF_CORNER`, `SIGNOFF_FREF_MHZ`,
`SIGNOFF_VDD`, `SIGNOFF_HEADER` and `SIGNOFF_NETLIST` set and only the
first two lines of `probe.txt` kept. The six lock runs of the CI test run
of commit a583d9e were re-analysed so by the lock bench of commit bf61f1b
(2026-12-23 00:01, 3.3 to 5.0 s of CPU each). The figures before are those
that run printed.

| run | static error (ps), before / after | DJ (ps), before / after | codes, before / after | longest run of equal signs, before / after | lock_update | edges, before / after |
|---|---|---|---|---|---|---|
| ss 800 | -1.487 / -1.780 | 7.974 / 3.534 | 14-16 / 14-15 | 3 / 1 | 31 | 190 / 128 |
| tt 800 | -0.088 / -0.286 | 7.041 / 4.420 | 29-31 / 29-30 | 3 / 1 | 31 | 182 / 128 |
| ff 800 | -0.058 / -0.274 | 5.745 / 2.323 | 28-30 / 28-29 | 3 / 1 | 31 | 150 / 128 |
| ss 500 | -0.516 / -0.742 | 8.513 / 4.880 | 43-45 / 43-44 | 3 / 1 | 31 | 198 / 128 |
| tt 500 | +0.415 / +0.211 | 7.238 / 4.330 | 41-43 / 41-42 | 3 / 1 | 31 | 182 / 128 |
| ff 500 | +0.800 / +0.633 | 4.929 / 3.096 | 31-33 / 31-32 | 3 / 1 | 31 | 150 / 128 |

Every run holds the rows `locked`, `static_error` (8 ps) and `dj` (15 ps)
with the new window. In every run the window is a 1-LSB cycle with the
sign alternating on every update. DJ now exceeds the skew step between
the cycle's two codes (one skew an update in `lock_log.csv`) by 0.14 to
0.36 ps. Power
moved by less than 0.01 mW. The start error moved by up to 0.2 ps at 500
MHz, since its second term is the distance from the new static error.

