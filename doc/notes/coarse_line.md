# coarse_line

32 inverter-pair delay stages with a select NAND2 on every tap and a
five-level NAND2/NOR2 tree: `out` = OR of the selected taps. Ports
`in sel[31:0] out vdd vss` (symbol unchanged).

## Sources

| file | what |
|---|---|
| `xschem/coarse_line.sch` | top: `XS[31:0]` stages, tree levels 2 to 5, output NAND2, dummy load on tap 31 |
| `xschem/coarse_line_stage.sch/.sym` | one stage: inverter pair `in -> mid -> tap`, mid-node load, select NAND2 `nd = !(sel & tap)` |
| `xschem/coarse_line_l2.sch/.sym` ... `_l5` | tree levels: NAND2, NOR2, NAND2, NOR2, each with mirrored stacks |
| `benches/blocks/coarse_line_taps.sp` | in -> out at taps 0, 1, 2, 7, 8, 15, 16, 31; the steps of all 31 stages; fall - rise |
| `benches/blocks/coarse_line_power.sp` | supply power at 800 MHz, tap 15 |
| `doc/plots/coarse_line_taps.png` | tap delay against tap, per corner |

## Topology and sizes

- Stage: two equal inverters, W = 1.0 / 2.0 um, L = 0.17 um. The mid node carries
  a pfet cap, W = 1.8 um, L = 0.15 um, with source, drain and bulk on vdd. The tap
  node carries the select NAND2's tap input, a pfet of 1.2 um (at vdd when not
  selected) and an nfet of 0.64 um (floating stack, so little charge). The mid pfet
  is a copy of that load, so C(mid) = C(tap) as a function of voltage at every
  corner. For equal node loads a pair's rising-edge delay (A falls, B rises)
  equals its falling-edge delay (A rises, B falls), whatever the inverters'
  p/n ratio. Measured rise - fall: <= 0.2 ps a stage at tt, ss and ff.
- Select NAND2 per tap. The tap nfet sits on top of the stack, so the internal
  node of a selected tap is held at 0 by the select nfet. The select devices are
  static.
- Tree: q = NAND2(nd), r = NOR2(q), u = NAND2(r), w = NOR2(u), out = NAND2(w). On the
  rising edge every level switches through one parallel device (NAND pfet, NOR nfet).
  Each gate's stack is split into two mirrored halves (a over b in parallel with
  b over a). Both inputs then see the same internal node, so a tap's position
  in the tree does not change its delay. Inputs are in reflected order (odd
  gates swapped), so adjacent taps change input position at one level only.
- Tap 31 drives a dummy inverter input (MDP/MDN), so stage 31 has the same load
  as the other stages.
- Wire estimates (x `wire`): mid 0.5 fF, tap 1.0, nd 1.0, levels 2 to 5: 1.5, 2.5,
  3.5, 4.0 fF (longer as a level spans more stages), out 2.0 fF.
- Noise: L = 0.17 is the longest length that still gives the step (L = 0.3 gives
  200 to 250 ps a stage even unloaded). The load is a MOS capacitor, not a starved
  current.
- Step at ss (118.7 ps) is a little under the brief's 125-140 ps; ff, the binding row, sets the size.
- Devices: 476 (stage 9 x 32, tree 6 x 30, output NAND2 6, dummy 2). This is
  about 17 ms of ngspice time per time point in the loop run.

## Measured against budget

Deck `benches/blocks/coarse_line_taps.sp` (taps), `benches/blocks/coarse_line_power.sp`
(power), run with `tclsh benches/blk.tcl DECK CORNER`.

