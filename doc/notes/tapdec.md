# tapdec

5-to-32 one-hot decoder beside the coarse line (release 2, RV13): the code
register holds the 5-bit tap code and `tapdec` drives the 32 entry gates'
select inputs. Ports `tap[4:0] tapn[4:0] sel[31:0] vdd vss` (symbol
`xschem/tapdec.sym`; release 2 part 4: `tapn = ~tap` comes from the code
register, each tap latch's other node, and the decoder's input inverters
went); `sel[k] = 1` for `tap == k`, every other `sel` 0. The architecture's
table ("Harnix — architecture and budgets", section "Blocks") still lists
`tap[4:0] sel[31:0] vdd vss` (pending list).

## Sources

| file | what |
|---|---|
| `xschem/tapdec.sch`, `xschem/tapdec.sym` | the decoder, flat, vector device instances |
| `benches/blocks/tapdec_settle.sp` | settling and 50 % delay of 12 one-hot changes k -> k+-1 (all bits moving: 15 -> 16, 16 -> 15, 7 -> 8, 31 -> 30 ...), worst glitch on the other selects |

## Topology

Static CMOS, two gate levels from either polarity of a tap bit:

- Predecoder A: `a_n[i] = NAND2` of `tap[1]`/`tapn[1]` and `tap[0]`/`tapn[0]`,
  low for `tap[1:0] == i` (4 lines, each to 8 final gates).
- Predecoder B: `b_n[j] = NAND3` of `tap[4:2]`/`tapn[4:2]`, low for
  `tap[4:2] == j` (8 lines, each to 4 final gates).
- `sel[4j + i] = NOR2(a_n[i], b_n[j])`.

192 devices (16 + 48 + 128) and 44 wire capacitors (part 3: 202, with five
input inverters making the complements: a complement went through three
levels).

## Sizes (L = 0.15 um)

| device | W (um) | reason |
|---|---|---|
| MAP1, MAP0 / MAN1, MAN0 [3:0] | 6 / 4 | NAND2: a_n drives 8 NOR2 inputs (4.8 um each) + 8 fF wire, about 65 fF |
| MBP4..2 / MBN4..2 [7:0] | 3 / 4 | NAND3: b_n drives 4 NOR2 inputs + 5 fF wire, about 35 fF |
| MSPA, MSPB / MSNA, MSNB [31:0] | 3.6 / 1.2 | NOR2: sel drives one entry gate's select input (MEQ + MES, 2 um; 3.2 um at tap 0) + 3 fF wire; wider pfets load the predecoders more than they gain |
| Cwa, Cwb, Cws | 8, 5, 3 fF x wire | a_n past 8 final gates (about 60 um), b_n past 4 (30 um), final gate to its entry gate (20 um) |

Input load on each tap bit and on each complement (estimate from gate areas,
not measured): tap[1:0] / tapn[1:0] 2 NAND2 inputs (20 um, about 30 fF),
tap[4:2] / tapn[4:2] 4 NAND3 inputs (28 um, about 45 fF): one inverting
driver each in the code register.

## Measured against budget

### Release 2 part 4: complements from the register (design-time runs 2026-12-21)

`benches/blocks/tapdec_settle.sp` at ss (12:25-12:26) and tt (13:18-13:19),
the complements ideal and simultaneous with the bits (B-sources
`vdd - v(t)`), the same 12 changes and 3 fF loads as below:

| figure | budget | ss, part 4 | tt, part 4 | ss, part 3 |
|---|---|---|---|---|
| settling, worst of 12 changes (ps) | <= 150 ss | 256.7 | 200.8 | 327.9 |
| 50 % delay, worst of 12 changes (ps) | | 188.8 | 149.2 | about 256 |
| worst glitch on another select (mV) | report | 68.9 | 72.5 | 60.5 |

In place, with the register's drivers (their t and tn edges are not
simultaneous: each polarity's rising edge is the fast one),
`benches/blocks/register_load.sp` at ss (12:46-12:49; taps 21 <-> 10, every
bit moving): ref_rx falling to the new select rising through VDD/2 490-504
ps, to the old one falling 481-482 ps. In the carry bench at ss, 800 MHz
(taps 0 <-> 1, one bit moving, 12:40-12:46): new select 481-486 ps, old
select released 594-604 ps, against the low phase of 623-624 ps (tap margin
19.5 / 29.7 ps; part 3: -49 / 44 ps). The old select is released by a
falling decoder input, which the register drives from the latch node that
rises second (code register notes, "Sizes and reasons").

Design-time runs of `benches/blocks/tapdec_settle.sp`, 2026-12-20 (each
select loaded with 3 fF for its entry gate, tap bits switching together with
30 ps edges). Settling: from the tap bits' mid-swing to the later of the new
select passing 90 % and the old one passing 10 %; delay: the same to 50 %.

| figure | budget | tt | ss | ff |
|---|---|---|---|---|
| settling, worst of 12 changes (ps) | <= 150 ss | not run | 327.9 (23:26) | not run |
| 50 % delay, worst of 12 changes (ps) | | not run | about 256 (0 -> 1, debug run 23:26) | not run |
| worst glitch on another select (mV) | report | not run | 60.5 (23:26) | not run |

tt and ff were not run before the report deadline (the coarse line's
mismatch run held the one ngspice slot). The deck's 50 % delay column was
added after the ss run; the ss figure above is from a debug run of the same
netlist.

### Not met

- **Settling at ss: 257 ps against 150** (part 4, two levels, complements
  from the register; 328 ps with three). Still over the budget: the NAND
  and NOR2 levels with fan-out 8 or 4 take about 210 ps at ss from a
  driver's mid-swing to the select's (carry bench, 0 <-> 1). Part 3, three levels (inverter,
  NAND2/NAND3 with fan-out 8 or 4, NOR2 with a 2-high pfet stack) at 1.71 V,
  110 °C: at ss the inverter took 49 ps, a_n rising 112 ps, sel falling 95
  ps to 50 % in the 0 -> 1 change (debug run 23:26). The code-load window of
  the architecture ("Update timing") is 350 to 500 ps before the next rising
  edge; the decoder fits inside it at ss only with the whole window, where
  150 ps was the target. Faster would need the complement from the register
  (drop the inverter level: each flop's second output) or a fourth,
  buffering level sized for fan-out 4.
- The glitches (69 mV worst at ss, part 4) are far from an entry gate's threshold;
  they only matter while `in` is high, which the load window excludes.

## Design failures (cause, fix)

4. **The inverter level did not fit the tap window at ss, 800 MHz** (part 3:
   the register's bits at 322-397 ps after ref_rx fell, the decoder about
   280 ps more, against 623 ps; carry bench tap margin -49 ps). Fix: the
   register gives both polarities (`tapn`), the decoder is two levels
   (tap margin +19.5 ps at ss, 800 MHz, the carry up's first edge no longer
   a coarse step late).

1. **First sizing settled in 560 ps at ss.** Cause: 1.5 um predecoder pfets
   driving 8 NOR2 inputs of 3 um each (about 45 fF): a_n rose in about
   300 ps; NOR2 pull-downs of 0.6 um. Fix: predecoders 4-6 um, NOR2 3.6 / 1.2
   um: 328 ps.
2. **Wider still was slower.** NAND2 pfets 8 um, NOR2 nfets 2 um, inverters
   2.5/6 um: 352 ps at ss: the NOR2 input load (and the inverters' on the tap
   bits) grew faster than the drive. The 4-6 um sizing is kept.
3. **Bench: `rise=last` reads the last crossing of the whole run**, not the
   one after the change: use `rise=1 td=` from the change.
