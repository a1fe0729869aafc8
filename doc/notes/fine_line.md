# fine_line: notes

6-bit fine delay of the Harnix line (release 2). Ports `in f[5:0] out vdd vss`
(symbol unchanged); in -> out is inverting (three inversions); f = 0 is the
shortest delay. Files:

| file | what |
|---|---|
| `xschem/fine_line.sch` | top: stage 1 (in -> a), stage 2 (a -> b), output inverter (b -> out), the two load banks, the bit drivers, wire estimates |
| `xschem/fine_line_bank_lo.sch/.sym` | the switched loads of node a (keepers to vss) |
| `xschem/fine_line_bank_hi.sch/.sym` | the switched loads of node b (keepers to vdd) |
| `xschem/fine_line_bits.sch/.sym` | the six bit drivers: f[k] -> ft[k] (true), fb[k] (complement) |
| `benches/blocks/fine_line_delay.sp` | codes 0..63 up then down: steps, spans, code-0 and code-63 delay, rise-fall span difference, up/down history, power |
| `benches/blocks/fine_line_load.sp` | first edge after a code load and drift over the update after it (loads 31->32, 32->31, 31->0, 0->63, 63->0, 0->1, 1->0); each bit's input capacitance |
| `tests/faults/fine_msb_load_dropped.patch` | planted fault: bank lo's bit-5 caps cut from 16 units to 1 |

Kit devices: 86 (release 1: 42; unchanged by part 5): 6 in the three inverters, 24 in bank lo,
20 in bank hi, 36 in the bit drivers; 26 wire capacitors.

## Interface (what the code register must give)

- **Load only just after an output falling edge** (node a low, node b high),
  while no edge is in the line. The banks' keepers hold the internal node of
  every unit that is off at exactly the level its node has then, so a unit
  that is connected or released moves no charge. A load just after an output
  rising edge is **not allowed**: connecting many units then shares their
  charge with the node and glitches the output (measured below, `pol = 1`).
  This is the window of "Harnix — architecture and budgets", section "Update
  timing" (after the previous rising reference edge has left the fine line:
  the line inverts, so that edge leaves it as an output falling edge).
- **Lead**: the bits at the pins (50 %, 40 ps ramps) at least 120 ps before
  the next edge enters `in` gives a first edge within 0.5 ps at ss (1.5 ps at
  tt, where the edge is faster, see below; 200 ps of lead gives 0.35 ps at tt).
  The register that loads on the output falling edge gives
  lead = T/2 - d(in) - d(old code) - t(clock to bits): at ss, 800 MHz about
  625 - 40 - 345 - 115 = 125 ps from code 63 (a load from code 63 only
  releases units) and over 200 ps from codes up to 32; at tt about 250 ps
  from code 63 and 390 ps from code 0.
- **Bit inputs**: every f[k] drives two equal inverters, I1 (1.4/2.2,
  towards ft) and I3 (1.6/2.4, fb = !f): 9.68-9.72 fF measured on each of the
  six bits at ss (release 2 part 5; 3.2 fF with I1 0.84/1.68 alone before),
  so the six register latches see equal loads (RV4).

## Topology and sizes

```
in -> [MN1/MP1 3.3/6.0] -> a -> [MN2/MP2 4.05/6.0] -> b -> [MNO/MPO 2.0/3.3] -> out
        bank lo on a: bits 0..5 with 1 1 2 4 8 16 units, keepers to vss
        bank hi on b: bits 1..5 with   1 2 4 8 16 units, keepers to vdd
unit on node n (one of bit k's):
   n --[MNk gate ft[k] | MPk gate fb[k]]-- xk --gate of MCk (pmos 0.42/0.30, S/D/B vdd)
                                           xk --MKk (keeper, gate fb[k] to vss in bank lo,
                                                     gate ft[k] to vdd in bank hi)
bit driver: f[k] -> I1 (1.4/2.2, every bit) -> nb -> I2 -> ft[k];  f[k] -> I3 (1.6/2.4, every bit) -> fb[k]
(part 5; until then f -> I1 -> nb -> I2 -> ft -> I3 -> fb, three in series)
```

