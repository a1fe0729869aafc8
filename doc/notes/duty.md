# duty: notes

The duty bench measures the high time of the DLL's output clock over its
period at `clk_out`, the output buffer's output that drives the converter's
spine driver. The reference is a 50 % square at 800 MHz driven through the
board driver (`spice/refdrv.sp`, 60 ps edges at tt), and the path runs
from the receiver through the coarse line with `tapdec`, the fine line and
`outbuf` into the converter's load and the spine replica, at the codes at
which the loop locks. The bench serves two rows of the specification, both
46-54 %:

| row | what is judged |
|---|---|
| `duty` | `duty.duty_pct` at ss, tt and ff, nominal devices |
| `duty_mismatch` | mean and 3 sigma of `duty.duty_pct` over 30 mismatch samples at tt (fixed seeds) |

## How the bench measures

`benches/duty.tcl` is a command bench. Sign-off runs it once a corner and
once a mismatch sample, and every run does the whole job on its own:

1. **Probe.** The two line-path runs of the lock bench's probe
   (`benches/lib/linepath.tcl` with the core's loads: the detector on
   `ref_rx` and the spine end, the fine register's pulse generator and
   latches on the fine line's output, the alive divider on `clk_out`):
   tap 0 at fine 0, 63 and 32 and tap 4 at fine 32, then the tap nearest
   the lock point and its two neighbours at fine 32. The runs are the lock
   bench's except for their tail (3 periods after the last segment, since
   the lock taps at 800 MHz reach the spine end within two) and device
   bypass after the first period.
2. **Lock codes.** `duty::lockcodes` chooses them as the lock bench does:
   N periods, then among the measured taps with a measured neighbour the one
   whose fine lock code lies nearest 31.5. The fine code is that lock code
   rounded.
3. **Duty run.** The probe's own deck at the lock codes for 8 periods, with
   its select sources replaced by `tapdec` driven by the tap bits, and
   `ref_rx`, `cout`, `fout`, `clk_out` and `spine_end` written. The decoder
   is placed after every other instance, so that a mismatch sample draws
   the same devices in the same order as in its own probe. Over the 30
   samples below the loop delay read in the duty run less N T
   (`loop_error_ps`) has a sigma of 1.11 ps, about what the rounding of
   the fine code gives, where the probe's own tau0 spreads by 2.92 ps.
4. **Measurement** (`benches/lib/duty.tcl`, tested by `make benchtests`).
   The high time over the period at VDD/2 over 4 whole periods after the
   first 2. A period runs from one rising edge to the next, its high time
   from that rising edge to the falling edge after it. Edges that do not
   alternate, a period more than 10 % off T, fewer periods than asked, and
   a waveform file with a missing vector, a short line, a value that is not
   a number or a time that goes back all stop the bench.

`duty_pct` is referred to a 50 % input: the high time at `clk_out` less the
board driver's own deviation from 50 % at `ref_in` (49.94-50.10 % over the
corners, and its devices' mismatch in a sample), which is not the path's.
The bench prints, among others:

