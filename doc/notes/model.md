# model — the phase-domain model and its bench

The Harnix DLL as a discrete-time phase-domain model in NumPy/SciPy, fitted at
run time to block benches on transistors at the corner, and the sign-off
command bench that does both (rows `rj` and `lock_time` of the specification,
section "How the figures are measured").

## Sources

| file | what |
|---|---|
| `benches/model.py` | the command bench: writes and runs the decks, reads the results, runs the model, prints `name = number`; with `-agreement` it goes on to the transistor loop with the spine step and the comparison (section "Agreement bench") |
| `benches/lock.tcl -mode agree` | the agreement bench's transistor run: the whole loop preset at its lock point, a +40 ps step in the spine delay the detector sees, the resettle |
| `model/dll.py` | the loop: line tables, detector, bang-bang update with carries, start-up sequencer, lock rule, settling after a spine step, added jitter |
| `model/jitter.py` | block edge jitter from `.noise` and the impulse sensitivity (ISF) |
| `model/spicenet.py` | netlist reading (which devices drive a node) and ngspice ASCII raw files |
| `model/plots.py` | `doc/plots/model_tuning.png`, `model_lock.png`, `model_phase_noise.png` |

Run at design time (one corner, one frequency, one ngspice at a time):

    make build/sch/rx.spice ... (rx coarse_line fine_line outbuf spine detector)
    nice -n 5 python3 benches/model.py -corner ss -fref 800 [-plots]

