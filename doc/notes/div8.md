# div8: notes

Divide-by-8 that makes the logic clock (62.5-100 MHz) from the receiver
output (500-800 MHz), and the select of the sign retiming. Ports `in rst
out phase5 vdd vss` (`phase5` since the sign retiming of integration notes,
section 23; the alive divider leaves it open). Files: `xschem/div8.sch`,
sub-cell `xschem/div8_t2.sch` / `.sym`; benches
`benches/blocks/div8_tran.sp` (800 MHz), `benches/blocks/div8_tran500.sp`
(500 MHz), `benches/blocks/div8_hold.sp` (input stopped low, then high),
power with the flops in `benches/blocks/tspc_power.sp`; plot
`doc/plots/div8_tt.png`.

## Topology and sizes

```
in -> [div8_t2] -o1-> [div8_t2] -o2-> [div8_t2] -o3-> inv (0.84/0.42) -> inv (1.68/0.84) -> out
```

- div8_t2: a positive-edge TSPC flop whose stage-3 output o is its own
  data, so o toggles on every rising clock edge. Ripple: each stage is
  clocked by the previous o. Because every stage toggles on rising edges
  only, out is 50 % whatever the duty of `in`; the residual (0.1-0.2 %) is
  the difference of the last stage's rise and fall delays.
- Static (since 2026-12-22, design failure 2): the stage holds every node
  that drives a gate with its clock stopped high or low, as tspc_dffr does.
  The alive divider (harnix_path, div8 on clk_out) stops with the line.
  While clk = 1, x/y are a latch: MN1B (gate y) blocks x from falling, so x
  keeps the old !o and y = 0 stays driven by MN2-MN3 after o rises; MPKX
  (gate y) holds x = 1 there, MPK (gate x) holds y = 1 and MNKX (gate xb,
  through MN3) holds x = 0 after o falls. While clk = 0, MPK2 (gate ob, from
  p1, so through MP2) holds o = 1 and MNK2 (gate ob, through MN5) holds
  o = 0. ob and xb are minimum inverters for the keepers only. No keeper
  fights a transition (each is off, or cut from its supply, when its node
  must change), so all are minimum devices.
- Sizes (um): MP1 = MP2 = 1.0 (x rise, two in series), MN1 = MN1B 0.42, MP3
  0.42, MN2 = MN3 = 0.84, MP4 1.5 (1.0 before the keepers: 1.5 wins back
  their load on y and o), MN5 = MN4 = 0.64; keepers and the two inverters
  0.42 / 0.15. Margin: the divider still divides at 1.25 GHz at ss
  (div8_tran.sp with tck=0.8n: period 6.40 ns, duty 49.8 %; 49.3 % dynamic).
- Reset: MNRO (0.84) pulls o to 0; MNRX (0.42) pulls x to 0 through MN3,
  only while the stage's clock is 1, so y stays precharged and MP4 stays off
  (no fight with stage 1). With o1 = o2 = 0, stages 2 and 3 see a clock held
  low. Out is 0 within one input period of rst rising with out high (about
  200 ps at ss).
- phase5 = !o1 & o2 & !o3, a NAND2 of o2 and the buffer's ob, then a NOR2
  with o1: high for the input period that starts at the fifth rising edge
  after the one that raises out. Both its edges follow o1 by one gate, so
  they fall inside the input's high phase; o2 and o3 change only while
  o1 = 1, which holds the NOR low, so phase5 never glitches. The NOR's
  pull-ups are 0.84 (two in series into the 5 fF en input of clkinv_en),
  the rest minimum, so o1, o2 and ob carry one small gate more.
- Output buffer: two inverters; the second (1.68/0.84) gives about 100 ps
  edges into the 20 fF of the logic's clock pin and wiring; the first
  isolates o3 from the load.
- Wire estimates (x `wire`): 1 fF on o1 and o2, 0.5 fF on each o, 0.2 fF on
  x, y, ob and xb, 0.5 fF between the buffers.
- Device count: 75 kit devices (3 x 21 + 4 + 8 for phase5; 37 dynamic
  before the keepers), 20 wire capacitors. The core holds two div8 (clk_lgc
  on ref_rx, alive on clk_out): 1622 kit devices in harnix_core with the
  sign retiming of section 23 of the integration notes
  (`python3 tools/device_count.py harnix_core spice/*.sp build/sch/*.spice`).
  Input capacitance 3.5 fF (charge over one rising edge).

## Measured (out loaded by 20 fF; in 0..vdd, 60 ps 10-90 % edges)

Static stage (2026-12-22, design-time runs 01:03-01:10 UTC, `tclsh
benches/blk.tcl DECK CORNER`); the dynamic stage's figures (same decks, same
session, before the change) in brackets.

