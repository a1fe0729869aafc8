===========================
Harnix design review record
===========================

This record lists every finding of the Harnix design review (the plan's DR1
to DR8, cases 1 to 5 of its second reading and RV1 to RV40 from the reviews
of releases 1, 2 and 3), each with its failing case, its severity, the fix or
the reason for none, the test or run that covers it and its state. The states
are those of the CI test run of commit e4e2e49 (2026-12-23 03:25-04:19,
SIGNOFF OPEN) and of the dated design-time runs in the notes. Where a row's
runs are too long for the table, the row names the section of
``doc/notes/review_results.md`` in which you find them.

Severity is judged by the effect of the failing case on a binding row of the
specification: a high case breaks the row or stops the loop, a medium case
takes the row's margin or breaks only a project row or a block budget, and a
low case leaves every binding row as it is.

A state is met, part met, open (fix not made or not yet effective) or not
built (the test or run does not exist yet). What is not met stands in
``signoff/pending`` with its best figure and reason.

Design review of the plan
=========================

.. list-table::
   :header-rows: 1
   :widths: 22 8 24 20 26

   * - Finding
     - Severity
     - Fix or reason for none
     - Test or run
     - State
   * - DR1: a sign retimed one update late makes a 3-code cycle (DJ 18.5 ps
       at ss)
     - high
     - Zero whole updates of latency, lock judged on the code spread
     - Logic bench with a plant at latency 0 and 1, lock bench
       ``sign_run_max`` and ``code_pp``
     - Part met: 1 code pk-pk at latency 0 on the logic bench, 2 codes at
       five CI lock points and 3 at ff, 500 MHz (see RV27). Results: "DR1:
       latency and the limit cycle"
   * - DR2: a capture across fine 31/32 mixes the bits into 0 or 63 for a
       period
     - high
     - Tap loaded while ``ref_rx`` is low, fine after the falling edge leaves
       the fine line, fine bits from identical flops
     - Register block bench, carry bench, ``lock.tcl -mode 3132`` (row
       ``dj_31_32``)
     - Part met: ``dj_31_32`` met at design time, not in CI (RV16). The run
       with the coarse preset slid over 8 taps is not built. Results: "DR2:
       the code register's load windows"
   * - DR3: power-up with every select 0 or 1 leaves the line and its
       register dead
     - high
     - Asynchronous preset (tap 1, fine 32) from reset and from the line
       watchdog, div8 clocked from ``rx``
     - Logic bench, d_cosim smoke deck, start-up bench (``lock.tcl -mode
       startup``)
     - Part met: boot preset at ss and ff, and held dead the line restarts 4 /
       5 / 5 clk_lgc edges after the kill at ss / tt / ff (2026-12-22). A
       watchdog fire while tracking and 500 MHz are not run. Results: "DR3:
       start-up and the line watchdog"
   * - DR4: at ff a ±100 mV trim DAC rails and leaves about 8 ps
     - high
     - Two 8-bit res_high_po DACs at VDD/2 ± 300 mV
     - ``detector_trim.tcl`` with ±45 mV of offset and +20 ps of skew
     - Part met: no case rails on the extracted core (commit 176ba97), offsets
       after trim -0.38 to -1.63 ps, the ss code 5 from the top rail in the
       block deck. Results: "DR4: the trim range"
   * - DR5: the trim sees ``ref_in``'s edge, not the spine end's slower one
     - medium
     - Spine end's edge held at 60 ± 15 ps, and the edge range is to be
       stated in the datasheet
     - Detector trim bench with edges of 30-200 ps, ``core_zero.tcl``
     - Open: 0.2-0.3 ps per ps of ``ref_in``'s edge and about 0.17 per ps of
       the spine end's, so the 8 ps row holds for edges of about 25-90 ps.
       Results: "DR5: edge rates after trim"
   * - DR6: one rising trim for both locks biases the monitor's scale by
       about 14 %
     - high
     - ``pol`` trims each edge, a phase splitter on each mux leg
     - ``detector_split.sp``, monitor bench
     - Open: falling trim less falling lock -2.03 / +0.57 / +0.52 ps at tt
       / ss / ff against 2 (detector failure 25, 2026-12-24). Monitor bench
       not built. Results: "DR6: the falling trim"
   * - DR7: without the loop the monitor's scale would be set by the bench,
       not measured
     - high
     - The monitor bench is the whole transistor loop with the logic's
       monitor sequence
     - Monitor bench at every corner (row ``monitor``)
     - Not built: the logic's sequence runs while locked (85 updates on the
       800 MHz test plant)
   * - DR8: at ss the fixed delay nearly fills a period (no down-range, or
       N = 2)
     - high
     - Per-block ss budgets for tau0 ≤ 1.0 ns, entry-selected coarse line. A
       small inverter before the register's pulse generator is not made
     - Line bench ``tau0_ns``, lock bench ``periods_in_line``, agreement
       bench at ss with +40 ps
     - Part met: N = 1 in all six CI lock runs, tau0 1.035 ns at ss with the
       core's loads against 1.0. Results: "DR8: tau0 at ss"

