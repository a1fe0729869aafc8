# coarse_line

Entry-selected coarse delay line (release 2; RV1 and RV13 of the release-1
review). Ports `in sel[31:0] out vdd vss` (symbol unchanged; `sel[k] = 1`
selects tap k, one-hot). `out` has the polarity of `in`, as in release 1:
`in` rising gives `out` rising.

## Sources

| file | what |
|---|---|
| `xschem/coarse_line.sch` | the whole line, flat, with vector device instances (no sub-cells) |
| `benches/blocks/coarse_line_taps.sp` | delay of every tap at 800 MHz, rising and falling; steps; fall - rise; first edge after a tap change |
| `benches/blocks/coarse_line_power.sp` | supply power at 800 MHz, tap 10 |
| `benches/blocks/coarse_line_mismatch.sp` | 30 instances with the kit's mismatch (`MC_MM_SWITCH=1`): step uniformity |
| `tools/plot_coarse_line.py`, `doc/plots/coarse_line_taps.png` | tap delay against tap, per corner |

The release-1 sub-cells `coarse_line_stage` and the OR-tree levels
`coarse_line_l2` ... `coarse_line_l5` are gone.

## Topology

```
in -> MD1 -> bi -> MD2 -> b ----+----------+-- ... --+          (broadcast net, 32 entry gates)
                                |          |         |
                   sel[31] -> NAND2     sel[k] -> NAND2   sel[0] -> NAND2 (1.6x)
                                | e[31]    | e[k]    | e[0]
  vdd -> NAND2 -> z[31] -> NAND2(vdd) -> y[31] -> ... NAND2 -> z[k] -> NAND2(vdd) -> y[k] -> ... -> NAND2 (1.6x) -> out
```

- Broadcast driver: two inverters, `b = in`. It is the only load `in`
  sees, so the receiver and its replica in the detector can be given equal
  loads.
- Entry gate k: `e[k] = NAND2(b, sel[k])`, `b` on the top nfet (next to
  `e`), `sel` on the bottom one. With `in` low, `b = 0` and every `e = 1`
  whatever `sel` is; a `sel` change then moves only the internal node `ex[k]`,
  which `b`'s off nfet keeps away from `e[k]`.
- Chain: `z[k] = NAND2(y[k+1], e[k])` (chain input on the top nfet, so its
  internal node is held at 0 by `e = 1` in a passing stage), `y[k] = NAND2(z[k],
  vdd)`, `y[32] = vdd`, `out = z[0]`. With every `e = 1` the chain is at rest
  (`z = 0`, `y = 1`); entry k makes `z[k] = in`, which runs through k pairs to
  `out`. Tap k = driver + entry gate k + k + 1 chain NAND2s + k second gates.
  Only the stages from the entry to `out` toggle.
- The pair's second gate is the chain NAND2 itself with its second input at
  vdd (an inverter logically). Both gates of a pair are the same gate with the
  same node load, so a pair's rising delay (first gate falls, second rises)
  equals its falling delay whatever the p/n ratio of the corner (failure 1).
- Stage 0 (`MNP0` ... `MNS0`, entry gate 0) is a 1.6x copy of a chain stage:
  `out` carries the fine line's input inverter (3/6 um, about 14 fF) and the
  code register's clock inverter (3 fF). So that `y[1]`, which carries 1.6
  NAND2 inputs, loads like every other node, each `y[k]` (k >= 2) and `z[k]`
  (k >= 1) carries a MOS load of 0.6 NAND2 input (`MLY`, `MLZ`, equal, so the
  pair stays symmetric). `out` is still heavier than 1.6 chain nodes; the trim
  load `MLE0` on `e[0]` slows entry 0 by the same amount, so step 1 equals the
  others (failure 3).

## Sizes (L = 0.15 um everywhere)

