# outbuf: notes

Buffer from the fine line's output to the converter's spine driver and to the
spine replica. Ports `in out vdd vss`; in -> out is non-inverting.
Files: `xschem/outbuf.sch`, `benches/blocks/outbuf_spine.sp` (shared with spine).

## Topology and sizes

```
in --[MP1 3/0.15, MN1 1.2/0.15]-- o1 --[MP2 10.5/0.15, MN2 4.5/0.15, 2 fingers each]-- out
```

- Load: 50 fF x wire (the converter's spine-driver input, in the bench), 3 fF x wire
  of output wire (in the cell), and the spine replica's input (about 15 fF).
- Stage 1: about 7 fF of input capacitance. The fine line's output inverter (1/0.42 um
  per the brief) gives a 68 ps edge at tt into it. A bigger stage 1 cuts outbuf's
  delay only by moving delay into the fine line (1.6/4: outbuf -10 ps at ss,
  fl edge 78 -> 100 ps).
- Two stages at a fanout of about 3.5 each: a sweep at ss of stage 1 (0.84-1.6 um NMOS)
  and stage 2 (3.4-8 um NMOS) found this point within 3 ps of the best.
- P/N 2.5 then 2.33: rise and fall delays within 1.3 ps at tt, 2 ps at ss.
- Netlist: 4 kit devices, 2 wire capacitors.

## Measured (benches/blocks/outbuf_spine.sp, 800 MHz, 60 ps source edges)

| figure | budget | tt | ss | ff |
|---|---|---|---|---|
| delay rise / fall (ps), driven by the 1/0.42 inverter | <= 150 ss | 127.0 / 128.3 | **165.7 / 167.7** | 99.2 / 99.4 |
| delay (ps), driven by the fine line's actual 1.8/3.6 output inverter | <= 150 ss | 116.7 | 148.4 | |
| input edge (fl, 10-90 % rise, 1/0.42 driver) (ps) | | 68 | 78 | 67 |
| duty share at out (high-time change / T, %) | <= 0.5 | +0.10 | +0.16 | +0.01 |
| power, outbuf alone incl. the 50 fF (mW) | outbuf + spine <= 1.4 tt | 0.258 | 0.250 | 0.265 |

Open against the budget: the ss delay with the brief's 1/0.42 driver, 166-168 ps against 150.
The fine line's notes give its output inverter as 1.8/3.6 um. With that
driver, outbuf meets the budget at ss (148 ps: the same deck with drvn=1.8 drvp=3.6 in
its `.param` line). nfet_01v8_lvt in both stages saves only about 4 % (161 ps ss)
and was not kept.

## Design failures (cause and fix)

1. **First sizing (0.84/2.1 then 3/7.5 into 50 fF and a 20 fF spine input)**: 141 ps at tt.
   Cause: fanout 5.5 and then 7. Fix: stage 2 4.5/10.5 and a lighter spine input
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
   The chain is non-inverting again and one stage shorter. The delay and duty
   of the new buffer are measured in the line path by the line and lock
   benches (figures in the README's results table); the table above is the
   first cut's.