Cases from the second reading of the plan
=========================================

.. list-table::
   :header-rows: 1
   :widths: 22 8 24 20 26

   * - Finding
     - Severity
     - Fix or reason for none
     - Test or run
     - State
   * - Case 1: a downward carry moves the clock a step early for one update
     - medium
     - A carry is one load of tap and fine, with no make state
     - Logic bench (both carries), carry bench
     - Met: logic bench 0 failures (RTL and netlist), carry bench as case 2
   * - Case 2: a tap change at a fixed delay after an edge cuts a pulse at
       some frequencies
     - high
     - Tap loaded while ``ref_rx`` is low, fine after the falling edge leaves
       the fine line
     - Carry bench at 500-800 MHz, every corner (row ``carry``)
     - Met at design time: 0 failures in 15 runs, high time 50.40-53.19 %,
       worst edge 0.971 LSB (commit 2667c62). Not in CI. Results: "Case 2:
       carries on transistors"
   * - Case 3: some coarse steps between the rising and falling locks cannot
       be measured
     - medium
     - The mean of the measured steps for the others, assuming ±3 % steps
     - ``coarse_line_mismatch.sp`` (30 samples), monitor bench
     - Not built, and the premise fails: sigma 2.68 %, extremes -7.99 /
       +8.57 % (21 samples at tt). Results: "Case 3: coarse step spread under
       mismatch"
   * - Case 4: ``lock`` reads high while the monitor holds the clock half a
       period off
     - high
     - ``lock`` low from the monitor's start until relocked on the rising trim
     - Logic bench
     - Met: 0 failures, RTL and netlist
   * - Case 5: a trim at start-up only lets the static error drift with
       temperature
     - high
     - Re-trim every 256 updates while locked, codes and ``lock`` held
     - Logic bench, detector trim bench trimmed at -40 °C and read at
       110 °C and back
     - Part met: re-trim checked on the logic bench. The drift is -15.6 /
       +15.1 ps at tt (detector trim bench, 2026-12-21), and no whole-loop run
       across temperature exists (see RV40)

Review of release 1
===================

