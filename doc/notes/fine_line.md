# fine_line: notes

6-bit fine delay of the Harnix line. Ports `in f[5:0] out vdd vss`; in -> out
is inverting (three inversions). Files: `xschem/fine_line.sch`,
`xschem/fine_line_stage.sch` / `.sym` (one loaded stage),
`benches/blocks/fine_line_delay.sp`.

## Topology and sizes

```
in -> [stage: inverter 3.0/6.0, 63 units on node a] -> [same stage, node b] -> inverter 1.8/3.6 -> out
unit (on node n, bit k, 2^k copies):   n --MSk(nmos, gate f[k])-- xk --gate of MCk (pmos cap, S/D/B = vdd)
                                                                  xk --MKk(pmos keeper, gate f[k])-- vdd
```

- f[k] = 1: MSk connects xk to the node; MCk (0.42/0.25) is in inversion for
  xk below about 1.2 V, which is the range the NMOS switch passes. Unit about
  1.7 fF on (cap gate, x junctions, 0.1 fF local wire).
- f[k] = 0: MSk off, MKk holds xk at vdd: nothing floats, the cap holds no
  charge, and the node sees only MSk's drain junction and overlap (about
  0.25 fF a unit with shared drains).
- Every bit is 2^k identical units (bits 1-5 as nf=2 finger pairs sharing the
  drain on the node and the keeper drain on xk; bit 0 a single finger), so each
  code step adds one identical unit: monotonic by construction, the 31->32
  carry included.
- Both stages are identical: node a falls while b rises and vice versa, so
  each edge passes one rising and one falling loaded node.
- Wire estimates (× `wire`): 4 fF on each loaded node, 0.1 fF per unit on xk,
  2 fF on out. Bench: `in` driven by a NAND4 (W=2 series NMOS, PMOS 1.5),
  2 fF route, out loaded by 10 fF.
- Netlist: 42 kit devices (20 per stage + output inverter) and 15 wire
  capacitors.

## Measured (benches/blocks/fine_line_delay.sp, 800 MHz, codes 0..63 up then 63..0)

| figure | budget | ss | tt | ff |
|---|---|---|---|---|
| largest step, ps (rise / fall) | ≤ 4.5 ss (limit 6) | 3.16 / 3.35 | 2.81 / 2.95 | 2.29 / 2.46 |
| smallest step, ps (rise / fall) | > 0 | 2.45 / 2.95 | 2.07 / 2.35 | 1.71 / 1.93 |
| span code 63 - code 0, ps (out rising / falling) | ≈ 1.6-2 coarse steps | 173 / 201 | 150 / 170 | 126 / 139 |
| span / coarse step (125-140 ss, 90-100 tt, 70 ff) | ≥ 1.25 (aim 1.6) | 1.23-1.38 (rising) | 1.50-1.67 | 1.80 |
| code-0 delay in -> out, ps (rise / fall) | ≤ 200 ss | **217** / 204 | 164 / 153 | 122 / 115 |
| power, µW (code 0 / worst code = 63) | ≤ 600 at tt | 218 / 530 | 227 / 577 | 235 / 618 |
| same code from below and from above, ps | 0 | 0.005 | 0.0001 | 0.0001 |
| first edge after a code load, worst (31<->32), ps | (DJ: code-load ≤ 3) | 30.6 | 23.0 | 17.7 |
| rise-fall shift over the code range, ps | (duty) | 28 | 20 | 14 |

Open against the budget: code-0 delay at ss (217 ps, out rising, against 200),
the span ratio at ss for the out-rising edge if the coarse step is at its 140 ps
end (1.23 against 1.25), and the first edge after a large code load (below).

## Design failures (cause, fix)

1. **Floating-free load had a poor off/on ratio.** First cut: NMOS cap with its
   gate on the node and its source/drain switched to vss, x held at vdd when
   off. Off-state gate cap (depletion + overlap) was 40 % of the on cap, so 63
   off units gave 265 ps at code 0, tt. Fix: the switch in series on the node
   side and a PMOS cap on xk; off load is the switch drain only (on/off ≈ 7).
2. **Scratch sizing without junctions.** Sizing runs with devices lacking
   ad/as/pd/ps gave 145 ps at code 0; the xschem netlist (kit geometry
   formulas) gave 232 ps. Cause: switch drain and x-node junctions dominate
   both the off load and the unit. Fix: size only on the xschem netlist;
   drivers 2.0 -> 3.0 µm; switches and keepers as nf=2 pairs sharing drains
   (off load 0.32 -> 0.25 fF a unit).
3. **Multi-finger keepers crash the kit model.** A PMOS W=6.72 nf=16 hit a
   fatal BSIM4 parameter check (negative Eta0 in a bin). Fix: pairs only
   (W=0.84 nf=2) times mult; fingered drivers (nf=2/4) gave an implausible
   359 ps and a failed run (not investigated), so drivers stay nf=1
   (pessimistic drain junctions).
4. **`m=` on a subcircuit in a scratch deck** multiplied twice (ngspice treats
   `m` on an X line as the instance multiplier). Fix: a different parameter
   name; the schematic uses the kit symbol's `mult`.
5. **The first edge after a large code load is slow.** With the code loaded
   60-150 ps before the edge reaches `in`, the 31<->32 change slows that edge by
   23 ps at tt (10.8 ps for a 16-unit change, < 1 ps for one unit). The next
   period is exact (up/down history 0.0001 ps). Cause (not yet isolated):
   newly connected units start with xk at vdd instead of the settled
   vdd - Vth, and newly released xk are recharged by the minimum keeper. Open:
   measure against load lead time; the code register must load at least one
   line delay before the next edge, or the logic must accept a one-edge
   disturbance at the 31<->32 change.

## Open problems

- ss code-0 delay 217 ps > 200: the off load of 2 × 63 switch drains and the
  NAND4-driven first stage. Options: stronger drivers cost power (tt worst code
  is at 577 of 600 µW); an LVT driver pair; or a budget trade with the coarse
  tap 0.
- Rising/falling span differ by 20 ps at tt (28 ss): stage 2, driven by a
  slow node, is more sensitive than stage 1. A stage-2 P/N ratio change (a
  second stage cell) would balance it; it also lifts the smaller (rising) span
  at ss.
- f[k] input load (estimate, not simulated): each unit has a 0.42/0.15 NMOS and
  a 0.42/0.15 PMOS gate in each of the two stages, about 2.8 fF a unit:
  f[5] ≈ 90 fF, f[0] ≈ 3 fF. The code register needs a buffer per bit.
- The bench assumes a NAND4 with W=2 series NMOS; with W=1 the code-0 delay
  grows by about 15 ps at tt. The coarse line's author should see this input
  (about 15 fF with the 2 fF route).
- No plots: matplotlib is not installed here.
