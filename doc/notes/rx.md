# rx: notes

Receiver of `ref_in`; the same cell is the replica in the detector's
sampler-clock path. Ports `in out vdd vss`; in -> out is non-inverting.
Files: `xschem/rx.sch`, `benches/blocks/rx_delay.sp`, plot
`doc/plots/rx_edge.png`.

## Topology and sizes

```
in --[MP1 12/0.15 (2 fingers), MN1 4/0.15 (2 fingers)]-- o1 --[MP2 6.5/0.15, MN2 2.5/0.15 (2 fingers each)]-- out
```

- Stage 1: P/N = 3, the ratio whose trip point is at VDD/2 across the corners
  (DC sweep: 0.893 V tt against 0.900; 0.892 V ss against 0.855, +37 mV;
  0.906 V ff against 0.945, -39 mV). Wide (16 um of gate) so that o1's edge is set by the
  stage's own speed and not by the input edge: the driver then sees nearly the
  same edge for every input edge.
- Stage 2: drives 20 fF (coarse line, div8, detector); 6.5 um (not 6) makes
  rise and fall delays equal at tt.
- 2 um NMOS fingers: 1 um fingers (nf=4) raised the rising-edge sensitivity
  from 0.13 to 0.18 ps/ps (narrow-width model bin).
- Wire estimates (x `wire`): 2 fF on `in`, 1 fF on o1.
- Input capacitance about 21 fF (charge drawn over a 0..vdd edge, tt).
- Netlist: 4 kit devices, 2 wire capacitors.

## Measured (benches/blocks/rx_delay.sp, 800 MHz, 20 fF x wire load)

| figure | budget | tt | ss | ff |
|---|---|---|---|---|
| delay, 60 ps edge, rise / fall (ps) | <= 100 ss | 61.0 / 61.1 | 75.3 / 77.0 | 46.9 / 48.7 |
| delay, 30 ps edge, rise / fall (ps) | | 53.7 / 53.0 | 67.9 / 68.9 | 41.6 / 41.3 |
| delay, 200 ps edge, rise / fall (ps) | | 81.0 / 84.0 | 100.8 / 100.4 | 56.7 / 68.6 |
| delay, 300 ps edge, rise / fall (ps) | | 89.4 / 94.5 | 112.5 / 110.3 | 59.8 / 78.6 |
| slew sensitivity 30 -> 300 ps, rise / fall (ps/ps) | <= 0.03 | **0.132 / 0.154** | **0.165 / 0.153** | **0.067 / 0.138** |
| duty at out, 50 % input with 60 ps edges (%) | 50 +- 0.5 | 50.01 | 50.13 | 50.14 |
| output 10-90 % rise (ps) | | 50 | 64 | 40 |
| power, 800 MHz (mW) | <= 0.4 tt | 0.123 | 0.120 | 0.125 |

Open against the budget: slew sensitivity, 0.13-0.17 ps/ps against 0.03.
The local slope between 30 and 60 ps edges is about 0.24 ps/ps (tt, ss).
Effect on DR5's residual: with the spine ends this design gets
(rising 10-90 %: 58 ps tt, 74 ps ss, 47 ps ff, against ref_in's 60 ps) the
replica's delay differs from the reference rx's by about 0.5 ps tt, 2.5 ps ss,
2.3 ps ff, not 1 ps. The static-error budget (8 ps with 3 sigma) should carry
about 2.5 ps here instead of 1 ps, or the spine end's edge should track 60 ps
more closely across the corners.

## Design failures (cause and fix)

1. **Bazes VDD/2-referenced differential first stage (first cut).**
   A complementary self-biased differential amplifier (in against a
   res_high_po VDD/2 divider; tails gated by the reference half's output nb)
   and three inverters: 180-230 ps at tt and 0.12 / 0.19 ps/ps. Variants: widths x2 and
   x4, one output inverter, a 2-4 kOhm clamp from the output to nb: 79-220 ps
   at tt, up to 0.39 mW. Rise and fall sensitivities fell between -0.01 and 0.22 ps/ps,
   never both below 0.1. Cause: the tails, gated at nb
   (about 0.8 V), limit the current. The output sits within 50 mV of a rail
   and slews back slowly, and a Cgd kick from fast edges pushes it to 2.0 V.
   The slow-edge lag is the stage's output time constant, which is its gain
   times C/gm, so a high-gain stage cannot track slow edges closely. Fix:
   dropped. Inverter-class stages are faster at the same sensitivity (plot,
   right panel). None of the
   designs tried reaches 0.03 ps/ps: by a rough estimate it needs a first stage with
   about 70 GHz of gain-bandwidth, that is CML-like swing-limited stages at well above 0.4 mW.
2. **Replica-servoed inverter.** A replica of stage 1 driven by VDD/2 and an
   OTA that trims an NMOS tail until the replica's output equals VDD/2. Result:
   the servo railed at ss (tail gate at vdd, replica output 1.54 V), and ff duty
   was -1.4 % because the starved NMOS slowed one edge. Cause: an inverter's trip
   moves only about 35 mV for a 2x change of P/N, so the trim needs a large strength
   range, and a series tail that provides it starves one edge. Fix: dropped. The
   fixed P/N = 3 ratio is within 40 mV of VDD/2 at every corner, and the duty
   stays within 0.15 %.
3. **Miller compensation.** A 5-20 fF capacitor from in to o1, meant to delay fast
   edges more than slow ones, made the sensitivity worse (0.10 / 0.15 to 0.12 / 0.17 ps/ps at 5 fF,
   on a 5/15 then 2/5 pair).
   Cause: it also adds to the slow-edge lag. Fix: removed.
4. **Kit trap:** `nfet_01v8` L=0.15 with W=6 nf=3 or W=6 nf=4 stops ngspice
   with a BSIM4 parameter-check fatal error at tt (`nshort_model.16`, u0
   negative). W=4 nf=2, W=4.5 nf=3 and W=8 nf=4 are fine. Avoid those
   combinations.