| device | W (um) | reason |
|---|---|---|
| MD1P / MD1N | 9 (nf 2) / 3.5 | driver stage 1: drives stage 2 (44 um) in about 50 ps; p/n sets fall - rise of the fixed part. Input about 20 fF (estimate from the gate area, not measured) |
| MD2P / MD2N | 32 (nf 8) / 11 (nf 4) | driver stage 2: the broadcast net, 32 entry-gate inputs (2 um each) + 25 fF wire, about 135 fF, in about 50 ps at tt |
| MEP, MEQ / MEN, MES [31:1] | 1.0 / 1.0 | entry gate: drives one chain NAND2 input + 1 fF wire in 35-45 ps; kept small because all 32 load the broadcast net (power) |
| MEP0, MEQ0 / MEN0, MES0 | 1.75, 1.6 / 1.6, 1.6 | entry gate 0 at 1.6x; MEP0 a little wider: sets fall - rise of tap 0 alone (its path goes through stage 0's e input) |
| MLE0 | 1.1 (nfet cap) | trim load on e[0]: makes step 1 equal step k (out is heavier than 1.6 chain nodes) |
| MNP, MNQ / MNN, MNS [31:1] | 1.2 / 1.0 | chain NAND2: with the node loads sets the step; pfet and nfet stack of about equal drive |
| MIP, MIQ / MIN, MIS [31:1] | 1.2 / 1.0 | the pair's second gate, the same NAND2 (MIQ off, MIS on): rise = fall per pair |
| MNP0 ... MNS0 | 1.92 / 1.6 | stage 0, 1.6x: drives out (17 fF) like a chain node |
| MLY[31:2], MLZ[31:1] | 1.6 pfet caps | 0.6 NAND2 input on every y and z node, equal on both (symmetry) |
| Cwb, Cwe, Cwz, Cwy, Cwo | 25, 1, 1, 1, 2 fF x wire | broadcast net (about 130 um), entry links, pair links, out |

Devices: 446 (driver 4, entry gates 128 + trim 1, chain 128, second gates 124,
loads 61) and 97 wire capacitors; release 1 had 476, all of which toggled
whatever the tap. At tap 10 about 90 of them switch.

## Measured against budget

Design-time runs, 2026-12-20: `benches/blocks/coarse_line_taps.sp` at tt
(23:22), ss (23:28) and ff (23:31); `benches/blocks/coarse_line_power.sp` at tt
(23:32). 800 MHz, `out` loaded with 17 fF, max time step 10 ps.

| figure | budget | tt | ss | ff |
|---|---|---|---|---|
| tap 0, in -> out, rising (ps) | <= 200 ss | 232.9 | 289.8 | 191.0 |
| tap 31 (ps) | | 4046 | 5175 | 3068 |
| range, tap 31 - tap 0 (ns) | >= 2.0 ff (aim 2.2) | 3.671 | 4.885 | 2.877 |
| mean step (ps) | ~90 tt, 65 ff, 125 ss | 118.4 | 157.6 | 92.8 |
| steps, rising, all 31, from the mean (%) | +-3 incl. mismatch | -0.12 ... +0.42 | -0.14 ... +1.29 | -0.20 ... +0.22 |
| steps, falling edge (%) | | -1.45 ... +0.27 | ... +0.40 | -1.01 ... +0.22 |
| fall - rise, any tap (ps) | <= 5 | -2.8 ... +1.0 | +2.1 ... +6.6 (tap 0) (1) | -5.5 (tap 31) ... -3.1 |
| first edge after a tap change less the settled one (ps) | | -0.17 ... +0.03 | -0.02 ... +0.07 | -0.29 ... +0.04 |
| power, 800 MHz, tap 10 (mW) | <= 1.0 tt | 0.969 | | |

(1) At ss the taps deck's run ended before the last falling edge of tap 31
left the line (4 periods of flush; the deck now has 6). Taps 0 to 30 are in the
row; tap 31's falling figure is missing at ss.

**Step uniformity with mismatch: not met (21 of 30 samples).** The 30-sample
run (`coarse_line_mismatch.sp` at tt, `MC_MM_SWITCH=1`, seed 1; 30 lines of
446 devices for 47.5 ns, about 13,400 devices) was stopped after 53 minutes
of ngspice without a result in its first attempt. Second attempt
(design-time run 2026-12-21 16:55-19:14, nice 5 beside other runs): the
transient finished and the deck's measurement loop had read 703 of the 960
tap delays (samples 1 to 21 whole) when the kernel's out-of-memory killer
ended it (12.8 GB: the deck kept every node's waveform, and a sign-off run
started beside it). From the 21 whole samples of its log (the deck's own
definition: a step is tap k less tap k-1, its deviation taken from the same
sample's mean step, tap 31 less tap 0 over 31): 651 steps, deviation sigma
**2.68 %**, 3 sigma 8.0 %, extremes -7.99 % and +8.57 %, against +-3 %
including mismatch (architecture, "Blocks"; case 3 of the second reading);
mean step 118.43 ps with a sample-to-sample sigma of 0.34 ps; tap 0 232.99
ps, sigma 1.58 ps. Without mismatch the steps are within -0.12 ... +0.42 %
(above). Cause: the step is one entry gate and one NAND2 pair of 1.0-1.2 um
devices, whose delay mismatch is a few per cent at this size (Pelgrom); +-3 %
at 3 sigma needs a sigma near 1 %, about seven times the gate area of the
entry gates and chain (power and the broadcast net's load with it). Not
changed here (pending coarse_line_budget, review2_case3). Design failure:
the deck kept every vector (fix: `.save` of the 31 measured nodes only; the
next run of the 30 samples, about two and a half hours of one core beside
other runs, not made yet).

tau contribution (tap 0) for the lead's tau0 budget: 233 ps tt, 290 ps ss,
191 ps ff. At ss: driver about 100 ps, entry gate about 45 ps, stage 0 into
17 fF about 110 ps (scaled from the tt split: driver 2 x 50, entry 35, stage 0
85 ps at tt).

### Not met

- **tap 0 at ss: 290 ps against 200.** The driver (two stages, input edge of
  60 ps, 135 fF broadcast net) takes about 100 ps at tt; the entry gate 35 ps;
  stage 0 into `out`'s 17 fF (the fine line's 3/6 um input inverter) 85 ps.
  Every tap carries these. What would buy it back: a smaller fine-line input
  (stage 0 could then be 1x, no MOS loads, 60-70 ps less and a smaller step);
  or accepting a larger input load on rx (driver stage 1 wider).
- **step 118 ps tt (157 ss, 93 ff) against about 90 (125, 65).** The step is
  set by the structure, not the widths: every node's load is proportional to
  the device widths (drains, next gate, MOS load of 0.6 input), so widening
  all devices does not shorten it (failure 5). The symmetric pair (two NAND2s,
  failure 1) and the 0.6-input loads that stage 0's scaling needs cost about
  25 % over an inverter pair. Range at ff has 0.68 ns of margin over 2.2; the
  fine line must span 1.25 x 158 ps = 197 ps at ss.
- **fall - rise at tap 0 at ss: 6.6 ps** (and -5.5 ps at tap 31 at ff). The
  chain's per-pair term is below 0.1 ps at every corner; the fixed part
  (driver, entry gate, stage 0) moves by about 9 ps from ff to ss, and tap 0's
  path through stage 0's e input sits 3-5 ps above the other taps'. Trimming
  MEP0 (tap 0 alone) by about -2 ps would bring every corner inside +-5 with
  no margin.

## Design failures (cause, fix)

1. **Inverter as the pair's second gate: fall - rise grew 1.2 to 3.8 ps a
   pair, differently at each corner** (tt +2.05, ss +3.79, ff +1.20 ps/pair:
   36 to 114 ps at tap 31). Cause: a NAND2 with a 2-high stack and an
   inverter have different I-V curves and different node loads, so the
   corner's p/n ratio weighs the rising and falling pairs differently; no
   width ratio nulls it at all three corners. Fix: the second gate is the
   same NAND2 with its second input at vdd, and both nodes carry the same
   MOS load: -0.05 to -0.08 ps a pair at tt and ff.
2. **Tap 0 was 364 ps at tt with a chain-size NAND2 on `out`** (and a 4/8 um
   driver stage 2: 114 ps on the broadcast net). Cause: `out` carries 13-17
   fF, three times a chain node. Fix: stage 0 and entry gate 0 at 1.6x,
   driver 3.5/9 -> 11/32 um: 233 ps at tt.
3. **Scaling stage 0 made step 1 5 % long.** Cause: `y[1]` carries 1.6 NAND2
   inputs and the other y nodes one. Fix: MOS loads of 0.6 input on every y
   and z node (k >= 2, k >= 1), and the trim load MLE0 on `e[0]` for `out`
   being heavier than 1.6 chain nodes: step 1 +0.4 % at tt.
4. **Tap 0's fall - rise sat 8 ps above the other taps.** Cause: tap 0 alone
   goes through stage 0's e input (bottom nfet, MNQ0 pull-up) and entry gate
   0. Fix: MEP0 wider than 1.6 x MEP (1.75 um).
5. **Wider chain devices did not shorten the step.** Cause: every node load
   (drains, next gate input, MOS load sized as a fraction of an input) scales
   with the widths; only the 1 fF wire estimates do not. Open: the step stays
   at 118 ps tt (above).
6. **Bench: `ne` is a word of ngspice's control language** (not-equal): `let
   ne = 34` and `vector(ne)` failed with a syntax error. Named `nedg`.
7. **Bench: the ss run ended before tap 31's last falling edge left the line.**
   Cause: 4 periods of flush after the last tap; tap 31 is 4.2 periods at ss.
   Fix: 6 periods.
