# outbuf: notes

Buffer from the fine line's output to the converter's spine driver and to the
spine replica. Ports `in out vdd vss`; in -> out is inverting (one inverter:
the fine line inverts, so the chain from `ref_in` to the spine end is
non-inverting, design failure 3).
Files: `xschem/outbuf.sch`, `benches/blocks/outbuf_spine.sp` (shared with spine).

## Topology and sizes

```
fine line's output inverter (1.8/3.6, in fine_line) -- in --[MP2 10.5, MN2 4.5, 2 fingers each]-- out
```

- Load on `out`: the converter's spine-driver input (50 fF x wire, in
  spice/harnix_core.sp and in the bench), 3 fF x wire of output wire (Cw2, in
  the cell) and the spine replica's driver A (3/7.5 um, about 15 fF).
- The taper is the fine line's 1.8/3.6 um output inverter, then this one at a
  fanout of about 3.5 each.
- P/N 2.33: rise and fall delays within 0.5 ps at tt.
- Cw1 1 fF x wire on `in` (the cell's own input wire; the fine line carries
  its 2 fF route to this cell).
- Netlist: 2 kit devices (nf=2 each), 2 wire capacitors.

## Measured (benches/blocks/outbuf_spine.sp, 800 MHz)

Design-time runs of benches/blocks/outbuf_spine.sp at tt, ss and ff,
2026-12-20 23:11-23:12 (one at a time). The input `fl` is driven by a stand-in
for the fine line's output inverter (1.8/3.6 um, its schematic's sizes, with
its 2 fF x wire route), itself driven by 100 ps 10-90 % edges standing for the
fine line's loaded node at mid code.

| figure | budget | tt | ss | ff |
|---|---|---|---|---|
| delay, out rise / out fall (ps) | <= 150 ss | 60.0 / 59.6 | 76.4 / 82.2 | 46.8 / 43.7 |
| out 10-90 % edge, rise / fall (ps) | | 90.0 / 71.3 | 114.4 / 100.5 | 70.3 / 52.8 |
| input edge at `fl` (10-90 % fall, ps) | | 57.7 | 72.1 | 50.5 |
| duty share (high-time change of `out` against `fl`'s low time, / T, %) | whole path <= 1.5 | -0.03 | +0.47 | -0.24 |
| duty share, outbuf + spine (%) | whole path <= 1.5 | +0.00 | +0.14 | -0.11 |
| power, outbuf alone incl. the 50 fF (mW) | outbuf + spine <= 1.4 tt | 0.198 | 0.195 | 0.199 |

All met. outbuf's rise and fall delays part at ss and ff (PMOS and NMOS
follow the corners differently), and the spine's part the other way, so the
two together move the duty by 0.14 % at most.

In the path the input edge is the fine line's own (output inverter 2.0/4.0
um since release 4, with the fine register's pulse generator on the same
node), not the stand-in's, and the duty is read at `out`, before the spine.
There outbuf's share at the lock codes is +0.83 % ss, +0.08 % tt, -0.05 %
ff (duty bench, commit ded5fd4; +1.40, +0.50, +0.29 % with the fine line's
3.3 um output pfet, whose slow rising edge outbuf followed late: duty
notes, failure 1).

## Design failures (cause and fix)

1. **First sizing (0.84/2.1 then 3/7.5 into 50 fF and a 20 fF spine input)**:
   141 ps at tt. Cause: fanout 5.5 and then 7. Fix: stage 2 4.5/10.5 and a lighter spine input
   (spine driver 3/7.5 instead of 4/10).
2. **P/N = 2 in both stages** (to favour the slower PMOS): duty share
   +1.9 %. Cause: the fall got 23 ps slower than the rise. Fix: P/N 2.5 and 2.33.
3. **Chain polarity (found at integration).** The fine line inverts (two loaded
   stages and an output inverter), and rx, the coarse line, this buffer and the
   spine were non-inverting, so the spine end's rising edge came from the
   reference's falling edge: the loop would lock to T/2 and the reference's
   duty would enter the static error. Fix: outbuf is now one inverter (the
   second stage above, MP2 10.5 / MN2 4.5, 2 fingers), driven by the fine
   line's 1.8/3.6 um output inverter, which is the first stage of the taper.
   The chain is non-inverting again and one stage shorter.
4. **The block bench kept the two-stage buffer's assumptions after failure 3.**
   It timed `out`'s rising edge from `fl`'s rising edge, which in the inverting
   buffer is the next period's edge (outbuf "703 ps" at tt, duty share 2.4 %,
   design-time run at about 22:39), and drove `fl` from a 0.42/1 um inverter with a
   260 ps edge into outbuf's 15 um of gate. Fix: the bench follows the chain's
   polarity (fl falls -> out rises) and drives `fl` from the fine line's own
   1.8/3.6 um output inverter.
