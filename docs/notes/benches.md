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

- The line bench uses T/200: its rows judge single steps of 2 to 6 ps and the
  sign of the smallest one.
- The lock bench uses T/50 with trtol=1: its figures are means and pk-pk
  values of many edges against limits of 8 and 15 ps, and a lock run is
  about 280 periods of the whole loop.
- The first two periods after the operating point give delays a few ps off the
  steady ones: the line path runs a warm-up segment before the first measured
  code.

## Cost

Every kit device costs about 35 us of ngspice time per time point (a chain of
400 inverters: 800 devices, 4962 points, 142 s; static devices cost the same
as switching ones: 1000 static inverters beside 100 switching ones took the
run from 7 s to 90 s). The whole loop's device count sets the lock bench's
time; the first-cut dac8 (784 devices each, twice) was half of it, one of the
reasons for its second cut (`dac8.md`).

## Wall time in CI

A sign-off run starts the line bench at three corners and the lock bench at
six corner-frequency pairs on 8 cores; the fault then reruns the line bench
at three corners. With the line bench as one sequence of runs (about 25
minutes), the first CI run (2026-12-20, 10:12) projected to about 115 minutes
against CI's 120. The line bench now starts its four runs (the tap sweep and
the fine sweep at taps 0, 15 and 31, each from rest) together, so its wall
time is that of its longest run.

In that first CI run the line bench, then one sequence of runs, passed its
40-minute limit under the load of nine benches on eight cores and was ended
by signoff (its rows unmeasured). The parallel line bench took 9 minutes at ff
under the same load (design-time run 2026-12-20 10:56); its limit is now 60
minutes.