- **63 identical units, one an LSB.** Bit k switches 2^k units, split
  evenly between the two banks (bit 0, one unit, sits on a). Each edge passes
  one rising and one falling loaded node, so each bit's delay counts about
  equally in the rising and the falling edge. Every unit is the same devices
  (bits 0-1 single fingers, the rest finger pairs sharing the drain on the
  node), so a code step adds one unit: monotonic by construction, 31->32
  included.
- **Transmission gate, not a single nmos.** The unit's switch passes the full
  swing, so xk follows its node to both rails within a few ps and holds no
  threshold-limited level that creeps (release 1's nmos switch left xk at
  vdd - Vt, settling slowly). MNk and MPk are minimum (0.42/0.15 a finger):
  half a drain of each kind a unit is the whole off load of a unit.
- **Keepers.** MKk (minimum) holds xk of a unit that is off at the rail its
  node has when the register loads: bank lo (node a, low) to vss, bank hi
  (node b, high) to vdd. No node floats; connecting or releasing a unit moves
  no charge. Gated by fb (bank lo) and ft (bank hi), so a keeper turns off as
  its gate turns on.
- **Unit cap MCk 0.42/0.30** (pmos, inverted for xk below about 1.3 V): with
  the gate junctions on xk it sets the LSB (2.25 ps tt). L = 0.30 rather than
  0.25 lifts the span at ss from 1.35 to 1.39 coarse steps for 16 uW more at
  tt (0.58 mW with every unit on).
- **Stage drivers** MN1/MP1 3.3/6.0 and MN2/MP2 4.05/6.0 set the span at a
  code-0 delay of 170 ps at ss. **P/N ratios**: a slow loaded node shifts the
  edge of the gate it drives by its slope times the offset of that gate's
  threshold from vdd/2. Stage 2 (driven by a, P/N 1.5) and the output
  inverter (driven by b, P/N 1.65) have about the same ratio, so these shifts
  cancel between a and b at every corner; the N widths of stages 1 and 2 then
  centre the rest. Rising and falling spans agree within 3.3 ps at tt, ss and
  ff (13 ps with P/N 2 everywhere; -7 to +2 ps over the corners when only
  stage 2's N was changed).
- **Output inverter** MNO/MPO 2.0/4.0 into the output buffer (15 um of gate,
  2 fF route) and the fine register's pulse generator (10.8 um, mostly
  NMOS): its gate is the fixed part of b's load. MPO was 3.3 (P/N 1.65, for
  the buffer alone) until the duty bench (failure 13).
