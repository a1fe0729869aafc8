# tapdec

5-to-32 one-hot decoder beside the coarse line (release 2, RV13): the code
register holds the 5-bit tap code and `tapdec` drives the 32 entry gates'
select inputs. Ports `tap[4:0] sel[31:0] vdd vss` (symbol `xschem/tapdec.sym`);
`sel[k] = 1` for `tap == k`, every other `sel` 0.

## Sources

| file | what |
|---|---|
| `xschem/tapdec.sch`, `xschem/tapdec.sym` | the decoder, flat, vector device instances |
| `benches/blocks/tapdec_settle.sp` | settling and 50 % delay of 12 one-hot changes k -> k+-1 (all bits moving: 15 -> 16, 16 -> 15, 7 -> 8, 31 -> 30 ...), worst glitch on the other selects |

## Topology

Static CMOS, three gate levels:

- `tn[4:0] = ~tap[4:0]`: five inverters.
- Predecoder A: `a_n[i] = NAND2` of `tap[1]`/`tn[1]` and `tap[0]`/`tn[0]`,
  low for `tap[1:0] == i` (4 lines, each to 8 final gates).
- Predecoder B: `b_n[j] = NAND3` of `tap[4:2]`/`tn[4:2]`, low for
  `tap[4:2] == j` (8 lines, each to 4 final gates).
- `sel[4j + i] = NOR2(a_n[i], b_n[j])`.

A bit that enters a predecoder directly goes through two levels; its
complement through three. 202 devices (10 + 16 + 48 + 128) and 44 wire
capacitors.

## Sizes (L = 0.15 um)

| device | W (um) | reason |
|---|---|---|
| MTP / MTN [4:0] | 5 / 2 | complement of each bit: 2 (bits 1:0) or 4 (bits 4:2) predecoder inputs, 20-40 fF |
| MAP1, MAP0 / MAN1, MAN0 [3:0] | 6 / 4 | NAND2: a_n drives 8 NOR2 inputs (4.8 um each) + 8 fF wire, about 65 fF |
| MBP4..2 / MBN4..2 [7:0] | 3 / 4 | NAND3: b_n drives 4 NOR2 inputs + 5 fF wire, about 35 fF |
| MSPA, MSPB / MSNA, MSNB [31:0] | 3.6 / 1.2 | NOR2: sel drives one entry gate's select input (MEQ + MES, 2 um; 3.2 um at tap 0) + 3 fF wire; wider pfets load the predecoders more than they gain |
| Cwa, Cwb, Cws | 8, 5, 3 fF x wire | a_n past 8 final gates (about 60 um), b_n past 4 (30 um), final gate to its entry gate (20 um) |

Input load on each tap bit (estimate from gate areas, not measured): tap[1:0]
about 40 fF (inverter + 2 NAND2 inputs), tap[4:2] about 50 fF (inverter + 4
NAND3 inputs): the code register's flops drive these.

## Measured against budget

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

- **Settling at ss: about 330 ps against 150.** Three levels (inverter,
  NAND2/NAND3 with fan-out 8 or 4, NOR2 with a 2-high pfet stack) at 1.71 V,
  110 °C: at ss the inverter took 49 ps, a_n rising 112 ps, sel falling 95
  ps to 50 % in the 0 -> 1 change (debug run 23:26). The code-load window of
  the architecture ("Update timing") is 350 to 500 ps before the next rising
  edge; the decoder fits inside it at ss only with the whole window, where
  150 ps was the target. Faster would need the complement from the register
  (drop the inverter level: each flop's second output) or a fourth,
  buffering level sized for fan-out 4.
- The glitches (60 mV worst at ss) are far from an entry gate's threshold;
  they only matter while `in` is high, which the load window excludes.

## Design failures (cause, fix)

1. **First sizing settled in 560 ps at ss.** Cause: 1.5 um predecoder pfets
   driving 8 NOR2 inputs of 3 um each (about 45 fF): a_n rose in about
   300 ps; NOR2 pull-downs of 0.6 um. Fix: predecoders 4-6 um, NOR2 3.6 / 1.2
   um: 328 ps.
2. **Wider still was slower.** NAND2 pfets 8 um, NOR2 nfets 2 um, inverters
   2.5/6 um: 352 ps at ss: the NOR2 input load (and the inverters' on the tap
   bits) grew faster than the drive. The 4-6 um sizing is kept.
3. **Bench: `rise=last` reads the last crossing of the whole run**, not the
   one after the change: use `rise=1 td=` from the change.