.. list-table::
   :header-rows: 1
   :widths: 22 8 24 20 26

   * - Finding
     - Severity
     - Fix or reason for none
     - Test or run
     - State
   * - RV1: tau0 of 1.269 ns at ss, so the loop locks a period late
     - high
     - Entry-selected coarse line, tap 0 ≤ 200 ps at ss
     - Line bench ``tau0_ns``, ``periods_in_line`` in every lock run
     - Met: ``periods_in_line`` 1 in all six CI lock runs (tau0 at ss under
       DR8)
   * - RV2: lock runs of 55-90 core-minutes leave CI no room for the other
       benches
     - medium
     - Cost as a design quantity: T/200 maximum step, device bypass after the
       operating point, an update ≤ 25 s
     - Each run's seconds in the README, benches notes
     - Part met: 21.0 s of CPU an update at ss, 800 MHz, CI 54 minutes on 8
       cores. Carry, 31/32 and agreement benches stay outside CI. Results:
       "RV2: simulation cost"
   * - RV3: the fine line's first edge after a 31/32 load is 23 ps late
     - high
     - No slowly settling internal node, loads in the quiet window
     - Fine line load bench (first edge within 1 ps, drift ≤ 0.5 ps)
     - Part met: drift ≤ 0.07 ps, first edge within 1 ps except 31 -> 32
       (-0.14 to -1.6 ps) and 0 -> 63 (+4.5 ps) at ss. Results: "RV3: the fine
       line's first edge after a load"
   * - RV4: fine bits 3-5 reach the line 0.5 ns after bits 0-2
     - high
     - Equal bit drivers, all six within 20 ps
     - Register block bench, carry bench, ``dj_31_32``
     - Part met: within 0.5 ps at the pins, 171-284 ps at the banks at ss.
       Carry and ``dj_31_32`` met at design time. Results: "RV4: the fine
       bits' spread"
   * - RV5: the untrimmed zero sat next to the preset, so the ss runs proved
       no acquisition
     - high
     - Trim before release, ``start_error_ps`` also from the settle point,
       probe with the core's loads
     - Lock bench at every corner, ``core_zero.tcl``
     - Met: start error 37.27-41.79 ps, static error -1.779 to +0.276 ps (CI
       e4e2e49). Results: "RV5: acquisition at ss"
   * - RV6: the receiver moves 0.13-0.17 ps per ps of input edge, unseen by
       the trim
     - medium
     - Spine end's edge within 60 ± 15 ps at every corner, ``ref_in``'s edge
       a datasheet input
     - Outbuf and spine bench, ``core_zero.tcl``
     - Part met: spine end's edge 61.3 / 73.2 / 49.8 ps at tt / ss / ff in
       the core. The sensitivity stays (DR5)
   * - RV7: the falling trim sees the path 42 ps later than a falling lock
     - high
     - Phase splitter on each leg, lvt pull-up in the falling trim's extra
       stage. The cause left is that extra stage, whose delay scales over the
       corners unlike the others
     - ``detector_split.sp``, within 2 ps at every corner
     - Open: -2.03 / +0.57 / +0.52 ps at tt / ss / ff with the wider
       mode-specific path of detector failure 25 (2026-12-24); -9.86 /
       -7.11 / -2.87 before. Results: "DR6: the falling trim"
   * - RV8: the fine line's rise and fall spans differ by 20-28 ps (2.2 % of
       duty)
     - medium
     - Balance the second stage
     - Fine line delay deck, duty bench (nominal and 30 samples)
     - Open: -7.41 / -20.31 / -8.79 ps at tt / ss / ff against 5 since the
       fine line's output pfet was widened for the duty (fine line notes,
       failure 13; -4.4 / -15.9 / -6.6 before). The duty row it guards is met
       (RV31)
   * - RV9: case 2 still held (a load at a fixed 0.58-0.89 ns after the edge)
     - high
     - As case 2
     - As case 2
     - Met at design time, as case 2
   * - RV10: DJ read at 50 time steps a cycle instead of 200
     - medium
     - A maximum step of T/200 over the whole run, ``step_max_ps`` printed
     - Lock bench
     - Met: DJ 2.201-5.475 ps in the CI lock runs, the step costing 1.13
       times the edges' own steps at 800 MHz
   * - RV11: at ss a slower spine-end edge adds 3 ps that no trim removes
     - medium
     - As RV6, with the measured LSB in the budget
     - As RV6 and DR5
     - Open, as DR5
   * - RV12: a carry's make state stretched eight pulses to 57-60 % duty
     - high
     - One-hot tap change with the fine jump in the same load
     - Carry bench, every pulse
     - Met at design time: high time 50.40-53.19 % through both carries at
       every corner and frequency. Not in CI
   * - RV13: the simulation budgets did not add up (80,000 points a run)
     - low
     - 5-bit tap code decoded at the line, devices counted
       (``tools/device_count.py``)
     - Device count, budgets from counts
     - Part met: register 375 devices, whole core 1530 (2026-12-21). The run
       time is RV2's
   * - RV14: the monitor's budget leaves out its zero's offset and the
       ramp's curvature (4.9 ps)
     - high
     - Compare with the port skew of the same run, G as the chord toward V0
     - Monitor bench at every corner
     - Not built: the logic steps toward V0
   * - RV15: stepping away from the zero needs about 342 mV of dac8 at ff,
       past 300
     - high
     - Step the fine code toward V0
     - Monitor bench at ff, SA2's threshold codes
     - Not built: the logic is built and checked on the test plant
   * - RV16: ``make lock`` read DJ 33.6 ps across 31/32 and stopped without
       Matplotlib
     - high
     - RV3 and RV4 in the circuit, row ``dj_31_32``, ``make pydeps``
     - ``lock.tcl -mode 3132`` at every corner, 800 MHz
     - Met at design time: 12.26 / 8.74 / 4.83 ps at ss / tt / ff (commit
       7a56a74). Not in CI. Results: "RV16: DJ across fine 31/32"
   * - RV17: a 150 ps reference edge moves the lock by 14 ps
     - medium
     - Offset read against both edges, the edge range stated in the datasheet
     - Detector trim bench with ``ref_in`` at 30-200 ps
     - Open: the 8 ps row holds for edges of about 25-90 ps, and the
       datasheet is not written
   * - RV18: design-time runs used other device models than sign-off
     - medium
     - One ``.spiceinit`` for every run, the same as signoff's
     - ``spice/init/.spiceinit`` through ``benches/lib/corners.tcl``
     - Met: every design-time figure since release 2 comes from runs with it

Review of release 2
===================

