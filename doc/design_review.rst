=====================================
Harnix design review record
=====================================

Each finding of "Harnix — design review of the plan" (DR1 to DR8), each case
of its second reading (cases 1 to 5) and each finding of the review of
release 1 (RV1 to RV18), with the test or run that answers it and its result
so far. A result names the run that made it: a design-time run (a block bench
or a bench run by hand, with the project's simulator start-up file, dated) or
the sign-off run of CI, whose figures are in the README's results table. What
is not met, or not built, stands in ``signoff/pending`` with its reason.

Release 3 state at this record's date (2026-12-23): the detector core is
drawn and every bench simulates its extraction; the CI test runs of commits
5f0f09e (2026-12-23 02:35-03:16) and e4e2e49 (03:25-04:19, SIGNOFF OPEN)
met every row of the specification that they measured at every corner, and
the project's limit_cycle row at five of its six points.

Design review of the plan
=========================

.. list-table::
   :header-rows: 1
   :widths: 18 36 46

   * - Finding
     - Test or run
     - Result so far
   * - DR1 one update of latency gives a 3-LSB limit cycle
     - Lock bench: per-update log ``lock_log.csv`` (sign, tap, fine, skew),
       figures ``sign_run_max`` and ``code_pp`` over the lock window, every
       corner, 500 and 800 MHz; logic bench with a behavioural plant at
       latency 0 and 1.
     - Logic bench (RTL and Yosys netlist, design-time run 2026-12-21 00:2x):
       latency 0 gives 1 code pk-pk with the sign alternating every update;
       latency 1 gives 3 codes in runs of three (printed). Lock bench at ss,
       500 MHz (CI test run of commit 7cd6485, 2026-12-21): after the
       approach the code alternates 3/4 with the sign every update; over the
       window the code spans 3 to 5 and the longest sign run is 3 (the
       approach's tail).
   * - DR2 codes captured with no setup window
     - Code register split in two loads (tap while the received reference is
       low, fine after the falling clock edge leaves the fine line), fine bits
       from identical flops on one clock; carry bench; the project's lock run
       across fine 31/32 (row ``dj_31_32``).
     - Register block bench: the six fine bits within 0.7 ps of each other at
       the fine line's pins (tt/ss/ff, 2026-12-20 23:43-23:47). The fine line
       itself then spreads the bits by 52-140 ps from its pins to its banks
       (pending RV4). ``dj_31_32`` (the lock bench's ``-mode 3132``, not in
       CI) at 800 MHz on the cells of commit a38aa18 (design-time runs
       2026-12-21 11:42-12:47): tt 9.36 ps and ff 7.35 ps, met; ss 29.0 ps,
       the first edge after each 32 -> 31 load 25.6 ps late, the fine bits
       in the banks after the next edge; 16.72 ps at ss on the register of
       commit 9f01211 (pending ``dj_31_32``).
   * - DR3 a self-clocked code register can stop its own clock
     - Asynchronous preset of the code register (tap 1, fine 32) from reset and
       from the logic's line watchdog (``alive`` = the line's output divided
       by 16); logic bench checks the watchdog and that the tap never leaves
       0..31; d_cosim smoke deck; the start-up bench (``lock.tcl -mode
       startup``: the whole core with the logic from a supply ramp and from
       an operating point forced to every select 0 and every select 1).
     - Logic bench: watchdog preset and new search checked (0 failures);
       smoke deck through ngspice: watchdog fires two updates after ``alive``
       stops (design-time run 2026-12-20 23:17). Start-up bench at ss and ff,
       800 MHz (design-time runs 2026-12-21 16:57-17:34, integration notes,
       section 21): in all six runs the register holds tap 1 / fine 32 and
       the line runs 0.16-0.32 clk_lgc after the supply reaches 90 % (or
       after the forced operating point), before the first clk_lgc edge;
       one select high at the end. A dead state after the boot preset
       (starts ``dead`` and ``stuck``: the tap latches forced to q = qb,
       every select 0, once the logic has armed its watchdog; design-time
       runs 2026-12-22 00:30-00:58, ss, tt, ff, 800 MHz, integration notes,
       section 21): a short kill recovers alone (the tap latches are
       rewritten every ref_rx low phase); held dead, the watchdog presets
       the register and the line runs again 5 clk_lgc edges after the kill
       at tt and ff, 6 at ss, where the alive divider's dynamic nodes leaked
       on the stopped line (110 °C) and faked one alive change. Fixed by
       keepers in div8's toggle stages (commit 2c794c9; div8 notes): 4 / 5
       / 5 edges at ss / tt / ff, no alive change while the line is dead
       (runs 2026-12-22 01:10-01:23). A watchdog fire while tracking and
       500 MHz are not run (pending DR3).
   * - DR4 a ±100 mV 6-bit trim DAC cannot cover the offset
     - Detector trim bench (``detector_trim.tcl``): 8-step trim with
       ±45 mV forced comparator offset and +20 ps path skew.
     - Before the detector's input buffers: tt (codes 57, 96) and ss (code
       98) off both rails, within 0.25 ps of the nominal residual; ff with
       +45 mV railed at 0, 3.0 ps left (design-time runs 2026-12-20 23:13 to
       2026-12-21 00:14). With the buffers, +-45 mV and +20 ps at every
       corner: codes 111 / 149 tt, 133 / 173 ss, 58 / 94 ff, off both rails;
       residuals -0.125 to -0.625 ps, within 0.25 ps of the nominal case
       (design-time runs of ``detector_trim.tcl``, 2026-12-21 12:50-13:06;
       detector notes). With the lvt pull-up of RV7's second attempt, at ff
       (the corner nearest the rail): codes 140 nominal, 64 / 100 with +45 /
       -45 mV, residuals -0.125 ps (design-time run 2026-12-21 18:17-18:40).
       Met on the block bench.
   * - DR5 trim cannot see the edge-rate difference
     - Detector trim bench: offset after trim against ``ref_in``'s edge (30,
       60, 120, 200 ps) and the spine end's (45, 60, 75 ps); spine end's
       edge held at 60 ± 15 ps by the spine replica.
     - After trim the offset moves -6.0 ps (30 ps edge), +17.3 (120 ps),
       +41.4 (200 ps) at tt: 0.2-0.3 ps a ps, the sampler input's
       sensitivity; the spine end's edge moves it +3.5 / -3.8 ps (45 / 75 ps).
       Spine end's edges 58.3-58.7 tt, 73.8-74.2 ss, 45.9-46.5 ff (outbuf and
       spine bench, 2026-12-20 23:11). With the detector's input buffers
       (RV5) the offset left after trim in the core follows the spine end's
       edge at about 0.17 ps a ps; the spine end's edge in the core is 61.3
       tt, 73.2 ss, 49.8 ff ps (``core_zero.tcl``, 2026-12-21 06:36-06:45).
       Open (pending DR5).
   * - DR6 the monitor's calibration is biased by the trim
     - Phase splitter on each mux leg; ``pol`` trims each edge; detector
       bench compares each trim with its lock.
     - Rising trim within 0.24 ps and falling trim within 1.32 ps of the
       matching lock at tt, ss, ff (``detector_split.sp``, 2026-12-20
       23:03-23:09). After the detector's input buffers (RV5, detector notes
       failure 14) the rising trim stays within 0.15 ps, but the falling trim
       is -3.37 ps off the falling lock at ss and +7.67 ps at ff
       (``detector_split.sp``, 2026-12-21 06:29-06:33; detector notes,
       failure 15). With the falling trim's extra pull-up as an lvt device
       (detector notes, failures 15-17): -3.02 tt, -1.87 ss, +2.93 ff ps
       (``detector_split.sp``, 2026-12-21 17:55-17:59), the rising trim within
       0.32 ps: open (pending RV7). The monitor bench is release 3
       (pending ``monitor``).
   * - DR7 a monitor bench without the loop cannot measure the monitor
     - The monitor bench, whole loop (release 3); the logic's monitor
       sequence is built.
     - Logic bench: the monitor sequence runs while locked (85 updates on the
       800 MHz test plant); the whole-loop bench is not built (pending
       ``monitor``).
   * - DR8 the fixed delay at ss nearly fills an 800 MHz period
     - Line bench prints ``tau0_ns`` at every corner; lock bench prints
       ``periods_in_line``.
     - Entry-selected coarse line: tap 0 is 233 ps tt, 290 ps ss (budget 200
       at ss); tau0 0.765 ns at tt (line bench, design-time run 2026-12-21
       00:08), 0.974 ns at ss (model bench, 2026-12-20 23:24), within 1.0 ns.
       ``periods_in_line`` of every lock run: CI run. The agreement bench at
       ss with the +40 ps step (design-time run 2026-12-21 11:41, tau0 1.017
       ns with the core's loads): N = 1, tap 1, the loop resettled in 8
       updates stepping down fine 19 -> 9 without a carry or a rail. On the
       cells of commit ebd05d9 (tau0 1.035 ns at ss with the pulse
       generator's cell on the fine line's output; design-time agreement
       runs 2026-12-21 23:09): N = 1, the loop resettled in 9 updates at
       ss; model less transistors +11.1 % ss, 0.0 % tt, +7.1 % ff with the
       model's line path on the core's own loads (attempt 3; model notes,
       failure 12); on the final cells (commit 7a56a74, 2026-12-22 02:14)
       the loop resettled in 8 at ss and the row read +25.0 / +9.1 / +7.1
       %: not met at ss, not in CI (pending ``model_agreement``). tau0 at
       ss is above the 1.0 ns target (pending DR8).

Cases from the second reading of the plan
=========================================

.. list-table::
   :header-rows: 1
   :widths: 18 36 46

   * - Case
     - Test or run
     - Result so far
   * - 1 a downward carry moves the clock early by a step for an update
     - Logic: a carry is one load of tap and fine (no make state); logic
       bench checks both carries; carry bench on transistors.
     - Fixed in the logic (logic bench, 0 failures, RTL and netlist). Carry
       bench on transistors: see case 2.
   * - 2 a tap change at a fixed delay after an edge can cut a pulse
     - Code register: tap loaded while the received reference is low (every
       entry gate then outputs 1), fine loaded after the falling clock edge
       leaves the fine line; carry bench at 500, 560, 640, 720, 800 MHz,
       every corner (the project's row ``carry``).
     - First cut at 800 MHz (design-time runs 2026-12-20 23:47 to 2026-12-21
       00:01): no pulse cut or added at tt, ss, ff; high time 51.1-51.8 % tt,
       50.1-50.9 % ff, but 40.9 % once at ss, where the tap decoder settled
       149 ps after the received reference rose; first-edge errors 1.25-3.4
       LSB. Part 3 (tap latches on the received reference's low phase,
       pulsed fine latches; 2026-12-21 00:24-01:12): failures 1/1/3/4 at ss
       560-800 MHz, 1 at tt 720 and 800. Part 4 (both tap polarities into a
       two-level tapdec, a clocked-inverter fine latch; commit 9f01211,
       design-time carry bench runs 2026-12-21 12:00-13:20): no pulse cut or
       added; failures 0 at ss 560 and tt 720 (and tt 800 on the cells
       just before the last driver width), 1 at ss 640 and 720, 3 at ss 800
       (first edges after fine loads, up to 3.7 LSB; high time 50.7-52.4 %).
       The fine line's own bit drivers (136-187 ps at ss) were what was
       left. Part 5 (fb one inverter from each fine pin and ft two, p from
       its own NAND, wider latch stacks; commit 2667c62; register notes):
       every bank line settled 223-284 ps after the fine line's output edge
       at ss (397 before); carry bench at 500, 560, 640, 720 and 800 MHz at
       ss, tt and ff (design-time runs 2026-12-21 18:05-19:00): 0 failures
       in all fifteen, no pulse cut or added, high time 50.40-53.19 %, worst
       edge 0.971 LSB (ff 500 MHz). Met at design time; the bench is not in
       CI for its cost (row ``carry`` pending, RV2); the planted fault
       ``carry_single_load`` on a copy: 3 failures (tt 800 MHz, 19:01-19:10).
   * - 3 coarse steps between the rising and falling locks cannot be measured
     - Coarse-line mismatch run (30 samples); the monitor's scale takes the
       mean of the measured steps (release 3 bench).
     - Step spread without mismatch: -0.12…+0.42 % tt, -0.14…+1.29 % ss,
       -0.20…+0.22 % ff (coarse line taps deck, 2026-12-20 23:22-23:31).
       With mismatch (``coarse_line_mismatch.sp`` at tt, design-time run
       2026-12-21 16:55-19:14, ended by the out-of-memory killer after 21 of
       30 samples): deviation sigma 2.68 %, extremes -7.99 / +8.57 % over
       651 steps, against ±3 %: the case holds, and the steps the monitor
       cannot measure are not within ±3 % of the measured ones. The
       monitor's per-step scale is not built (pending ``review2_case3``,
       ``coarse_line_budget``).
   * - 4 ``lock`` high while the monitor holds the clock half a period off
     - Logic: ``lock`` low from the monitor's start until relocked with the
       rising trim; logic bench check.
     - Fixed: logic bench checks ``lock`` low through the monitor sequence
       and until the rising relock (0 failures, RTL and netlist).
   * - 5 trim only at start-up lets the static error drift
     - Logic: re-trim every 256 updates while locked, codes and ``lock``
       held; logic bench check. Detector trim bench: trim at -40 °C, read at
       110 °C, and back.
     - Re-trim built and checked (logic bench, 0 failures). The drift it
       answers is real: -15.6 ps after warming and +15.1 ps after cooling at
       tt, about 0.1 ps/°C (detector trim bench, 2026-12-21). A whole-loop run
       across temperature is not built.

Review of release 1
===================

.. list-table::
   :header-rows: 1
   :widths: 18 36 46

   * - Finding
     - Test or run
     - Result so far
   * - RV1 the loop locks a period late at ss
     - Entry-selected coarse line; line bench ``tau0_ns``; lock bench
       ``periods_in_line`` = 1.
     - tau0 0.985 ns at ss (line bench, design-time run 2026-12-21 02:33):
       N = 1 at 800 MHz; ``periods_in_line`` = 1 in the ss, 500 MHz lock run
       (CI test run of commit 7cd6485).
   * - RV2 simulation cost leaves no room
     - Cost measured in the benches notes, "Cost of a whole-loop update"
       and "The 200-step grid and device bypass after the operating point";
       each run's seconds in the README.
     - Release-1 loop 73 s an update at tt, 800 MHz; release-2 loop 64 s
       (design-time run 2026-12-21 00:39). The 200-step grid of a
       breakpoint source cost 6.3 times the points and kept every 800 MHz
       run from ending in CI; replaced by a maximum step of T/200 (1.13
       times) and device bypass after the operating point (0.8 times): 67 s
       an update at tt 800 (design-time, 2026-12-21 05:53), 74-104 s under
       CI load (CI test run of commit 74bc937); 73.7-100.8 s in the CI test
       run of commit 36b24b4 (2026-12-21 13:30: ``make test`` 6013 s, with a
       design-time run beside it for 52 minutes; benches notes). Those were
       wall seconds on an oversubscribed machine: the same tt, 800 MHz deck
       costs 24.0 s of CPU an update (lock bench's ``cpu_seconds``,
       design-time run 2026-12-21 23:48; profile in the benches notes,
       "Cost profile of the whole loop": the T/200 step sets the points,
       the devices evaluated set the cost a point). The per-update budget
       is met there; the whole sign-off run with the carry, 31/32 and
       agreement benches is not (CI's run of commit ebd05d9 took 87
       minutes without them; pending RV2).
   * - RV3 the fine line remembers its last code
     - Fine line load bench (first edge after a load, drift over an update).
     - Drift at most 0.07 ps at every corner; first edge within 1 ps where
       the register gives its lead at 800 MHz, except 31 -> 32 at ss
       (-0.14 to -1.6 ps between the two runs bracketing its lead) (fine line
       notes, last section). Since the part-5 bit drivers (one stage to fb):
       0 -> 63 at ss +4.5 ps with 165 ps of lead (-0.45 before; fine line
       load bench, 2026-12-21), a load the logic does not make in operation
       (pending RV3).
   * - RV4 fine bits 3-5 reach the line late
     - Register block bench; fine line bits' input capacitance.
     - Equal 3.2 fF on all six bits; skew at the pins within 0.7 ps; inside
       the fine line the bit drivers take 52-140 ps to the banks (pending).
       Part 5 (fb one inverter from each pin, ft two; p from its own NAND):
       equal 9.7 fF inputs, skew at the pins within 0.5 ps; at ss every line
       settled 171-284 ps after the fine line's output edge through the
       register (242-397 before), bits 0-4 by 257 ps, bit 5 by 284 ps;
       not within 20 ps of each other (pending).
   * - RV5 the ss lock runs proved no acquisition
     - Trim before release; ``start_error_ps`` from the settle point too;
       the probe with the core's own loads; the detector's zero in trim and
       lock mode compared in the core (``benches/blocks/core_zero.tcl``).
     - CI test run of commit 7cd6485: the loop settled 14-22 ps early at 500
       MHz next to its preset, and at ff the trim railed. Causes found: the
       detector's passive sampler-clock input timed the spine end's edge
       13 ps later than ref_in's (detector notes, failure 14; fixed by input
       buffers), and the probe lacked the detector's load on the receiver
       (probe notes; fixed). CI test run of commit 74bc937 (2026-12-21
       06:49): every corner locked at 500 and 800 MHz after the trim (codes
       120 ss, 96 tt, 40-44 ff), static error -3.8 to +0.9 ps; start error
       36.1-37.6 ps at tt and ff, 26.6 and 29.95 ps at ss (preset on the
       early side, where the probe's and the static error's few ps ate into
       it); the preset moved to the late side: sign-off run of commit ebf0f59
       (2026-12-21 07:52): start error 39.8-46.1 ps, static error -2.7 to
       +1.8 ps, DJ 7.3-13.1 ps at 800 MHz (README results). After the
       register's part 5 the probe needed the pulse generator's cell on the
       fine line's output (a lumped 14 fF gave start errors 18.7-20.5 ps in
       the CI test run of commit 58a3730; probe notes, failure 3); with the
       cell and a 42 ps preset (commit 523ae82, design-time lock runs
       2026-12-21 20:20 onward): start errors 36.5-40.2 ps, static error
       -1.46 to +1.09 ps, N = 1 (README).
   * - RV6 the receiver's slew sensitivity
     - Spine end's edge within 60 ± 15 ps at every corner.
     - Met with 0.8-1.5 ps to spare (outbuf and spine bench, 2026-12-20
       23:11); the sensitivity after trim is the sampler's, 0.2-0.3 ps a ps
       (DR5 above).
   * - RV7 the falling trim sees the path 42 ps later than a falling lock
     - Phase splitter on each leg; detector split deck.
     - Within 0.41 tt, 1.32 ss, 0.22 ff ps with the splitters; after the
       input buffers -3.37 ps ss and +7.67 ps ff; with the lvt pull-up in the
       falling trim's extra stage -3.02 tt, -1.87 ss, +2.93 ff (DR6 above;
       pending RV7).
   * - RV8 the fine line's rising and falling spans differ
     - Fine line delay deck.
     - Second cut (W = 0.84 unit caps, for the span): -4.4 tt, -15.9 ss,
       -6.6 ff ps against 5 (design-time runs 2026-12-21 00:33); the first
       cut held 3.3 ps with too little span. With the output pfet widened for
       the duty (release 4, fine line notes, failure 13) the deck reads
       -7.41 tt, -20.31 ss, -8.79 ff ps (design-time runs 2026-12-23
       09:04-09:45); in the path with its real loads the duty moves by about
       0.03 % a code at ss (duty notes). Open (pending).
   * - RV9 case 2 held
     - As case 2.
     - As case 2.
   * - RV10 DJ read at 50 steps a cycle
     - Lock bench: a maximum step of T/200 over the whole run (the largest
       step over the window is checked and printed, ``step_max_ps``), every
       spine-end edge of the window read.
     - The first grid (a breakpoint source every T/200 over 18 updates) cost
       6.3 times the points and kept the 800 MHz runs from ending in CI; the
       maximum step costs 1.13 times at 800 MHz (benches notes). Figures in
       the README's results.
   * - RV11 the slew term decides the static-error margin
     - As RV6 and DR5.
     - As DR5.
   * - RV12 a carry while locked stretched eight pulses
     - One-hot tap change with the fine jump in the same update; carry bench
       reads every pulse.
     - No make state (logic and register); pulse widths as case 2: every
       high time within 50.40-53.19 % through both carries at every corner
       and frequency (carry bench, 2026-12-21 18:05-19:00).
   * - RV13 the simulation budgets did not add up
     - 5-bit tap code decoded at the line; devices counted
       (``tools/device_count.py``); budgets from counts.
     - Register 359 devices for 11 codes (release 1: 876 for 38); whole
       core 1508 devices (1739). Since the detector's input buffers and the
       register's part 4 (commit 9f01211): register with its strobe
       retiming 375, tapdec 192, detector 150, whole core 1530
       (``tools/device_count.py``, 2026-12-21). Budget not met (RV2).
   * - RV14 the monitor's budget left out its zero and the ramp's curvature
     - The monitor bench (release 3); G as the chord toward V0 in the logic.
     - Logic built (stepping toward V0); bench not built (pending
       ``monitor``).
   * - RV15 stepping away from the zero overran dac8 at ff
     - Logic steps the fine code toward V0; monitor bench at ff (release 3).
     - Logic built and checked on the test plant; bench not built.
   * - RV16 ``make lock`` fails DJ and fails on a fresh machine
     - Project row ``dj_31_32`` (trim-code offset places the limit cycle at
       31/32); ``make lock`` and ``make test`` install the Python packages.
     - ``benches/lock.tcl -mode 3132`` (not in CI: three more whole-loop
       runs), 800 MHz, the circuits of commit a38aa18, design-time runs
       2026-12-21 11:42-12:47 (the first form's gain deck measured K = 0:
       integration notes, section 19): codes 30-33 ss, 30-32 tt and ff,
       across 31/32 in each; DJ 29.0 ps at ss (not met: the first edge
       after each 32 -> 31 load 25.6 ps late of its settled delay), 9.36 ps
       tt and 7.35 ps ff (met). On the register and tapdec of commit 9f01211
       (ss, 2026-12-21 13:27-14:22): 16.72 ps, not met; the 32 -> 31 load's
       first edge 12.6 ps late (was 25.6): bit 5 falls one inverter after
       bits 0-4 rise. On the register's part 5 (cells of commit ebd05d9,
       2026-12-21 23:34-2026-12-22 00:30, the window's edges of commit
       3d62723, the offset aimed by hand): DJ 12.31 ps ss (codes 31-34),
       6.30 tt, 4.97 ff (30-32), each across 31/32, the first edge after
       every load within 0.2 ps of its code's settled skew; on the final
       cells (commit 7a56a74, 2026-12-22 02:14): 12.26, 8.74, 4.83 ps. Met
       at every corner at design time; not in CI (pending ``dj_31_32``;
       integration notes, section 22). The lock window's edges were timed from the
       logic's edge, three edges before the register loads: the 31/32 run
       at ss read 17.18 ps from three edges of a code outside the window;
       fixed (benches notes, "The lock window's edges"). ``make pydeps``
       installs NumPy, SciPy and Matplotlib when missing.
   * - RV17 a slower reference edge moves the lock
     - Detector trim bench with ``ref_in`` edges 30-200 ps.
     - As DR5: the static error holds 8 ps for edges of about 25-90 ps.
   * - RV18 design-time figures from other models than sign-off's
     - ``spice/init/.spiceinit`` (signoff's lines) for every design-time run
       (``benches/lib/corners.tcl`` sets it).
     - Every design-time figure of release 2 comes from runs with it.

Review of release 2
===================

The review of release 2 read the landed logic, netlists, benches and the CI
run of commit 26dd176. Each row names its test or run and what release 3
has shown so far; what stays open is in ``signoff/pending`` under the
finding's name.

.. list-table::
   :header-rows: 1
   :widths: 18 36 46

   * - Finding
     - Test or run
     - Result so far
   * - RV19 the monitor's gain points clamp silently
     - Gain points sized from V - V0, carried into the next tap, a search
       that ends on 0 or 255 flagged; logic-bench plants locked at fine 10
       and 60 with an 8-bit rail; the monitor bench at ss and ff.
     - Not built (pending ``RV19``).
   * - RV20 one C scales every crossed step, from the skewed code
     - The scale from every measurable step, the distance from the rising
       zero, calibrated at start-up; the monitor bench at every corner and a
       logic-bench plant with the skew applied and Gaussian steps.
     - Not built (pending ``RV20``, ``review2_case3``).
   * - RV21 C is not measured where its zeros leave the fine range
     - C for any zero position and any C up to 50, a failed measurement
       flagged with the last good C kept; logic-bench plants with C 28-50,
       every zero position, trim codes near both rails; a start-up from
       reset on transistors at ff 500 MHz and ss 800 MHz.
     - Built: C is taken at an anchor on SA1's threshold for both steps
       beside the lock tap; the logic bench (commit a294b36, 2026-12-22
       19:21) runs 533 C cases, 58 flagged exactly where no dac8 code
       reaches the step. The start-up from reset with no preset codes or C
       at ss, 800 MHz measured C 37 and 37 against the probe's 37.62 and
       38.00 and locked (18:54-19:48, 3161 s of CPU). At ff, 500 MHz
       (2026-12-23 01:26-02:19, commit 176ba97, extracted core, 3168 s of
       CPU) it measured C 35 and 35 against the probe's 35.57 and 35.50,
       tracked 30/31 with alternating signs and raised ``lock`` at edge
       89 (logic notes, "Start-up on transistors").
   * - RV22 a carry uses the C of another step
     - Each step beside the lock tap measured, corrected after a carry;
       logic-bench plant with Gaussian 2.68 % steps, first edge after every
       carry within 2 LSB.
     - Part met: a window of four measured steps each side of the tap
       that shifts with every carry (commit 3bdc2e9); on the logic bench
       (2026-12-23 00:23) the 20 crossings of measured or corrected steps
       land within 1.09 LSB, and the first crossing of a step that dac8
       cannot reach lands up to 3.12 LSB off in 12 cases. Four attempts
       are recorded in the logic notes; out of reach on this hardware,
       because the line gives no look at a new tap before the crossing
       (pending ``RV22``).
   * - RV23 every bench drives ``ref_in`` from an ideal source
     - A real-edged driver through a source impedance, 60 ps 10-90 % at the
       port, in every bench.
     - Built: ``spice/refdrv.sp`` in every bench, 60.1/59.1 ps at tt,
       68.7/71.8 ss, 53.1/49.2 ff (refdrv_edge deck, 2026-12-22 18:20); the
       probe at tt moved by 0.5 ps. The model bench's ISF kicks and its
       detector deck's skew axis are not yet read at the port (pending
       ``RV23``).
   * - RV24 the pending list omits parts of the specification
     - The crossings runs, the circuit fault that moves a model row and the
       layout fault listed until built.
     - Listed in ``signoff/pending`` (``crossings``, ``model_row_fault``).
       The layout fault is built: ``layout_hold_open`` is caught by LVS in
       the detector core's configuration (CI test run of commit 5f0f09e).
   * - RV25 the model's start-up is not the logic's
     - ``lock_time`` from the RTL's own sequence around the model; the model
       bench prints updates by state; ``rj`` with its dither split shown.
     - Not built (pending ``RV25``).
   * - RV26 agreement, carry and 31/32 outside CI
     - The agreement bench started from the loop's own codes and sign
       history; carry at 500 and 800 MHz and ``dj_31_32`` at ss in CI.
     - Not built: the three benches run at design time only (pending
       ``model_agreement``, ``carry``, ``dj_31_32``).
   * - RV27 the limit cycle spans 3 codes and no run shows ``lock`` at ss
     - A detector block run with the skew stepped both ways to find the
       memory; each lock run until the logic's ``lock`` rises, with the
       project's rows ``lock_flag`` and ``limit_cycle`` on it.
     - The detector_memory block deck found SA1 holding its last decision,
       first on the schematic (detector notes, failure 18: a NOR latch
       behind inverters, a precharge equaliser, a wider tail and pair),
       then on the extracted core at ss (failure 23: x and y not back at
       VDD; failure 24: decisions within about 6 mV of the threshold not
       latched, a dead band of 5 ps at ss, 800 MHz, brought to about 3 ps
       by a wider sampler-clock driver, design-time runs 2026-12-23
       01:56-02:33). In the CI test run of commit 5f0f09e the logic's
       ``lock`` rose in all six lock runs (``lock_flag``), and five show
       2 codes with the sign alternating every update, dj 2.201-4.837 ps.
       At ff, 500 MHz the cycle takes 3 codes (dj 5.475 ps, ``lock`` at
       update 47): code 31 sits within about 0.1 ps of the flip and reads
       either way (pending ``harnix:spec:limit_cycle``, ``RV27``).
   * - RV28 a 120 ps reference edge breaks the static error at ss
     - Halve the receiver's slew sensitivity, or state the edge range in
       the datasheet with the run.
     - Open (pending ``DR5``, ``RV28``).
   * - RV29 no case where calibration cannot succeed
     - A STATUS flag for a railed trim; logic-bench cases for a railed
       trim, an unmeasurable C and a search with no rising edge.
     - Built: STATUS bit 8 ``trim_railed`` beside ``c_unmeasured`` and
       ``search_fail``, each with its logic-bench case on RTL and netlist
       (commit a294b36).
   * - RV30 the benches' measurements have no tests
     - Short tests of every measurement in ``tests/``, inputs in
       ``tests/cases/``, run by ``make test``.
     - Built: ``make benchtests``, first in ``make test``, checks the wave
       library, the line bench, the lock bench's analysis and the model
       bench's own functions on synthetic runs with answers worked out by
       hand, runs that must fail among them (117 checks, 6 s, commit
       9788674). Its finds are in ``signoff/pending`` (``RV30``).
   * - RV31 the duty row has little room left
     - Centre the duty (fine line and buffer spans); the duty bench,
       nominal and 30 samples.
     - Built and met on the schematic: ``benches/duty.tcl`` with the fine
       line's output pfet 3.3 -> 4.0 um (commit ded5fd4; it read 52.87 ss,
       51.45 tt, 50.55 ff % before): 51.277 ss, 50.069 tt, 49.023 ff %, and
       48.87-51.51 % for the mean +- 3 sigma of 30 samples at tt (``signoff
       sim``, 2026-12-23 09:19-09:43; duty notes).