- **Bit drivers** (release 2 part 5). fb[k] = !f[k] through one inverter
  I3, 1.6/2.4 on every bit (sized for bit 5's line; equal on all six so the
  inputs stay equal), ft[k] = f[k] through I1 (1.4/2.2, every bit) and I2
  (nmos 0.6 0.6 0.8 1.2 2.2 3.6, pmos 1.0 1.0 1.3 2.0 4.0 7.0). Each line
  carries 1.5 minimum gates a unit (48 for bit 5) plus wire; ft no longer
  carries I3. All four edges count: at the register's load the nodes sit
  at the keepers' rails (a high, b low), so a connect goes through fb
  falling in bank lo (the gate's pmos) and ft rising in bank hi (its nmos),
  and the other device must follow before the edge swings the node past a
  threshold; a release needs fb high and ft low. I3 1.0/2.5 with I1
  0.84/1.68 left the connect last, I3 1.4/2.2 with I1 1.1/1.9 still 10-15
  ps late there (failure 12).
  Until part 5: I1 0.84/1.68, then I2 (nmos 0.42 0.42 0.5 0.84 1.6 3.2) to
  ft, then I3 (nmos 0.42 0.42 0.5 0.84 2.0 4.0) from ft to fb: three stages
  to fb.
- **Wire estimates** (x `wire`): 3 fF on a and on b (the bus along about 32
  units), 0.1 fF a unit on xk, 1 fF + 0.05 fF a unit on each ft[k] and fb[k],
  2 fF on out.
- **Bench drive**: the coarse line's output-stage inverter (1.0/2.0, about
  16 fF with the fine line's input and 2 fF of route); load 10 fF. The code-0
  delay depends on this edge: on an earlier cut, release 1's NAND4-class
  driver (slower rising edge) gave about 25 ps more at ss than this inverter.

## Measured against the budget

Delay bench: design-time runs of `benches/blocks/fine_line_delay.sp` at tt,
ss and ff, 2026-12-20 23:18-23:21 (800 MHz, codes 0..63 up then 63..0).
Spans over the coarse step of the architecture (90 ps tt, 125 ss, 65 ff).

| figure | budget | ss | tt | ff |
|---|---|---|---|---|
| largest step, ps (rise / fall) | <= 4.5 ss (limit 6) | 3.66 / 3.00 | 3.04 / 2.50 | 2.38 / 2.06 |
| smallest step, ps (rise / fall) | > 0 | 1.92 / 2.48 | 1.41 / 1.96 | 0.93 / 1.53 |
| LSB, span / 63, ps | ~3 tt, <= 4.5 ss | 2.79 | 2.25 | 1.74 |
| span code 63 - code 0, ps (out rising / falling) | 1.6-2 coarse steps | 174.0 / 177.3 | 143.1 / 140.3 | 109.2 / 110.4 |
| span / coarse step | >= 1.25 (aim 1.6-2) | 1.39 | 1.56 | 1.68 |
| rising - falling span, ps | within 5 | -3.3 | +2.8 | -1.1 |
| largest change of rise - fall delay over the codes, ps | (duty) | 4.2 | 2.8 | 2.5 |
| code-0 delay in -> out, ps (rise / fall) | <= 200 ss | 169.2 / 171.1 | 131.5 / 129.7 | 98.8 / 98.1 |
| code-63 delay, ps (rise / fall) | | 343.2 / 348.4 | 274.6 / 270.0 | 208.0 / 208.4 |
| power, uW (code 0 / code 63) | <= 600 at tt | 208 / 552 | 218 / 583 | 227 / 613 |
| same code from below and from above, ps | 0 | 0.0008 | 0.0001 | 0 |

Steps of the out-rising edge alternate (tt: 2.86 ps where bit 0 turns on,
1.67 ps where it turns off; integral non-linearity 1.44 LSB): bit 0's one
unit sits on a, which rises for that edge and sees its whole cap. The
out-falling edge (the edge that carries the reference's rising edge) steps
2.12 / 2.34 ps, integral non-linearity 0.56 LSB. The 31->32 step is 1.54 /
2.24 ps at tt.

Load bench: design-time runs of `benches/blocks/fine_line_load.sp`, 800 MHz,
loads just after an output falling edge (`pol = 0`), 2026-12-20 (lead 120 ps:
runs of 23:26-23:28; lead 200 and 210 ps: runs of 23:29-23:31). First edge after the load
less the settled delay, ps; drift = largest distance of the other edges of
the next eight periods from their settled delay, ps.

| load | ss, lead 120 | ss, lead 210 | tt, lead 120 | tt, lead 200 | ff, lead 120 | ff, lead 200 |
|---|---|---|---|---|---|---|
| 31 -> 32 | -0.15 | -0.41 | -0.94 | -0.16 | -0.39 | -0.02 |
| 32 -> 31 | +0.50 | -0.08 | -0.33 | -0.05 | -0.17 | -0.01 |
| 31 -> 0 | +0.08 | +0.01 | +0.02 | 0.00 | 0.00 | 0.00 |
| 0 -> 63 | +0.38 | +0.22 | **-1.52** | -0.35 | -0.98 | -0.12 |
| 63 -> 0 | +0.18 | +0.02 | +0.08 | 0.00 | +0.02 | 0.00 |
| 0 -> 1 / 1 -> 0 | -0.01 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 |
| drift, worst load | 0.009 | 0.0001 | 0.002 | 0.0004 | 0.0002 | 0 |
| bit input C, fF (f0..f5) | 3.18-3.16 | | 3.19-3.17 | | 3.22-3.21 | |

Target: first edge within 1 ps, drift at most 0.5 ps. Met at every corner
with 200 ps of lead, and at ss (the slowest bit drivers) with 120 ps. At tt
and ff a 0 -> 63 load 120 ps ahead reads -1.52 and -0.98 ps: the edge reaches
node b sooner than at ss while fb[5] (three inverters) is still settling. That
load comes from code 0, where the register's lead is about 390 ps at tt; the
loads with about 120 ps of lead (from code 63 at ss) only release units, and
read at most 0.18 ps.

Loads after an output rising edge (`pol = 1`, not allowed), lead 120 ps: at
tt (run of 23:22) 0 -> 63 reads -128 ps (the output glitches), 31 -> 32
-28 ps, 32 -> 31 -18 ps; at ss (run of 23:31) -218, -70 and -43 ps, drift
1.0 ps.

Planted fault (`tests/faults/fine_msb_load_dropped.patch` applied with
`patch -p1` to a copy of the tree in /tmp, `fine_line_delay.sp` at tt,
2026-12-20 23:25): fine_min_step_ps = -12.6 (rise), -6.3 (fall): the
31 -> 32 step turns negative, as the line bench's row fine_monotonic needs.

## Not met, open

- Power with every unit on: 583 uW at tt (budget 600), 613 uW at ff.
- Span at ss: 1.39 coarse steps of 125 ps (limit 1.25, aim 1.6); a longer
  unit cap buys span for power at tt, which has 17 uW left.
- The out-rising edge's steps alternate by about +-0.6 ps (bit 0 on a only);
  the out-falling edge's do not.
- The load timing is an interface requirement: only after an output falling
  edge, bits at the pins at least 120 ps (ss) to 200 ps (tt, ff) before the
  next edge enters for a load that connects units from low codes. To be
  checked in the register's bench (its load window) and in the line bench,
  which changes fine codes a quarter period after the reference edge.
- Part 5: the lines of bit 5 settle 223-284 ps after the fine line's
  output edge at ss through the register (brief: about 230 ps); a release
  of bit 5 still completes after other bits' connect (267 against 171 ps
  on 32 -> 31); 0 -> 63 with 165 ps of lead at the pins reads +4.5 ps at ss
  (load bench; -0.45 ps with the part 4 drivers).
- No plots (no Matplotlib on this machine).

## Design failures (cause, fix)

1. **Floating-free load had a poor off/on ratio** (release 1). First cut:
   nmos cap with its gate on the node and its source/drain switched to vss,
   x held at vdd when off. Off-state gate cap was 40 % of the on cap. Fix: the
   switch in series on the node side and a pmos cap on xk.
2. **Scratch sizing without junctions** (release 1). Devices without
   ad/as/pd/ps gave 145 ps at code 0 against 232 ps from the xschem netlist.
   Fix: size only on the xschem netlist.
3. **Multi-finger keepers crash the kit model** (release 1). pmos W=6.72
   nf=16 hit a fatal BSIM4 check. Fix: finger pairs (nf=2) times mult.
4. **`m=` on a subcircuit in a scratch deck** multiplied twice (release 1).
   Fix: the schematic uses the kit symbol's `mult`.
5. **The release-1 line remembered its last code** (design review RV3): the
   first edge after a 31 <-> 32 load was 23 ps late at tt (30.6 ss). Cause:
   the nmos switch left xk at a threshold-limited level that creeps, and the
   pmos keepers held released units at vdd, so a unit connected next to a low
   node dumped its charge into it. Fix: transmission-gate units (xk follows
   the node to both rails) and keepers to the level each node has when the
   register loads (a low, b high): the worst first edge is now 0.5 ps at ss
   with 120 ps of lead, the drift below 0.01 ps.
6. **Transmission-gate units on both nodes, 63 on each.** First cut of the
   fix: 126 units: 940 uW at tt with every unit on, code-0 delay 191 ps at
   tt, span 303 ps. Cause: a full-swing unit is about twice release 1's in
   energy and off load. Fix: one unit an LSB, each bit's units split between
   the banks (63 in all): 583 uW, 131 ps, 143 ps.
7. **Rising and falling spans differed** (design review RV8): 13 ps at tt
   with P/N 2 in all three inverters; changing only stage 2's N width moved
   it to -7 (ss) ... +2 (ff). Cause: each loaded node's slope shifts the next
   gate's switching time by that gate's threshold offset from vdd/2, and the
   two shifts differ with the corner unless the gates following a and b have
   the same P/N. Fix: stage 2 and the output inverter at about the same P/N
   (1.5 and 1.65), stage 1 N 3.3: within 3.3 ps at every corner.
8. **Slow bit drivers left a load half done.** With two inverters a bit
   (fb[5] from I1, ft[5] from I2) ft[5] settled 170-190 ps after the pin at
   ss, and keepers on a separate slow line fought the gates that had just
   connected (0 -> 63 +2.4 ps with 220 ps of lead at ss). Fix: keepers gated
   by the gate lines themselves (a keeper turns off as its gate turns on),
   three inverters a bit with I1 0.84/1.68 on every bit: 0.5 ps at 120 ps of
   lead at ss, 3.2 fF on each bit input.
9. **Loads after an output rising edge glitch the output.** Connecting 32
   units whose xk sits at the other rail shares their charge with the node
   (0 -> 63: -128 ps at tt, -218 ps at ss). Inherent in keeping the units at fixed rails;
   the code register must load after an output falling edge (interface
   above).
10. **A bench driver in the wrong phase.** Replacing the NAND4-class driver by
    an inverter fed from the same source put `din` in phase with the source:
    the load bench timed its "first" edge half a period late (an edge that
    was not the first after the load), so its figures were not those of a
    load. Cause: the inverter gives din = src, the NAND4 gave
    din = !src. Fix: the inverter's input is the source itself (din = !src),
    checked by the delay pairing (code-0 delays 130-170 ps, not -1.1 ns).

## Keeper rails flipped to the code register's load edge (integration, 2026-12-20)

Failure: the loads above were designed for a code load just after an output
*falling* edge (node a low, b high), but the code register loads the fine
code just after an output *rising* edge: the inverting line's output rises
when a falling clock edge leaves it, and that is the only load time at which
no edge sees a mixed tap and fine code (code register notes, "Update
timing"). With the keepers as first drawn, such a load connected units held
at the wrong rail: 0 -> 63 read -128 ps at tt (above).
Fix: the keepers hold the level the nodes have at that load: bank lo (node
a) has a PMOS keeper to vdd with gate ft[k], bank hi (node b) an NMOS keeper
to vss with gate fb[k]; sizes unchanged. Design-time runs of
`fine_line_load.sp` with pol = 1 (load just after an output rising edge),
2026-12-20 23:45-23:50:

| corner, lead | worst first-edge error (ps) | drift over the update (ps) |
|---|---|---|
| tt, 120 ps | 2.66 (0 -> 63), 1.06 (31 -> 32) | 0.006 |
| tt, 200 ps | 0.74 | 0.002 |
| ss, 120 ps | 6.06 | 0.067 |
| ss, 165 ps | 3.20 (0 -> 63), 1.59 (31 -> 32), 0.48 (63 -> 0) | 0.041 |
| ss, 300 ps | 0.14 | 0.001 |
| ff, 120 ps | 1.01 | 0.0003 |

With this register the lead is T/2 less the fine line's delay at the old
code less the register's clock to bits: at ss, 800 MHz, about 340 ps from
code 0 (0 -> 63 reads 0.05 ps at 300 ps), about 250 ps from code 31 (31 ->
32 between -1.6 and -0.14 ps) and 165 ps from code 63 (63 -> 0 reads
0.48 ps). So the 1 ps target holds at 800 MHz where the lead is what the
register gives, except 31 -> 32 at ss, which lies between the two runs;
the carry and lock benches read the edges in the loop. The delay figures
are unchanged (tt: LSB 2.24 ps, largest step 2.95, smallest 1.48, spans
140.7 / 141.4 ps rise / fall, code-0 delay 131.6 / 129.7 ps; run 23:52).

## Release 2 part 5: bit drivers one stage to fb, two to ft (2026-12-21)

Brief: the fine code's path from the fine line's output edge to the banks
must fit the carry-down window at ss, 800 MHz (code register notes,
failure 17: 253 ps from the fine line's output rising to R(n+1) entering
it). Changes in this block: the bit drivers only (sizes under "Topology and
sizes"); no device added (36 in the bit drivers, 86 in the block); ports
unchanged. The register's pulse generator and latch changed with it (code
register notes, part 5).

Measured: the fine line's output rising (ideal 75 ps edge) to each line at
VDD/2 through the fine register (clkinv_pulse and six tspc_dff_pl, 2 fF of
route a bit) into this fine line, its input held low (a high, b low: the
rails at the register's load), six loads 32 -> 31 -> 32 -> 63 -> 0 -> 63 ->
32; design-time scratch deck of the fine register and this block at ss
(build/fp, 2026-12-21: part 4 cells 16:57, final cells 17:31). ps after
the output edge:

| figure | part 4 cells | part 5 cells | target |
|---|---|---|---|
| latch clocks pb / p | 54-56 / 115-125 | 52-53 / 88-95 | |
| latch q rising / falling | 139-142 / 169-185 | 135-138 / 138-151 | |
| ft[5] rising / falling | 316-321 / 325-343 | 260-263 / 267-284 | 230 |
| fb[5] falling / rising | 368-373 / 379-397 | 223-226 / 233-249 | 230 |
| ft[4] / fb[4], any direction | 286-310 / 342-365 | 242-257 / 202-220 | 230 |
| ft[0] / fb[0], any direction | 242-277 / 295-325 | 212-224 / 171-188 | 230 |
| every line of every bit, worst load | 397 (63 -> 0, fb[5]) | 284 (63 -> 0, ft[5] falling) | 230 |
| 32 -> 31: bit 5 released / first of bits 0-4 connected | 379 / 242 | 267 / 171 | release first |

Block benches, before and after (design-time runs at ss, 2026-12-21;
benches/blocks/fine_line_delay.sp, part 4 cells 16:56, final cells 17:38):

| figure | before | after |
|---|---|---|
| LSB (span / 63), ps | 3.471 | 3.469 |
| span code 63 - code 0, rise / fall, ps | 210.76 / 226.64 | 210.86 / 226.25 |
| largest step rise / fall, ps | 4.510 / 4.152 | 4.527 / 4.113 |
| smallest step rise / fall, ps | 2.072 / 2.759 | 2.046 / 2.756 |
| code-0 delay rise / fall, ps | 169.21 / 171.11 | 169.21 / 171.11 |
| code-63 delay rise / fall, ps | 379.97 / 397.74 | 380.08 / 397.36 |
| rising - falling span, ps | -15.87 | -15.39 |
| same code from below and above, ps | 0.14 | 0.06 |
| power code 0 / 63, uW | 207.5 / 652.7 | 207.5 / 651.2 |

(These ss figures are the line as it stands, not the older table above.)
The drivers drive gates only; the delays move only through the lines' hold
while an edge passes (the swing of a and b couples through the gates'
overlap into ft and fb, now held by I3 1.6/2.4 on fb[5] instead of
4.0/8.0).

Load bench at ss, loads just after an output rising edge as the register
makes them (benches/blocks/fine_line_load.sp pol=1 lead=165p, ideal 40 ps
ramps at the pins, final cells 17:39): first edge 31 -> 32 +0.46, 32 -> 31
+0.65, 0 -> 63 **+4.52**, 63 -> 0 +0.02, others within 0.01 ps; drift at
most 0.24 ps; bit input 9.68-9.72 fF on all six bits. The same deck with
the part 4 line (its netlist, 18:01): 31 -> 32 -1.33, 32 -> 31 -0.24,
0 -> 63 -0.45, 63 -> 0 +0.39 ps, drift 0.003 ps. So with ideal pins the
part 5 drivers lose on 0 -> 63 (late by 4.5 ps: a connect of every unit;
likely cause, not checked: fb now falls two stages before ft rises, so in
bank lo a unit is connected through its pmos while its keeper, gated by
ft, still holds xk at vdd); that load comes from code 0, about 340 ps of
lead at ss in the loop, and the carry bench (whose loads are the register's
own) reads its first edges within 0.9 LSB at ss 800 MHz. Open: check the
keeper order on 0 -> 63 (gate bank lo's keepers from fb's side, or ft
sooner).

11. **Three inverters in series were too slow for the register's window**
   (part 4 cells: 330-400 ps from the fine line's output edge to the last
   line at ss, of which 160-210 ps in this block; a 32 -> 31 load released
   bit 5 137 ps after bits 0-4 connected). Cause: fb came from ft, so it
   waited for ft and loaded it with I3 (12 um on ft[5]). Fix: fb = !f
   through one inverter, ft through two, with the latch and pulse faster
   (code register notes, part 5): 283 ps worst.
12. **The first part-5 sizing left the connect last** (I1 0.84/1.68, I3
   1.0/2.5 with its pmos wide for the release, register latch 4.5/3 um,
   pulse NAND 4 um): ft[5] rising 298-304 ps and fb[5] falling 266-273 ps;
   the carry bench at ss, 800 MHz passed the carry up but the carry down's
   first edge read -3.74 LSB (its load (k+1, 0) -> (k, 40) connects bits 5
   and 3). Cause: a connect at the load's rails needs the gate's pmos in
   bank lo and its nmos in bank hi, and the swing needs both: every edge of
   ft and fb counts, not only the release. Fix, in two steps: I3 1.4/2.2,
   I1 1.1/1.9, I2 of bits 4-5 widened, pulse NAND 5 um (bit 5's lines
   233-283 ps, carry down first edge -1.39 LSB, carry bench ss 800 MHz
   17:21-17:27); then I3 1.6/2.4, I1 1.4/2.2, I2 of bit 5 3.6/7.0, latch
   stacks 5.5/3.5 um: bit 5's connect 223-263 ps, release 233-284 ps.

## Output inverter for the pulse generator's load (2026-12-23)

13. **The output's rising edge was twice as slow as its fall.** With the
   fine register's pulse generator and latches on `out` (release 2 part 5)
   and `outbuf`, the output rose in 210 ps (10-90 %) at ss and fell in
   108 ps at the lock code, so the duty at `clk_out` read 52.87 % at ss,
   51.45 % tt and 50.55 % ff, the fine line making +1.0 to +1.4 % of it and
   `outbuf`, switching late on the slow edge, +0.3 to +1.4 % (duty notes,
   failure 1). Cause: MNO/MPO 2.0/3.3 was sized into the buffer alone.
   Fix: MPO 3.3 -> 4.0 um (the rise 176 ps at ss). Effects:

| figure | before | after | source |
|---|---|---|---|
| duty at `clk_out`, ss / tt / ff (%) | 52.87 / 51.45 / 50.55 | 51.21 / 50.04 / 49.12 | duty bench (duty notes) |
| tau0 in the lock bench's probe, tt / ss (ns) | 0.8049 / 1.0386 | 0.8071 / 1.0410 | duty bench's probe |
| fine_span_steps, ss / tt / ff | 1.6579 / - / 1.7962 (CI test run of commit e4e2e49) | 1.6587 / 1.7770 / 1.7963 | line bench |
| fine_step_ps, ss | 5.254 (same CI run) | 5.271 | line bench |
| fine_min_step_ps, ss / tt / ff | - / - / 1.88 (same CI run) | 2.948 / 2.379 / 1.911 | line bench |
| coarse_range_ns, ff | 2.8697 (same CI run) | 2.8698 | line bench |
| rising - falling span, tt / ss / ff (ps, RV8) | -4.04 / -15.39 / -6.37 | -7.41 / -20.31 / -8.79 | fine_line_delay.sp |
| LSB (span / 63), tt / ss / ff (ps) | 2.869 / 3.469 / 2.264 | 2.848 / 3.440 / 2.248 | fine_line_delay.sp |
| power code 0 / 63, tt (uW) | 217.7 / 694.5 | 221.0 / 697.6 | fine_line_delay.sp |

   Line bench: `signoff sim signoff/harnix.toml line --corner C`,
   2026-12-23 09:09-09:16 (ss and ff at once) and 09:21-09:27 (tt), on the
   cells of commit ded5fd4. `fine_line_delay.sp`: design-time runs, the netlist of
   commit 19e5d9a and the changed one at once, 2026-12-23 09:04 (ss) and
   09:43-09:45 (tt, ff). The deck's rising and falling spans part further (the higher
   threshold of the output inverter meets b's slow edges at high codes),
   while in the path with its real loads the duty's change over the whole
   code range moved from -1.50 to -1.66 % at ss (`fine_outbuf_duty.sp`,
   codes 0 and 63), about 0.03 % a code. Scaling the whole inverter twofold
   (P/N kept) halved that change but moved the loop delay by -22 to -31 ps.