| figure | meaning |
|---|---|
| `duty_pct` | high time at `clk_out`, %, referred to a 50 % input (the rows' figure) |
| `clk_out_duty_pct` | the same, as measured |
| `tap`, `fine`, `fine_lock` | the lock codes, and the lock code before rounding |
| `rise_delay_ps`, `fall_delay_ps` | `ref_in` rising to `clk_out` rising, falling to falling |
| `loop_delay_ps`, `loop_error_ps` | `ref_in` rising to the spine end rising, and that less N T |
| `rx_share_pct` ... `outbuf_share_pct` | the change of high time each block makes (the fine line and `outbuf` invert) |
| `cpu_seconds` | ngspice's CPU time over the three runs |

At design time you run `tclsh benches/duty.tcl -corner ss` (`-seed N` turns
the kit's mismatch on with seed N, `-bypass ""` runs without device bypass),
or the sign-off form `signoff sim signoff/harnix.toml duty --corner ss
--samples 0`. The block deck `benches/blocks/fine_outbuf_duty.sp` (`tclsh
benches/blk.tcl benches/blocks/fine_outbuf_duty.sp ss code=14`) holds the
fine line and `outbuf` at one code with their real loads and prints each
one's share and the 10-90 % edges at the fine line's output, in about 4 s.

## Results

Runs of `signoff sim signoff/harnix.toml duty --corner C --samples 0`,
2026-12-23 09:19-09:22, on the cells of commit ded5fd4 before it was
committed (two runs at once). The same runs of ss and ff on the commit
(09:45-09:47, beside other simulations on the machine) gave the same
figures to the last digit in 69.4 and 85.9 s of CPU.

| figure | ss | tt | ff |
|---|---|---|---|
| `duty_pct` (%) | 51.277 | 50.069 | 49.023 |
| `clk_out_duty_pct` (%) | 51.214 | 50.041 | 49.117 |
| lock codes (tap, fine) | 1, 13 | 3, 27 | 6, 26 |
| rise / fall delay (ps) | 911.60 / 927.57 | 993.28 / 994.14 | 1058.4 / 1046.2 |
| `loop_error_ps` | 0.03 | -1.39 | -0.47 |
| CPU seconds | 57.1 | 60.8 | 63.6 |

Mismatch: `signoff sim signoff/harnix.toml duty --corner tt --samples 30 -j 2`,
2026-12-23 09:28-09:43, on commit ded5fd4 (its nominal tt run read
50.069 % again). Each sample probes its own lock codes.

| figure | value |
|---|---|
| mean of `duty_pct` | 50.19 % |
| sigma (30 samples) | 0.441 % |
| mean - 3 sigma, mean + 3 sigma | 48.87 %, 51.51 % (the row's figures; limit 46-54) |
| least, greatest sample | 49.06 %, 51.21 % |
| lock codes | tap 3, fine 25-30 |
| `loop_error_ps` | -1.74 to +3.03 |
| sigma of the shares (%) | coarse line 0.40, fine line 0.24, rx 0.09, outbuf 0.07, `ref_in` 0.05 |
| CPU seconds a sample | 48.5-68.5, 1659 in all |

The coarse line's entry gates and chain carry most of the spread, as its
step uniformity does (pending list, `coarse_line_budget`).

## Where the duty comes from

Each block's share, from the same runs, before and after the fix below
(before: design-time runs of `tclsh benches/duty.tcl -corner C` in the
bench's first form, on the cells of commit 19e5d9a, 2026-12-23
08:52-08:55):

| share (%) | ss before | ss after | tt before | tt after | ff before | ff after |
|---|---|---|---|---|---|---|
| `ref_in` less 50 | -0.06 | -0.06 | -0.03 | -0.03 | +0.09 | +0.10 |
| rx | +0.28 | +0.28 | -0.35 | -0.34 | -0.71 | -0.72 |
| coarse line | +0.21 | +0.20 | -0.08 | -0.08 | -0.27 | -0.27 |
| fine line | +1.04 | -0.04 | +1.41 | +0.42 | +1.16 | +0.06 |
| outbuf | +1.40 | +0.83 | +0.50 | +0.08 | +0.29 | -0.05 |
| `clk_out` high time | 52.87 | 51.21 | 51.45 | 50.04 | 50.55 | 49.12 |

The fine line and `outbuf` made 1.5-2.4 % of the excess, and most of it
came from one edge: the fine line's output rose in 210 ps (10-90 %, ss)
and fell in 108 ps. What is left after the fix is spread over the corners
by the receiver and the coarse line (+0.5 % at ss, -1.0 % at ff), whose
second stage and broadcast driver carry about three times the load the
receiver was sized for (pending list, `rx_budget`).

The carry bench, which reads the high time at the spine end, at its two
thinnest points after the fix (`tclsh benches/carry.tcl -corner C -freqs F
-jobs 1`, 2026-12-23 09:52-09:56, commit d3b4d83, both at once):

| figure | ss, 800 MHz | ff, 500 MHz |
|---|---|---|
| high time min-max (%) | 49.49-51.14 (51.60-53.19 before) | 49.46-50.31 (50.40-51.29 before) |
| worst edge (LSB, limit 1) | 0.457 (0.897 before) | 0.984 (0.971 before) |
| tap margin (ps) | 21.4 (19.2 before) | 687.0 |
| carry.failures | 0 | 0 |
| core seconds | 135 | 224 |

The figures before are the register notes' (part 5, 2026-12-21).

## Cost

A run is three ngspice runs: the probe's 16 and 14 periods and the duty
run's 8, about 1100 kit devices, at T/200 with device bypass after the
first period. The nominal runs took 57-64 s of CPU two at once, the 30
samples 48.5-68.5 s (1659 s in all, two at once beside other simulations
on the machine), so the 33 runs of CI (3 corners, 30 samples) are about 31
core-minutes (1843 s). Device bypass changed the tt figures by at most
0.005 % and 0.1 ps (57.3 s with it, 66.3 s without, design-time runs of
2026-12-23 09:02).

## Design failures (cause, fix)

1. **The fine line's output inverter was too weak for its load.** The
   first nominal runs read 52.87 % at ss, 51.45 % tt and 50.55 % ff, of
   which the fine line made +1.0 to +1.4 % and `outbuf` +0.3 to +1.4 %.
   Cause: the output inverter (MNO/MPO 2.0/3.3, P/N 1.65) was sized into
   `outbuf` alone, and the fine register's pulse generator, added on the
   same node in release 2 part 5, puts 10.8 um of mostly NMOS gate there.
   The node's rising edge took 210 ps at ss against a 108 ps fall, so the
   fine line's output rose late and `outbuf` then switched late on that
   slow edge; without the pulse generator (block deck) the two together
   made 0.82 / 0.47 / 0.05 % at ss / tt / ff. Fix: MPO 3.3 -> 4.0 um, the
   smallest change that centres the corners (`fine_outbuf_duty.sp` at the
   lock codes, fine line and `outbuf` together: MPO 3.3 2.23 / 1.75 / 1.24
   %, 4.0 0.42 / 0.22 / -0.12 %, 4.2 0.00 / -0.13 / -0.42 %); the rise is
   176 ps at ss. Widening `outbuf`'s NMOS instead (4.5 -> 6.5 um) centred
   the duty as well, but by a later switch on a still slower edge (232 ps at
   ss), and scaling the whole inverter twofold moved the loop delay by
   -22 to -31 ps. The loop delay moves by +2.2 ps at tt and +2.4 ps at ss
   (`tau0_probe_ns`, 0.8049 -> 0.8071 and 1.0386 -> 1.041).
2. **The bench's first form cost 82 s a run**, 45 core-minutes for CI: the
   probe kept the lock bench's tail of 7 periods (for tap 31 at ss), the
   duty run was 12 periods, and nothing used device bypass. The first
   period after the operating point already reads within 0.01 % of the
   later ones, so the duty run is now 8 periods, the probe's tail 3, with
   bypass after the first period: 57-64 s.

## Open

- The corner spread of the receiver and the coarse line (about 1.5 %
  between ss and ff) is left: the rows have 2.7 % of room at ss and 3.0 %
  at ff for mismatch.
- The fine line's own deck reads its rising and falling spans further
  apart with the wider MPO (RV8: -7.41 ps tt, -20.31 ss, -8.79 ff against
  -4.04, -15.39, -6.37 before; fine line notes, failure 13). In the path
  with its real loads the duty moves by about 0.03 % a fine code at ss
  (1.66 % from code 0 to 63), so a lock code a few codes away moves the
  figure by about a tenth of a percent.
