# Review table

Each finding of the design review of the plan ("Harnix — design review of the
plan", DR1 to DR8) and each case of the second review (issue "Cases from a
second review of the plan", cases 1 to 5), with the test or run that answers
it and the result so far. A result names the run that made it.

## Design review of the plan

| finding | test or run | result so far |
|---|---|---|
| DR1 one update of latency gives a 3-LSB limit cycle | lock bench at tt, 800 and 500 MHz: the per-update log `lock_log.csv` (sign, tap, fine, skew), figures `sign_run_max` and `code_pp` over the lock window; logic bench with a behavioural plant at latency 0 and 1 | logic bench (RTL and netlist): latency 0 gives 1 code pk-pk with alternating signs at all 12 targets; latency 1 gives 3 codes in runs of three (printed). Lock bench tt 800 MHz (design-time run, `doc/notes/integration.md`): after the approach the code alternates 30/31 with one sign change every update, apart from a 31-32-31 excursion every 12 updates (section 8 there). Lock bench tt 500 MHz (design-time run 2026-12-20 14:45): the code cycles 33-34-35 with signs in runs of two: the skew at code 34 reads -7.2 ps after a step down and -12.5 ps after a step up (the fine line's settling memory, fine line notes, open problem 2), so the cycle spans 2 codes; ss 500 MHz and ff 800/500 MHz (same session): 1- to 2-code cycles with alternating signs, longest sign run 3 to 5 on the approach |
| DR2 codes captured with no setup window | code register loads once per update on the strobe retimed by two TSPC stages on the coarse line's rising output edge (`spice/harnix_core.sp`); bridge delays 10–20 ps in the lock bench; a run that locks at fine 31/32 | the tt 800 MHz lock run locked at fine 30 to 32 and showed the failure this finding names, in another form: the fine bits 3–5 pass two clock inverters and bits 0–2 do not, so the first edge after each 31↔32 load is 20 ps late (dj 33.5 ps). The CI test run of commit 5581bf9 (2026-12-20 15:59) locked away from 31/32 at every corner (dj 10.5 to 13.6 ps at 800 MHz), so no row shows it now; the carry's skew is still there. Fix planned: equal-delay buffers for all fine bits (pending DR2) |
| DR3 a self-clocked code register can stop its own clock | asynchronous preset of the code register (tap 1, fine 32) from reset (`pre` in the core), div8 clocked from rx; logic bench asserts sel is never empty | every lock run starts from the preset (pre held for the first 2.3 periods); logic bench: sel never empty (0 failures); the watchdog and the supply-ramp start-up bench are not built (pending DR3) |
| DR4 a ±100 mV 6-bit trim DAC cannot cover the offset | `dac8`: 8-bit res_high_po ladder, VDD/2 ± 300 mV, block benches `dac8_dc.sp`, `dac8_step.sp` | second cut (segmented R-2R): 0.600–1.197 V, LSB 2.34 mV, monotonic at tt/ss/ff, settles to 1/2 LSB in 6.0 ns at ss (`doc/notes/dac8.md`); the detector bench with forced offsets and the trim search are release 2 (pending DR4) |
| DR5 trim cannot see the edge-rate difference | `rx` and its replica with a VDD/2-referenced differential first stage; rx block bench, delay against input edge 30–300 ps | the differential stage was built first and measured slower and no less slew-sensitive; rx is two CMOS inverters: 0.13–0.17 ps/ps against 0.03; spine end edge 58/74/47 ps against 60 (`doc/notes/rx.md`, `spine.md`); open (pending DR5) |
| DR6 the monitor's rising/falling calibration is biased by the trim | the monitor (release 2/3): `pol` is in the detector's mux and ramp now; the monitor bench is not built | not built yet (pending `monitor`) |
| DR7 a monitor bench without the loop cannot measure the monitor | the monitor bench will be the whole loop (release 3) | not built yet (pending `monitor`) |
| DR8 the fixed delay at ss nearly fills an 800 MHz period | line bench prints `tau0_ns` at every corner | design-time line bench runs: tau0 0.971 ns tt, 1.269 ns ss, 0.745 ns ff; at 800 MHz ss tau0 > T, the lock bench's probe chooses N = 2 there; the coarse line's tap 0 (one stage and a five-level OR tree) is 444 ps tt / 577 ps ss against 200 (pending DR8) |

## Second review of the plan

| case | test or run | result so far |
|---|---|---|
| 1 downward carry moves the clock early by a whole step for one update | logic: on fine 0 and DOWN the make {k−1, k} loads fine ← C in the same update (`rtl/harnix_ctrl.sv`); logic bench checks the fine jump's update in both directions | fixed: the logic bench (RTL and netlist) checks it, and a planted version (C loaded at the break) failed it (`doc/notes/logic.md`); carries in the transistor loop not run yet |
| 2 an upward tap change can put a runt pulse on the converter clock | the code register loads a fixed time (0.58–0.89 ns) after a rising edge of the coarse line's output | held for the plan: at 500 and 800 MHz the load lands while both taps of a pair are at one level, at about 520–580 MHz (tt) it does not (`doc/notes/integration.md`, section 2); still open (pending review2_case2) |
| 3 the monitor's scale needs coarse steps that no edge can measure | the monitor (release 2/3) | not built yet (pending `review2_case3`) |
| 4 lock is reported while the monitor holds the clock half a period off | lock detection (release 2) | not built yet (pending `review2_case4`) |
| 5 trim runs only at start-up, so the static error drifts | trim (release 2) | not built yet (pending `review2_case5`) |
