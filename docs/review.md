# Review table

Each finding of the design review of the plan ("Harnix — design review of the
plan", DR1 to DR8) and each case of the second review (issue "Cases from a
second review of the plan", cases 1 to 5), with the test or run that answers
it and the result so far. A result names the run that made it.

## Design review of the plan

| finding | test or run | result so far |
|---|---|---|
| DR1 one update of latency gives a 3-LSB limit cycle | lock bench at tt, 800 and 500 MHz: the per-update log `lock_log.csv` (sign, tap, fine, skew), figures `sign_run_max` and `code_pp` over the lock window; logic bench with a behavioural plant at latency 0 and 1 | see below |
| DR2 codes captured with no setup window | code register loads once per update on the strobe retimed by two TSPC stages on the coarse line's falling output edge (`spice/harnix_core.sp`); bridge delays 10–20 ps in the lock bench; run with presets locking at fine 31/32 | see below |
| DR3 a self-clocked code register can stop its own clock | asynchronous preset of the code register (tap 1, fine 32) from reset (`pre` in the core), div8 clocked from rx; logic bench asserts sel is never empty | see below |
| DR4 a ±100 mV 6-bit trim DAC cannot cover the offset | `dac8`: 8-bit res_high_po ladder, VDD/2 ± 300 mV, block bench | see below |
| DR5 trim cannot see the edge-rate difference | `rx` and its replica with a VDD/2-referenced differential first stage; rx block bench, delay against input edge 30–300 ps | see below |
| DR6 the monitor's rising/falling calibration is biased by the trim | the monitor (release 2/3): `pol` is in the detector's mux and ramp now; the monitor bench is not built | not built yet (pending `monitor`) |
| DR7 a monitor bench without the loop cannot measure the monitor | the monitor bench will be the whole loop (release 3) | not built yet (pending `monitor`) |
| DR8 the fixed delay at ss nearly fills an 800 MHz period | line bench prints `tau0_ns` at every corner | see below |

## Second review of the plan

| case | test or run | result so far |
|---|---|---|
| 1 downward carry moves the clock early by a whole step for one update | logic: on fine 0 and DOWN the make {k−1, k} loads fine ← C in the same update (`rtl/harnix_ctrl.sv`); logic bench checks the fine jump's update in both directions | see below |
| 2 an upward tap change can put a runt pulse on the converter clock | the code register loads a fixed time after a falling edge of the coarse line's output, while both taps of a pair are low; carries across 500–800 MHz at every corner not run yet | see below |
| 3 the monitor's scale needs coarse steps that no edge can measure | the monitor (release 2/3) | not built yet (pending `review2_case3`) |
| 4 lock is reported while the monitor holds the clock half a period off | lock detection (release 2) | not built yet (pending `review2_case4`) |
| 5 trim runs only at start-up, so the static error drifts | trim (release 2) | not built yet (pending `review2_case5`) |