| figure | budget | tt | ss | ff |
|---|---|---|---|---|
| range, tap 31 - tap 0 (ns) | >= 2.0 ff (aim 2.15) | 2.854 | 3.678 | 2.209 (1) |
| mean step (ps) | ~70 ff, 90-100 tt, 125-140 ss | 92.1 | 118.7 | 71.3 (1) |
| out steps across tree positions (0-1, 1-2, 7-8, 15-16) | +-10 % | -0.16 ... +0.08 % | -0.07 ... +0.09 % | tree delay tap 31 - tap 0: +1.0 ps (1) |
| stage steps, all 31 (tap nodes) | +-10 % | -0.17 ... +1.05 % | -0.08 ... +1.00 % | - |
| tap 0 delay in -> out (ps) | <= 200 ss | 444 | 577 | 347 (1) |
| fall - rise delay at tap 0 / tap 31 (ps) | keep close (duty) | 3.2 / 0.4 | 5.0 / 6.4 | 1.8 / -0.6 (1) |
| power, 800 MHz, tap 15 (mW) | <= 2.0 tt | 1.86 | - | - |

(1) ff comes from single-tap runs of the same netlist (taps 0 and 31, one edge
pair each, `in -> out`). The full taps deck was stopped at ff to keep to the
time limit. Its rerun is open.

Tap 0 misses its budget by a wide margin. See failure 7 below. The step's
corner spread, ss/ff = 1.66, is that of an inverter, and rise - fall stays
small at every corner.

## Design failures (cause, fix)

1. **Inverters at twice the minimum length are too slow.** Cause: at L = 0.3 um
   a pair takes 200 to 250 ps even with minimum loads (step target ~95 ps at tt).
   Fix: L = 0.17 um with wider devices and a MOS load.
2. **An nfet mid-node load balanced rise and fall at tt only.** Measured rise - fall:
   +1.0 ps a stage at ss and -0.4 at ff, about 30 ps of duty drift over 31 stages.
   Cause: an unselected NAND2 input looks like a pfet capacitor, because its pfet has
   source and drain at vdd and its nfet stack floats. An nfet capacitor on mid has
   the opposite C(V). Fix: a pfet capacitor on mid that copies the tap load. Residual
   <= 0.2 ps a stage at every corner.
3. **NAND2 -> NAND4 -> NOR2 -> NAND4 tree: slow and lopsided.** At tt the tree took
   281 ps on the rising edge and ~400 ps on the falling edge, a 123 ps duty shift.
   Cause: the falling edge goes through 4-high nfet stacks and 2-high pfet stacks,
   and the NAND4 parasitics are large. Fix: NAND2/NOR2 levels, sized so that
   rise = fall.
4. **AOI22 first level (two taps a gate): steps of +45 % / -44 %.** Cause: the
   pfet pair nearest vdd drags the internal pfet node when the far pair switches.
   With wide select pfets this node is large, so a tap's delay depended on its
   pair position. Fix: one NAND2 per tap, as in the specification.
5. **Stack position in the tree: +-12 ps steps (13 % at tt).** Cause: the static
   high inputs hold the stacks on. An input low in the stack charges the internal
   node with the output, an input next to the output does not; every level adds
   about 12 ps between its two positions. Reflected input order alone leaves this
   as the step error. Fix: mirrored half stacks in every tree gate (+62 devices).
   Measured position effect: 0.0 ps rising, <= 1.2 ps falling.
6. **Power 2.33 mW with 2.1 um tap pfets.** Cause: a large tap load plus its mid
   copy plus wider inverters. Fix: tap pfet 1.2 um, mid copy 1.8 um, inverters
   1.0/2.0 um: 1.86 mW.
7. **Tap 0 <= 200 ps at ss is not reachable (open).** Tap 0 includes one stage
   (88 ps tt, ~110 ss) and a 32-to-1 OR in static CMOS: at least four levels with
   fan-in <= 4. On SKY130 with the estimated wires, every level takes 45 to 110 ps
   at tt, and rise = fall (duty) forbids skewing the gates. Every tree tried here
   came out at 265 to 360 ps at tt. The balanced, position-free tree is 356 ps at
   tt. Raised for the architecture (tau0 budget; at ss 800 MHz the loop may lock at
   N = 2, which the architecture already plans for).