.. list-table::
   :header-rows: 1
   :widths: 22 8 24 20 26

   * - Finding
     - Severity
     - Fix or reason for none
     - Test or run
     - State
   * - RV19: the monitor's chord points clamp at fine 0 or 63 unseen (12.5 %
       low at ss)
     - high
     - Step sized from V - V0, carry into the next tap, a railed search
       flagged
     - Logic-bench plants at fine 10 and 60, monitor bench at ss and ff
     - Not built
   * - RV20: one C for every crossed step, from the skewed code (up to
       5.7 ps at ss)
     - high
     - Distance from the rising zero, scale from every measurable step,
       calibrated at start-up
     - Monitor bench at every corner, logic-bench plant with Gaussian steps
     - Not built
   * - RV21: C is not measured once its zeros leave the fine range (30
       against 35)
     - high
     - A measurement for any zero position and C up to 50, a failure flagged
       with the last good C kept
     - Logic-bench plants with C 28-50, start-up from reset on transistors
     - Met: 533 cases, 58 flagged where no dac8 code reaches. C 37/37 at ss,
       800 MHz and 35/35 at ff, 500 MHz near the probe's. Results: "RV21:
       measuring C"
   * - RV22: a carry uses the C of another step (up to about 22 ps at ss)
     - high
     - The C of the crossed step from a window of four each side. An
       unreachable step is out of reach, because the line shows no new tap
       before the crossing
     - Logic-bench plant with Gaussian 2.68 % steps, first edge within 2 LSB
     - Part met: 20 crossings within 1.09 LSB, the first crossing of an
       unreachable step up to 3.12 LSB (2026-12-23 00:23). Results: "RV22:
       the C of the crossed step"
   * - RV23: every bench drove ``ref_in`` from an ideal source
     - medium
     - ``ref_in`` through ``spice/refdrv.sp``, 60 ps 10-90 % at the port
     - refdrv_edge deck, every bench
     - Part met: 60.1/59.1 ps at tt (2026-12-22 18:20). The model bench's
       kicks and skew axis are not read at the port. Results: "RV23: the
       reference driver"
   * - RV24: the pending list left out the crossings, a model-row fault and
       the layout fault
     - low
     - List them until built
     - ``signoff/pending``
     - Met: ``crossings`` and ``model_row_fault`` listed,
       ``layout_hold_open`` caught by LVS (CI 5f0f09e)
   * - RV25: the model times the start-up from the budget, not from the RTL
     - medium
     - ``lock_time`` from the RTL's own sequence, rj's dither split shown
     - Model bench, updates by state
     - Not built
   * - RV26: agreement, carry and 31/32 run at design time only, and the
       agreement misses at ss
     - high
     - Model started from the loop's codes and sign history, the three
       benches in CI
     - ``model.py -agreement``, ``carry.tcl``, ``lock.tcl -mode 3132``
     - Not built: agreement +25.0 / +9.1 / +7.1 % at ss / tt / ff (commit
       7a56a74), carry and ``dj_31_32`` met at design time, outside CI
   * - RV27: a 3-code limit cycle, and no ss run showed the logic's ``lock``
     - high
     - Cut SA1's memory, run each lock run until ``lock`` rises
     - ``detector_memory`` deck, rows ``lock_flag`` and ``limit_cycle``
     - Part met: ``lock`` rose in all six CI runs, 2 codes at five points
       and 3 at ff, 500 MHz (DJ 5.475 ps). Results: "RV27: the limit cycle
       and the logic's lock"
   * - RV28: a 120 ps reference edge gives +8.63 ps of static error at ss
     - medium
     - Halve the receiver's slew sensitivity, or state the edge range in the
       datasheet
     - Lock bench at ss, 800 MHz with a 120 ps edge
     - Open
   * - RV29: no logic-bench case where calibration fails, a railed trim
       unflagged
     - medium
     - STATUS bit ``trim_railed`` beside ``c_unmeasured`` and ``search_fail``
     - Logic-bench cases, RTL and netlist
     - Met: each flag with its case (commit a294b36), 0 failures in CI
   * - RV30: the benches' own measurements had no tests
     - medium
     - Short tests in ``tests/``, run first by ``make test``
     - ``make benchtests``
     - Met: 117 checks in 6 s (commit 9788674). Results: "RV30: bench tests"
   * - RV31: high time 51.1-53.2 % in every carry run leaves little of the
       duty row's ±4 %
     - medium
     - Centre the duty with the fine line's and the buffer's spans (RV8)
     - Duty bench, nominal and 30 samples, every corner
     - Met on the schematic: 51.277 / 50.069 / 49.023 % at ss / tt / ff,
       48.87-51.51 % for the mean ± 3σ of 30 samples at tt, after the fine
       line's output pfet went from 3.3 to 4.0 um (52.87 / 51.45 / 50.55 %
       before; ``signoff sim`` duty, 2026-12-23 09:19-09:43; duty notes)