It works in `build/model/CORNER_FREF` and writes `blocks.json` (what it
measured) and `figures.json` (the model's figures and plot data); the plots
come from every such folder (`-plots`, or `python3 model/plots.py build/model
doc/plots`).

Printed (`name = number`): `rj_ps`, `lock_time_us` (with detector noise) and
`lock_time_noiseless_us`, `settle_40ps_ns`, `rj_limit_cycle_only_ps` (no noise
source: 0 when the dither is wholly left out), `tau0_ns`, `coarse_step_ps`,
`coarse_range_ns`, `fine_lsb_ps`, `fine_span_ps`, `carry_codes`, `lock_tap`,
`lock_fine`, `lock_periods` (N), `det_k_mv_per_ps`, `det_zero_ps` (untrimmed),
`det_sigma_ps`, `det_hold_uvrms`, `bb_gain_per_ps` (equation (5) with the
noise alone: K_bb times the LSB is far above 1, the loop is in its limit
cycle), `rj_SOURCE_ps` for rx, coarse, fine, outbuf, spine, detector alone,
`edge_sigma_BLOCK_ps` and `n_eff_BLOCK`. Under signoff
it reads `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`, `$SIGNOFF_DIR`,
`SIGNOFF_CORNER`, `SIGNOFF_VDD`, `SIGNOFF_TEMP`, `SIGNOFF_FREF_MHZ`,
`SIGNOFF_WIRE`, and exits 1 when a simulation fails (an error line in a log,
ngspice's exit status, no waveform) or a measurement cannot be made.

## What the bench measures (ngspice, one thread a run)

1. `line` — the line path (rx, coarse, fine, outbuf, converter load, spine
   replica, with the core's loads, as `benches/lib/linepath.tcl`) with codes
   from sources: fine 0, 1, 2, 4, 8, 16, 32, 63 at tap
   0 (two periods a code after a warm-up), then taps 1..31 at fine 0, each
   tap held until an edge that entered after its change has left the line
   (design failure 7); T/50, trtol=1. Gives the tap table
   d_tap(k), the six fine weights w_i, and at tap 0 / fine 32 every block's
   delay and the 10-90 % edge time of its output node.
2. `det` — the detector with an rx for `ref_rx`, `fb` a period after
   `ref_in` plus a skew stepped by 2.5 ps a period from -150 to +150 ps; SA1's
   threshold (`vth`) 60 mV below mid-rail and SA2's (`vmon`) 60 mV above.
   Their two flip points are 120 mV / K apart (K in mV/ps), their mean is the
   untrimmed zero. Ports only: the bench does not look inside the detector
   except for the hold node's noise (below). T/200.
3. `isf` — the line path at tap 0, fine 32, with 35 charge kicks of 2 fC (4 ps
   triangles), one a period: seven on each block output (ref_rx, cout, fout,
   clk_out, spine_end) at -1 to +2 edge times, in half edge times, from that
   node's crossing; five clean periods give the reference delay (their spread,
   about 0.1 ps, is the run's timing noise against 1-3 ps kick responses).
   Gamma = edge shift per coulomb. T/100, trtol=1.
4. `noise_*` — `.noise` of each block alone (with its load) at the switching
   bias of its output node: the block's input at its final level (that of the
   edge that makes the spine end rise), the output held at VDD/2 by a 1 MH
   inductor from a VDD/2 source (a DC short, open at the noise frequencies),
   `.noise v(out)` with a 1 A AC current source on `out`, 1 kHz to 100 GHz,
   one point a summary (ngspice then keeps each device's contribution). The devices whose drain or source is on
   `out` (found by walking the netlist) are the node's noise current: each
   one's output noise density, referred back through the node's
   transimpedance (inoise/onoise). The detector's hold node (`xd.hold`) in
   both DC states of the reference; the larger integrated noise (the sampled
   noise on C_hold) is kept. Default solver (KLU breaks `.noise`).

## The model (equations in `model/dll.py` and `model/jitter.py`)

- Line: D(k, f) = d_tap(k) + sum_i b_i(f) w_i (taps at fine 0, fine weights at
  tap 0: the two lines are taken as independent).
- Detector: the sign of x = s + e mod T against T/2 (1 = late), e Gaussian
  with sigma_det = (hold-node rms noise) / K. Effective gain
  K_bb = sqrt(2/pi) / sigma_x, printed.
- Update: f(n+1) = f(n) -+ 1 on the sign of the last edge of update n (zero
  whole updates of latency), carries with hysteresis (fine 63 up: tap + 1,
  fine 63 - C; fine 0 down: tap - 1, fine C), C = round(mean coarse step /
  mean LSB).
- Start-up: bias settle 12 updates, rising trim 10, coarse search from tap 0
  at fine 32 upward, 2 updates a tap, to the first low -> high sign change,
  fine acquisition from fine 32, lock when the fine code stays within +-2 of
  its mean over 16 updates with a sign change at least every 3 and no tap
  change. These counts are the architecture's ("Budgets", lock time row):
  the sequencer's RTL is being written in parallel, and when it lands its
  counts replace these constants (top of `model/dll.py`).
- Block jitter: equation (2) of `model/jitter.py`, the aliased sum of the
  node's noise current PSD times |G(f)|^2 (G the Fourier transform of the
  ISF), times n_eff = block delay / (half the output node's edge time): the
  nodes inside a block are taken to be like its output node. The coarse
  line's n_eff uses its delay at the lock tap.
- Added jitter: the loop at the lock codes, 2^19 edges (by count), seeded
  noise sequences shaped to each block's PSD, detector noise per update;
  r_m = j_m + c(n), c the code's delay through a dead band of +-1.5 LSB
  (equation (6): the bang-bang dither of a code either side, periodic or
  random, left out; a wander of two codes or more kept). rj = rms of r over
  10 kHz-100 MHz from its Welch PSD (2^17-point Hann segments), with the
  limit cycle's lines at odd multiples of fref/16 notched. Each source is
  also run alone (`rj_SOURCE_ps`).
- Settling after a 40 ps step in spine delay (`dll.settle_time(meas, step)`,
  for the agreement bench): from the lock codes, noiseless, the time until
  the skew stays within 1.5 mean fine LSB of zero (the limit cycle and half
  an LSB for uneven steps).

## Figures

Design-time runs of `benches/model.py` on the schematic netlists in
`build/sch` as they stood at each run's start (2026-12-20; the coarse line,
fine line, spine and detector were being redesigned by others meanwhile, so
the runs do not all see one version), one corner at a time, nice 5 on the
shared machine. Wall time is the whole bench: four transistor runs and the
model.

| figure | ss 800 | ss 500 | tt 500 | ff 500 | limit |
|---|---|---|---|---|---|
| run start (UTC), wall s | 23:24, 629 | 23:34, 660 | 23:45, 579 | 23:55, 613 | 10 min a corner (brief) |
| `rj_ps` (10 kHz-100 MHz, dither left out) | 0.23 | 0.37 | 0.31 | 0.66 | 2 (row at ss) |
| `lock_time_us` (reset to lock) | 0.88 | 0.93 | 1.09 | 1.47 | 5 (rows at 500 MHz) |
| `settle_40ps_ns` (updates) | 120 (12) | 192 (12) | 256 (16) | 320 (20) | (agreement: section "Agreement bench") |
| lock codes tap / fine | 1 / 38 | 6 / 25 | 10 / 23 | 15 / 9 |  |
| tau0 (tap 0, fine 0), ns | 0.974 | 0.974 | 0.755 | 0.587 |  |
| coarse step, ps (range, ns) | 157.8 (4.89) | 157.9 (4.90) | 119.0 (3.69) | 93.0 (2.88) |  |
| fine LSB, ps (span) | 3.14 (197.6) | 3.19 (201.0) | 2.54 (159.9) | 2.04 (128.7) |  |
| C, fine codes a tap | 50 | 50 | 47 | 46 |  |
| detector K, mV/ps; untrimmed zero, ps | 3.69; -5.0 | 3.43; -8.8 | 4.36; 5.0 | 6.00; 16.2 |  |
| hold-node noise, uV rms; sigma_det, ps | 228; 0.062 | 228; 0.067 | 216; 0.049 | 203; 0.034 |  |
| rj alone: rx / coarse / fine / outbuf / spine / detector, ps | 0.04 / 0.15 / 0.16 / 0.03 / 0.04 / 0.00 | 0.04 / 0.31 / 0.18 / 0.04 / 0.04 / 0.00 | 0.04 / 0.28 / 0.12 / 0.03 / 0.05 / 0.00 | 0.03 / 0.52 / 0.08 / 0.03 / 0.02 / 0.00 | budget 0.5 / 0.8 / 0.4 / 0.3 / 0.5 (det.) |
| per-edge white sigma: rx / coarse / fine / outbuf / spine, ps | 0.07 / 0.30 / 0.18 / 0.05 / 0.07 | 0.07 / 0.48 / 0.19 / 0.06 / 0.06 | 0.06 / 0.44 / 0.13 / 0.04 / 0.07 | 0.05 / 0.57 / 0.09 / 0.04 / 0.03 |  |
| n_eff: rx / coarse / fine / outbuf / spine | 2.1 / 5.0 / 6.2 / 1.4 / 15.8 | 2.1 / 13.8 / 6.1 / 1.4 / 15.5 | 2.0 / 18.7 / 6.4 / 1.4 / 14.9 | 1.9 / 23.5 / 6.4 / 1.4 / 13.5 |  |

Reading them:

- `rj` is met with margin at ss (0.23 ps at 800 MHz, 0.37 ps at 500 MHz,
  against 2 ps). The coarse and fine lines dominate; the coarse line's share
  grows with the lock tap (n_eff 5 at tap 1, 14 at tap 6 at ss). Each
  source alone adds up in RSS to the total.
- All noise at the detector is far below one fine LSB (sigma_det 0.05-0.07
  ps, line edges 0.1-0.5 ps, against 2.5-3.2 ps), so the loop does not track
  the line's noise: it only reshuffles its one-LSB dither, which the row
  leaves out. `rj` is then the line's own jitter between 10 kHz and 100 MHz
  (a quarter to two fifths of each white edge variance, which spreads over
  0 to fref/2, plus the flicker below). The detector's kT/C adds nothing.
- Conservative parts of the estimate: the node noise is taken at its
  noisiest bias (driver fully on, output at VDD/2) over the whole ISF
  window, and n_eff counts each block's delay in stages of half its slow
  output edge.
- `lock_time` is met at each corner run, with the sequencer's budgeted
  counts (settle 12, trim 10, 2 updates a tap in the search): the coarse
  search and the fine acquisition from fine 32 (up to 25 codes) set it.
- The settling after a +40 ps spine step is 12 updates at ss (40 ps over a
  3.1-3.2 ps LSB, one code an update) and 16 at tt (2.5 ps LSB).

## Not measured, not modelled

- The comparators' own input-referred noise (the brief's `.noise` of the
  comparator): the StrongARM is dynamic and only its ports are the bench's;
  the hold node's sampled noise is measured instead. At 0.06 ps against a
  3 ps LSB even ten times more would not reach `rj`.
- The sequencer's counts are the architecture's budget, not the RTL's (not
  landed); the monitor's sequence and periodic re-trim are not in the model.