| figure | target | tt | ss | ff | deck |
|---|---|---|---|---|---|
| out period at 800 MHz (ns) | 10 | 10.000 (10.000) | 10.000 (10.000) | 10.000 (10.000) | div8_tran |
| duty at 800 MHz (%) | ~50 | 49.85 (49.63) | 49.86 (49.53) | 49.81 (49.65) | div8_tran |
| out period at 500 MHz (ns) | 16 | 16.000 (16.000) | 16.000 (16.000) | 16.000 (16.000) | div8_tran500 |
| duty at 500 MHz (%) | ~50 | 49.90 (49.77) | 49.91 (49.71) | 49.87 (49.77) | div8_tran500 |
| out while rst = 1, in toggling (mV) | 0 | 0.0005 (0.0005) | 0.006 (0.006) | 0.0001 (0.0002) | div8_tran |
| out from one in period after rst rises with out high, to the end (mV) | 0 | 0.0005 (0.0005) | 0.006 (0.006) | 0.0001 (0.0001) | div8_tran, div8_tran500 |
| first in rise after release -> out rise, 800 MHz (ps) | ss: +10 at most | 465.1 (468.7) | **610.0 (608.0): +2.0** | 368.6 (379.9) | div8_tran |
| the same at 500 MHz (ps) | | 467.5 (470.8) | 612.2 (609.9): +2.3 | 372.3 (380.7) | div8_tran500 |
| power, 800 MHz, 20 fF load (uW) | div8 + 41 flops <= 400 tt | 73.8 (44.1) | 69.2 (41.8) | 78.5 (46.7) | div8_tran |
| power, 500 MHz (uW) | | 46.3 (27.5) | 43.5 (26.3) | 49.2 (29.1) | div8_tran500 |
| input capacitance (fF) | | 3.5 (3.5) | 3.4 (3.4) | 3.6 (3.5) | div8_tran |
| input stopped low 100 ns, then high 100 ns: drift of every stage's x, y, o, ob, xb and of out (mV) | held | - | 0.71 at most; out 0.00 | 0.24 at most; out 0.00 | div8_hold |
| out period after each stop (ns) | 10 | - | 10.000 / 9.998 | 10.000 / 9.999 | div8_hold |

The delay row is the clk_lgc divider's delay in the core (ref_rx -> clk_lgc):
within 2.0 ps of the dynamic stage at ss (the brief's limit: about 10 ps),
shorter at tt and ff. The power is the keepers' cost: the two inverters,
the gates on x and y, and MP4 1.5: +27 uW at ss, +30 uW at tt. With the
three fast flops, clkinv and the 38-flop code register at 800 MHz, tt:
308.4 uW in all (tspc_power.sp, run 2026-12-22 01:17 UTC), of which div8
75.0 uW (279 and 45 with the dynamic stage): within the 400 uW. The core's
second div8 (alive, on clk_out) costs about the same again; it is not in
that budget row.

div8_hold covers all four held states of a stage: stopped low, stage 1
holds o = 0 (clk = 0), stage 2 o = 1 (clk = 0), stage 3 o = 0 (clk = 1);
stopped high, stage 1 o = 1 (clk = 1), stage 2 o = 0 (clk = 1), stage 3
o = 0 (clk = 0). Runs 2026-12-22 01:10 UTC at ss (110 C) and ff.

## Design failures, cause and fix

1. **A 500 MHz run of div8_tran.sp with `tck=2n` on the blk.tcl command
   line ran at 800 MHz.** Cause: blk.tcl writes key=value `.param` lines
   before the deck body, and the deck's own `.param tck=1.25n` comes later and
   wins. Fix: a second deck, div8_tran500.sp (tck = 2n).

2. **The dynamic stage lost its state when its clock stopped (DR3's
   watchdog case, integration notes section 21).** The alive divider is a
   div8 on clk_out; with the line dead, a stage stopped with clk = 1 and
   o = 0 had x floating at 0 (MP2 off, MN1 off), which leaked up through
   MP1 until MN2 discharged y and o rose; stopped with clk = 0, o floated
   (MP4 and MN4 off). At ss (110 C) o2 passed vdd/2 12 ns after the line's
   last edge and faked an alive change, which put the watchdog's preset one
   clk_lgc edge late. Fix: the static stage above (keepers on x, y and o,
   tspc_dffr's scheme), checked by div8_hold.sp and the start-up bench's
   stuck runs.
3. **The first static stage (tspc_dffr's keepers as they are: MNKX gated
   by ob with L = 2, MPK2 and MNK2 with L = 1, MP4 1.0) was 113 ps slower
   at ss (721 against 608 ps) and took twice the power.** Cause, from
   variants of the stage in div8's first-edge delay (each keeper group
   alone): ob's inverter on o costs about 11 ps a stage, MN1B and MPKX on y
   about 12, and MNKX gated by ob charges m to vdd through x = 1 while
   clk = 0 (state o = 0), which MN3 has to discharge before y falls: 13
   ps a stage. Fix: MNKX gated by a separate xb (off whenever x = 1: no race
   and m untouched), MPK2 from p1 (cut off by MP2 when o must fall, so no
   fight and no long channel), all keepers minimum, and MP4 1.0 -> 1.5 (in
   the dynamic stage alone, -66 ps for div8). Long-channel keepers are not
   needed where no keeper fights.
4. **Keepers gated by x instead of ob (to spare o the inverter) lock up at
   clk fall.** While clk = 0, x is !o, but after a rising o x stays 1 until
   y is precharged and MN1B lets MN1 pull it down; an o = 0 keeper gated by
   x drains o through MN5 meanwhile, which weakens MN1, and o and x settle
   near 1 V (ss). The o = 0 keeper needs a true !o: ob.

## Open

- If the receiver's clock stops (no reference), the divider holds its
  state (static since failure 2); the logic clock then stops at a defined
  level. Start-up goes through rst, which makes the state known.