Review of release 3
===================

.. list-table::
   :header-rows: 1
   :widths: 22 8 24 20 26

   * - Finding
     - Severity
     - Fix or reason for none
     - Test or run
     - State
   * - RV32: the comparators' dead band biases every threshold search (the
       monitor about 4 ps off at ss)
     - high
     - A comparator that latches every decision, or searches that cross the
       flip both ways, and a ±5 mV band in the logic bench's plant
     - ``detector_memory`` on the extracted core at every corner, monitor
       bench
     - Part met: the SA clock's earlier evaluation edge removes the band
       (same flip both ways within 0.5 ps at every corner, detector failure
       25); the first decisions after a 5 ps jump still follow the last
       update over about ±0.6 ps at ss (row ``limit_cycle``, pending)
   * - RV33: a re-trim or monitor start on a carry's update keeps the old
       codes with the new C window
     - medium
     - Defer the re-trim and the monitor's start by one update when the
       update carries
     - Logic-bench cases, RTL and netlist: a carry up and down on the
       re-trim's update and on ``mon_start``'s
     - Met: failures 0 on RTL and netlist; the same cases on the RTL before
       the fix fail 12 + 12 (logic bench, commit d3760e6; logic notes)
   * - RV34: ``sign`` and ``mon_sign`` change every reference period, so
       routed flops can mix fine 31 ± 1 into 62 or 0
     - high
     - Retime both once an update away from the logic's edge, input and
       output delays in the flow's SDC
     - ``sign_q`` window at every ``clk_lgc`` edge, the flow's STA
     - Met for the window: both signs are retimed on the receiver's falling
       edge 5.5 T after the edge that raises ``clk_lgc`` (div8's ``phase5``),
       so they change between 5.29 T after and 2.57 T before each edge in
       the six lock runs (design-time runs 2026-12-23 09:03-11:30,
       integration notes, section 23); the flow's SDC uses 5.2 T and 2.5 T.
       The routed logic misses setup by 0.238 ns at slow (row flow_setup,
       pending)
   * - RV35: the monitor and agreement runs as planned take CI to about
       100 minutes
     - medium
     - Shorter monitor runs worked out before they join CI, longer sweeps as
       recorded make targets
     - Cost per update times updates per run
     - Open: the monitor bench is not built
   * - RV36: ``model_agreement`` is listed out of reach without its fix
       tried
     - high
     - RV26's start from the loop's codes and sign history in
       ``model.py -agreement``, in CI
     - Agreement bench at every corner
     - Open: not built (the model notes' diagnostic of that start reads 0.0
       / +9.1 / 0.0 %)
   * - RV37: a loss of lock during the monitor sets no ``lol`` and no count
     - low
     - Count it, or flag a failed monitor report
     - Logic bench
     - Open: not built
   * - RV38: a garbled waveform file reads as a short one
     - medium
     - ``benches/lib/wave.tcl`` stops with the file and line, and its test
       asserts the error
     - ``tests/wave_test.tcl`` (``make benchtests``)
     - Met: ten garbled tables and a missing file each stop the reader with
       the file and line; 129 bench tests pass (commit 0082041)
   * - RV39: ``make lock`` rewrites a committed plot, and the record was not
       a table
     - low
     - ``make lock`` plots under ``build/plots``, ``make doc-plots`` rewrites
       the committed plot, this table
     - ``make -n lock``, ``make -n doc-plots``
     - Met: both targets checked with ``make -n`` (no lock run)
   * - RV40: at ss, -40 °C, 1.71 V, passives low, 800 MHz the static error
       with the detector's 3σ breaks 8 ps
     - high
     - Planned with the crossings: find the path that moves (``core_zero`` deck at ss hot
       and cold), then make the trim see it or the paths track
     - The crossing's lock run, the detector's mismatch bench at ss
     - Open: static error +4.38 ps against -1.78 at the ss corner (lock run
       of the release 3 review), about 9 ps with the detector's 3σ at ss
       against 8
   * - Static total at ss with the ss sigma: 8.82 ps against 8
     - high
     - SA clock evaluates earlier, so no dead band biases the trim; each
       mode's own path twice as wide
     - Six lock runs, mismatch bench at every corner, goals
       ``static_total_*_ps``
     - Met: 7.644 ps at ss (design time)