- Supply noise and the reference's own jitter are not sources here (the rows
  are the DLL's added jitter).
- Taps at fine 0 and fine codes at tap 0 are taken as independent (the fine
  line's load on the coarse output does not change with the tap).

## Agreement bench

Row `model_agreement` (specification, "How the figures are measured":
`agreement.settle_error_pct` = (model - transistors) / transistors x 100 of
the settling time after a 40 ps step in spine delay, within +-20 % at every
corner, 800 MHz). The same script goes on to the corner's whole transistor
loop (architecture, "Benches", row agreement):

    nice -n 5 python3 benches/model.py -corner ss -fref 800 -agreement

It runs the model bench as above (in `build/model/agree_CORNER_FREF`), then
`tclsh benches/lock.tcl -corner CORNER -fref FREF -mode agree` (in
`build/lock/agree_CORNER_FREF`; under signoff both in `$SIGNOFF_DIR`), and
prints, besides the model's lines: `settle_error_pct`,
`settle_transistors_ns`, `settle_model_ns` (and both in updates),
`applied_step_ps`, `updates` (whole-loop updates of the run, reset and trim
included), `bench_seconds` (the whole script), `settled` (1 when the run
shows the skew staying in the band over its last two updates or more),
`lsb_transistors_ps`, `lsb_model_ps`, `lock_point_before_ps`,
`limit_cycle_before_pp_ps`, `first_skew_after_ps`, the diagnostic
`settle_model_loop_codes_ns` and `settle_error_loop_codes_pct` (below), `hold_updates`,
`updates_after_step` and the loop run's `transistor_*` figures (lock tap,
preset, trim codes, simulator seconds, seconds an update). `agreement.json`
in the model folder keeps both skew sequences. `-agreement -reuse`
analyses the last run again without simulating.

### The transistor run (`lock.tcl -mode agree`)

- Probe as the lock bench (line path with the core's loads: tau0, LSB, the
  tap and fine code of the lock point). Reset, the logic's configuration
  (test mode a: preset codes and C), bias settle and rising trim as the lock
  bench (13 updates), then tracking from the preset **at the probed lock
  point** (round of the probed fine code: the probe is within a code or two
  of the loop).
- Held HOLD = 8 updates, then the step, then ceil(40 ps / LSB) + 1 (latency)
  + 3 (tail) updates. The run is kept within 40 whole-loop updates
  (architecture, "Budgets", agreement <= 40) by shortening the hold, never
  below 5: at ff (LSB 2.5 ps) the hold is 7 and the run 40 updates.
- **How the step is applied.** A bench-local copy of `spice/harnix_core.sp`
  (text substitution at deck build; no product file changes) gives the
  detector's `fb` input a port of its own (`fbd`). The bench drives it with
  the spine end through an ideal buffer (E source) and a behavioural mux
  between the spine end itself and the spine end through a matched lossless
  line of 40 ps (T element, 50 ohm, terminated); the mux moves from the
  first to the second over 20 ps at the centre of a low phase of the
  reference (mT + T/4), about mid-way between two updates, where both the
  spine end and its delayed copy are at 0 V (the bench checks both below
  5 % of VDD at the switch, else fails). The spine end keeps the detector's
  input load: a copy of the detector's fb input gate (every device on `fb`
  and every device on their other nodes, taken from the detector's own
  netlist at deck build: the NAND-style input gate and the inverter behind
  it). So the loop sees a pure +40 ps step in the spine delay, with the spine
  end's own edge (shape and rate) unchanged, the detector's load on the
  spine end unchanged, and nothing in the line path touched.
  Why not a switched capacitor on a spine node: its step differs by corner
  (the node's drive), changes the edge it slows, and needs two more runs a
  corner to measure it; the delay is 40 ps exactly at every corner and is
  measured anyway. The bench prints `applied_step_ps`: the mean delay of
  each detector fb edge after its spine-end edge after the switch, less the
  same before (0 before the switch; 40.0 after).
- `step_log.csv` per update: update, time, sign, tap, fine, the port skew
  (spine end less reference), the skew the detector sees (fbd less
  reference), and whether the update reads an edge after the step. The
  lock deck of `-mode lock` is byte for byte unchanged (checked by
  generating it with the bench before and after the change from the same
  probe results: `cmp` equal, 5696 bytes).

### The definition (`dll.settle_updates`, shared)

sk(n) is the skew read at the n-th update after the step (sk(0) the first
update whose read edge carries the step), less the lock point; the settling
is the count of updates until the skew stays within 1.5 mean fine LSB (the
limit cycle's +-1 LSB and half an LSB for uneven steps): one past the last
update outside the band, times the update (8 T). Model: `dll.settle_time`
from its noiseless lock codes with the step applied (at the measured
applied step), the lock point its detector zero; mean LSB from its line
table. Transistors: the skew the detector sees, the lock point the mean of
the last four updates before the step (two limit cycles), mean LSB from the
probe (fine 63 less fine 0 at tap 0, over 63), as the model's.

### Figures

Design-time runs of `python3 benches/model.py -corner C -fref 800
-agreement` (nice 5, one thread a run, the three corners at once on the
shared machine beside other workers' runs), started 2026-12-21 11:41 UTC, on
the schematic netlists in `build/sch` and `spice/*.sp` as they stood then.
Wall time is the whole script (model bench, probe, whole loop). Settling in
ns and (updates of 10 ns).

| figure | ss 800 | tt 800 | ff 800 | limit |
|---|---|---|---|---|
| end (UTC), wall s (`bench_seconds`) | 12:35, 3205 | 12:44, 3739 | 12:56, 4444 | |
| whole-loop updates (hold before the step) | 35 (8) | 38 (8) | 40 (7) | 40 |
| transistor run: ngspice s, s an update | 2315, 66.1 | 2776, 73.1 | 3299, 82.5 | |
| `applied_step_ps` | 40.05 | 40.02 | 40.01 | 40 |
| LSB, ps: loop (probe) / model | 4.04 / 3.90 | 3.20 / 3.20 | 2.54 / 2.57 | |
| lock point: loop tap/fine (model's) | 1/19 (1/31) | 3/33 (4/7) | 6/31 (7/6) | |
| tau0, ns: probe / model's line run | 1.017 / 0.974 | 0.791 / 0.755 | 0.617 / 0.587 | |
| loop before the step: lock point, limit cycle pk-pk, ps | -3.3, 4.85 | 1.2, 2.59 | 0.3, 2.04 | |
| `settle_transistors_ns` | 80 (8) | 120 (12) | 140 (14) | |
| `settle_model_ns` | 100 (10) | 130 (13) | 160 (16) | |
| **`settle_error_pct`** | **+25.0** | **+8.3** | **+14.3** | +-20 |
| diagnostic: model from the loop's codes, error % | +12.5 (9) | 0.0 (12) | 0.0 (14) | |

Reading them:

- tt and ff are within +-20 %; **ss is not (+25 %)**: the model settles in
  10 updates, the transistors in 8. One update is 10-12.5 % of these
  settling times, so the row resolves the agreement to about one update; at
  ss the difference is two.
- The model's own lock point is not the loop's: the model bench's line
  path has lumped loads (Crx 15 fF, Cfb 5 fF on the spine end) where the
  loop has the detector on the receiver and the spine end, and its tau0 is
  30-43 ps short (0.974 against the probe's 1.017 ns at ss). So the model locks
  12 codes higher at ss (fine 31, at the 31/32 major code transition, an
  8.8 ps step in the model's table), and at tt and ff below fine 16, where the 40 ps step takes
  it through a carry; the loop steps down fine 17 -> 8 at ss without one.
  The model's steps over its codes average 3.8 ps against the loop's 4.1 ps,
  and its 10th update at ss reads 5.88 ps against a band of 5.86 ps
  (`agreement.json`): both costs of a different lock point.
- The diagnostic line runs the same model (its line table, bang-bang law,
  band) from the loop's own codes and limit-cycle phase at the step: 9, 12
  and 14 updates (+12.5, 0, 0 %). The loop dynamics and the fine weights
  agree; what separates the row's figures at ss is the model line's
  absolute delay. Moving the model bench's line loads to the core's own (as
  the lock bench's probe did, probe notes) is a change to the model's other
  rows and is left to the lead (pending list).
- The applied step is 40.0 ps at every corner (the ideal line), and the
  spine end's own edges are untouched (port skew before the step as in the
  lock runs: 2.51 / -0.08 ps at tt against 2.55 / -0.03 in the lock run of
  09:48).

## Design failures (cause, fix)

1. **The first line run took 538 s** (tt, 500 MHz, 98 periods at T/100, the
   release-1 coarse line with its OR tree, machine shared by eight workers;
   design-time run 2026-12-20 22:41). Cause: T/100 over the whole run, every
   node saved. Fix: T/50 with trtol=1 as the line bench's tap sweep (about
   0.4 ps of edge noise against 90 ps taps and 3 ps fine steps), `.save` of
   the six path nodes only.
2. **The noise bias of a chain could not be set from its input.** The coarse
   line at tap 0 swings rail to rail for 1 uV at its input: a 20 uV DC sweep
   and then a bisection on the operating point both ended with the output at
   0.45 uV, not VDD/2 (design-time runs 22:55-23:03). Fix: the output node's
   own switching bias: input at its final level, output held at VDD/2 through
   a 1 MH inductor; only the devices on the node count (an input-side trip
   bias would also have counted every earlier stage times the chain's gain).
3. **No per-device noise in the raw file.** ngspice keeps each device's
   contribution only with a points-per-summary argument (`noise ... 1`), and
   the spectra plot is not always `noise1` (after `dc` and `meas` it was
   `noise2`). Fix: `noise ... 1`, then `setplot previous` after the analysis.
   Kit resistors name theirs `onoise_r.<path>.x0.rbody` with `_thermal` and
   `_1overf` parts: matched as well.
4. **K read with 4 ps skew steps** (3.75 mV/ps at tt 500, a 32 ps span between
   the flips: +-12 %). Fix: finer steps. Then **no flip at ss 800**: SA1 (60 mV
   below mid-rail) read 1 over the whole -60..+80 ps sweep (design-time run
   23:13): the untrimmed zero of the detector being redesigned sat below
   -60 ps. Fix: -150..+150 ps in 2.5 ps steps (121 periods; +-7 % on K at ss).
5. **The rx node's ISF was cut short.** At +1 edge time after its crossing a
   kick on `ref_rx` still moved the spine edge by 86 % of its peak (the coarse
   line's entry is still switching). Fix: kicks at -1 to +2 edge times, seven
   a node, 35 in all.
6. **Random dither read as jitter.** With the raw skew's PSD (limit-cycle
   lines notched), a synthetic check with the lock point exactly on a code
   read 2.06 ps rms for any single source, even 0.05 ps of detector noise: the
   sign at zero skew is random, and the one-LSB dither becomes broadband. A
   16-update mean of the code still leaked 0.53 ps; the mid-range of the code
   over 16 updates read 0.62 ps for the detector alone and 0.69 ps for rx
   alone at tt 500, more than all sources together (0.35 ps; design-time run
   23:45): a dither between two codes with rare excursions to a third moves
   the mid-range by half an LSB at random. Fix: equation (6), the tracking
   state through a dead band of +-1.5 LSB: a dither of a code either side
   leaves it still. The figures below are the model on each run's measured
   blocks (`blocks.json`) with this equation; the sources alone now add up to
   the total in RSS.
7. **Stale edges in the entry-selected coarse line.** The first ss 800 run
   (design-time run 23:17, two periods a code as `linepath.tcl`) read taps 8
   and 9 (and 24 and 25) equal and fine code 1 at -278 ps. Cause: a new tap
   applies only to edges that enter after the change; at ss a tap-31 edge is
   5.5 ns (4.4 periods) in the line, so the edge read two periods after a
   change had entered under the old tap (the release-1 OR-tree line applied a
   change at its output at once, which `linepath.tcl` assumes). Fix: the
   fine codes first at tap 0, then the taps upward, each segment long enough
   that its read edge entered after the change (0.6 ns + 0.2 ns a tap, then a
   period): 173 periods at 800 MHz, 133 at 500 MHz, instead of 98. The same
   holds for the line bench's tap sweep and the lock bench's probe once the
   entry-selected line lands (reported to the lead).
8. **The agreement deck ran at a tenth of the lock deck's speed.** A 4 ns
   cut of the agreement deck at tt was still running after 5.5 min where the
   same cut of the lock deck took 26 s (design-time runs 2026-12-21
   11:34-11:41). Cause: the lossless line (T element) that delays the
   detector's fb sets a breakpoint one delay after every time point where
   the slope at a port changes by more than rel x slope + abs, abs = 1 V/s
   by default: every numerical wiggle of a real node qualifies, and each
   breakpoint makes time points that set further ones (on a small deck with
   1 mV of ripple the default doubled the time points). Fix: `rel=1
   abs=1e12` on the line (no breakpoints; the line still interpolates its
   history, and the 6.25 ps maximum step and the detector's own edges set
   the time points): 692 time points against the lock deck's 690, 26.6 s
   against 26.4 s, and fbd equal to the spine end within 1e-15 V before the
   step.
9. **The agreement row is not met at ss (+25 %).** Design-time run of
   2026-12-21 11:41 (section "Agreement bench"): model 10 updates,
   transistors 8. Cause: the model's lock point is 12 fine codes from the
   loop's (its line path's lumped loads make tau0 43 ps short at ss), so it
   crosses other fine codes with smaller mean steps and lands 0.02 ps
   outside the band on its 10th update; run from the loop's own codes the
   same model gives 9 (+12.5 %). Not fixed here: the fix is the model
   bench's line loads (the core's detector on ref_rx and the spine end, as
   the lock bench's probe), which moves the model's other rows too; on the
   pending list.
10. **Attempt 2 on the agreement row: the model's line path with the core's
   detector** (`path_text` in benches/model.py: the detector itself on
   ref_rx and the spine end, 22 fF beside it on ref_rx and 1.5 fF on the
   fine line's output, as the lock bench's probe; the alive divider's input
   on clk_out left out). Design-time runs of `python3 benches/model.py
   -corner C -fref 800 -agreement -reuse-loop`, 2026-12-21 12:59, the three
   at once, nice 5 (the model measured again, the transistor runs of 11:41
   read again: their decks do not depend on the model; the line path's
   circuits were those of commit a38aa18):

   | figure | ss 800 | tt 800 | ff 800 |
   |---|---|---|---|
   | tau0, ns: probe / model's line run (attempt 1: lumped) | 1.017 / 1.014 (0.974) | 0.791 / 0.788 (0.755) | 0.617 / 0.614 (0.587) |
   | lock point: loop tap/fine / model's | 1/19 / 1/21 | 3/33 / 3/34 | 6/31 / 6/31 |
   | settle, updates: transistors / model | 8 / 10 | 12 / 11 | 14 / 14 |
   | **`settle_error_pct`** (attempt 1) | **+25.0** (+25.0) | -8.3 (+8.3) | 0.0 (+14.3) |
   | diagnostic, model from the loop's codes, % | 0.0 | 0.0 | +7.1 |
   | rj_ps, lock_time_us at 800 MHz (not rows there) | 0.244, 0.52 | 0.195, 0.84 | 0.231, 0.90 |
   | wall s of the model part | 1045 | 1225 | 1494 |

   The model's fixed delay now agrees with the probe's within 3 ps at every
   corner and its lock point within 2 codes, and tt and ff moved toward
   zero; ss is still +25 %: from fine 21 the model needs 10 updates, the
   loop from fine 19 needs 8. Run from the loop's own codes and limit-cycle
   phase the model gives 8 (0 %). What is left at ss is where in its limit
   cycle and on which codes each side meets the step: one update is 12.5 %
   of 8, and the row allows 1.6 updates, so a start two codes apart and half
   a limit cycle out of phase uses all of it. Attempts recorded on the row:
   two (above); a third would start the model from the transistor loop's
   codes and phase, which changes what the row compares and is the
   specification owner's to decide (pending list, row model_agreement).
11. **The detector deck stopped with "timestep too small" at ss, 500 MHz**
   (CI test run of commit 58a3730, 2026-12-21, after the detector's lvt
   pull-up of RV7's second attempt: at 141 ns, trouble with node
   `vpo#branch`). Cause: the deck drove the detector's `trim` and `pol`
   inputs from ideal sources, whose branch currents carry every gate-drain
   kick of the devices they drive; the lock bench drives them from the
   logic's bridges, a gate in the chip. Fix: 1 k in series with both (about
   5 ps with their gate load; DC inputs, so K and the flip point read the
   same). The line path's deck kept ideal sources until the agreement run
   at tt, 800 MHz of 2026-12-21 23:09 stopped there the same way (at 149
   ns, trouble with node `vvmon#branch`: the monitor threshold's source).
   Since commit 0f9d83a one function, `det_inputs`, gives every deck's
   detector its static inputs: trim and pol through 1 k, vth and vmon
   through 100 k (a dac8 output).
12. **Attempt 3 on the agreement row: the model's line path with the core's
   own loads on the fine line's output** (commit 0f9d83a: `path_text`
   carries the fine register's pulse generator and its six latches, and the
   alive divider on clk_out, as the lock bench's probe does since its
   failures 2 and 3; it had a lumped 14 fF there, a gate-area estimate that
   reads the path slow). Transistor runs on the cells of commit ebd05d9
   (`python3 benches/model.py -corner C -fref 800 -agreement`, 2026-12-21
   23:09-23:34, ss and ff with the model of attempt 2, then the model
   measured again with `-reuse-loop` under attempt 3 at 23:45; tt run
   whole under attempt 3, 23:15-23:38), beside five to eight other runs:

   | figure | ss 800 | tt 800 | ff 800 |
   |---|---|---|---|
   | tau0, ns: probe / model, attempt 3 (attempt 2) | 1.035 / 1.036 (1.043) | 0.804 / 0.805 | 0.627 / 0.627 (0.631) |
   | lock point: loop tap/fine / model's, attempt 3 (attempt 2) | 1/14 / 1/15 (1/13) | 3/28 / 3/28 | 6/27 / 6/27 (6/25) |
   | settle, updates: transistors / model | 9 / 10 | 11 / 11 | 14 / 15 |
   | **`settle_error_pct`**, attempt 3 (attempt 2 on these cells) | **+11.1** (+11.1) | **0.0** | **+7.1** (+7.1) |
   | diagnostic, model from the loop's codes, % | 0.0 | +9.1 | 0.0 |
   | transistor run: s an update | 24.5 | 25.0 | 26.1 |
   | wall s of the whole script | 1192 | 1402 | 1510 |

   The row is met at every corner on the current cells: the model's fixed
   delay now agrees with the probe's within 1 ps and its lock point within
   one code. On these cells attempt 2's model gave the same figures at ss
   and ff (the part-5 register and the probe's cell moved the transistor
   loop's lock point, to fine 14 at ss, where both meet the step alike);
   attempt 3 is what brings the model's absolute delay onto the loop's.
   The row stays on the pending list: its bench is not in the sign-off run
   (cost, RV2). The model's rows at 500 MHz move with the line path's
   loads; the CI run names their figures.
   Rows at 500 MHz and rj at ss, 800 MHz in the CI test run of commit
   61b3dd5 (2026-12-22 01:24, attempt 3's line path, the dividers' keepers):
   rj 0.374 ps ss 500, 0.609 ss 800, 0.330 tt 500, 0.390 ff 500; lock time
   1.248 / 1.392 / 1.12 us (ss / tt / ff, 500 MHz); tau0 1.036 / 0.805 /
   0.627 ns. The ss, 800 MHz rj read 0.237 ps in the design-time run of
   2026-12-22 00:08 (commit 19d7c9d, before the keepers): the blocks' noise
   terms of the two runs agree within 10 % (coarse 0.146 / 0.147 ps, fine
   0.190 / 0.177), and the bang-bang gain is 2.12 against 2.14 /ps, so the
   difference is in the model's loop run, not in the measured blocks; not
   analysed further (limit 2 ps).
   On the final cells (commit 7a56a74: the dividers' keepers move clk_lgc
   by 2 ps at ss; design-time runs 2026-12-22 02:14-03:00, the machine
   otherwise idle but for three 31/32 runs): ss **+25.0 %** (model 10
   updates, transistors 8; the loop's limit cycle 7.9 ps pk-pk before the
   step, first skew after it 36.3 ps), tt +9.1 % (12, 11), ff +7.1 % (15,
   14); from the loop's own codes and phase the model gives 0.0 / +9.1 /
   0.0 %. So at ss the row turns on the limit cycle's phase at the step:
   the same loop settled in 9 updates on the cells of ebd05d9 and in 8 on
   these. Attempts recorded: three (failures 9, 10 and this one); the row
   stays on the pending list as not met at ss.

13. **The detector deck stopped with "timestep too small" at 500 MHz with the
   reference driver** (CI test run of commit a583d9e, 2026-12-22 20:41, tt,
   ss and ff at 500 MHz: at 218.185 ns at tt, trouble with node
   `v.xref.vsrc#branch`, the ideal square inside `spice/refdrv.sp`). The
   deck stops at a corner of the fb source's PWL. It repeats run for run.
   With 10 ohm between the square and the pre-driver it stops at another fb
   corner (226.195 ns). The 800 MHz deck runs. Fix: the detector deck keeps
   the ideal `ref_in` pulse, as before the driver. K and the flip point are
   read against the sources' own skew axis, so the driver's edge would only
   have moved the zero (RV23 in the pending list). Checked with the deck of
   that run and the ideal pulse, tt and ss at 500 MHz: both run to the end
   (2026-12-22 21:56, about 80 s of CPU each). The whole model bench after the fix (`signoff sim signoff/harnix.toml model
   --corner ss` and `--corner tt`, 2026-12-22 21:58-22:21, the two at once):
   rj 0.375 ps (ss 500), 0.249 (ss 800), 0.313 (tt 500), 0.193 (tt 800);
   lock_time 1.264 us (ss 500), 1.392 us (tt 500).

   Second look (RV23), with the cells and extracted core of commit 28cc73c.
   The stop repeats at ss and ff, 500 MHz (226.195 and 218.185 ns, the same
   node) and, on the cells of commit a583d9e, at tt (218.185 ns). At tt on
   the newer cells the deck runs. Every stop is at the end of fb's falling
   ramp, at a skew of +110 or +120 ps. With abstol 100 times looser it
   stops at the same point, so Newton's current tolerance on that branch is
   not the cause. With `method=gear`, or with `trtol=1`, it runs. This
   points to trap's truncation-error control at the default trtol of 7. The
   deck was the model bench's one transient at that setting, because the
   line and ISF decks have `trtol=1`. Commit d6e687d gave the deck the
   driver and `trtol=1`, and took the port's shift from its nominal crossing
   out of both flip points, so that the zero is read at the ports. With that
   deck, 500 MHz ran at every corner, and so did tt and ff at 800 MHz. At ss,
   800 MHz SA1 read late (sign = 1) at every skew, from -166 to +134 ps at
   the port, and from -416 ps with a wider sweep. This happened at either
   trtol, and whether the latch started at 0 or at 1 (`.ic`). SA2 still
   toggled. The ideal deck at ss, 800 MHz flips at -91.25 ps (SA1) and
   -66.25 ps (SA2). Both decks were then run with SA1's nodes saved. V_hold
   is reset every period and sits 380 mV below vth at the sweep's start
   with the driver (0.43 against 0.80 V), and 200 mV below it with the ideal
   pulse. In both decks SA1 does not resolve a 0 within its evaluation
   window. op falls to 0.69 V only 400 ps after saclk rises, when saclk is
   already falling, and the latch's set input never rises. So `sign` keeps
   the state that the operating point gave the latch until SA1 latches its
   first 1. That state was 0 with the ideal pulse and 1 with the driver. The
   ideal deck's flip at ss, 800 MHz is therefore where SA1 first latches a
   1, and not where V_hold crosses vth. This looks like failure 21 of the
   detector notes (SA1 unresolved at a low threshold), here at ss with vth
   near 0.80 V (VDD/2 - 60 mV). The deck keeps the ideal pulse (commit
   5bcfd51 reverts d6e687d) until its ss, 800 MHz figures do not depend on
   the latch's start state.

   The detector deck (`det_run`) was called alone on the design-time
   set-up, 2026-12-23 09:26-09:46, 28 to 44 s of CPU a run (72 s with the
   wider sweep). The table gives K (mV/ps) and the zero (ps). The zero is
   on the sources' skew axis, except in the last row, which reads it at the
   ports. The driver's port shift there is +0.3 ps at tt, +16.4 ps at ss and
   -16.4 ps at ff.

   | deck | tt 500 | ss 500 | ff 500 | tt 800 | ss 800 | ff 800 |
   |---|---|---|---|---|---|---|
   | ideal pulse (commit 28cc73c) | 4.80, -58.75 | not run | not run | 4.80, -56.25 | 4.80, -78.75 | 6.00, -28.75 |
   | driver, default trtol | 5.33, -57.50 | stopped | stopped | not run | no flip | not run |
   | driver, `trtol=1`, zero at the ports (commit d6e687d) | 4.80, -59.06 | 4.00, -82.64 | 6.86, -28.59 | 4.80, -56.50 | no flip | 6.00, -29.85 |

   The whole model bench (`python3 benches/model.py -corner tt -fref 500`)
   was run with the driver's deck on commit d6e687d (2026-12-23 09:33-09:42,
   513 s of CPU) and with the ideal pulse on commit 5bcfd51 (09:47-09:57,
   598 s of CPU, beside one other simulation). Both read rj 0.3176 ps,
   lock_time 1.392 us and det_k 4.8 mV/ps. det_zero was -59.06 ps with the
   driver and -58.75 ps with the ideal pulse. Every other printed figure is
   the same in both runs.

