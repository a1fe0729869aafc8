# spine: notes

Replica of the converter's clock spine, from outbuf's output to the spine end
(the detector's fb input). Ports `in out vdd vss`; in -> out is non-inverting.
Files: `xschem/spine.sch`, `benches/blocks/outbuf_spine.sp` (shared with outbuf).

## Topology and sizes

```
in -> A (3/7.5) -> [30f | 230 ohm | 30f] -> B (4/9.2) -> [30f | 230 ohm | 30f] -> C (1.5/3.5) -> D (0.6/1.5) -> out
```

- Wire: 1.2 mm of met2 at 0.3 um (0.125 ohm/sq, about 0.1 fF/um), as two 0.6 mm
  segments, each one pi section of 230 ohm and 60 fF, all x `wire`. R and C
  are plain SPICE elements: they are the estimated wire model.
- A stands for the converter's spine driver (about 15 fF input on outbuf), B is the
  mid-spine repeater, C-D is the end buffer. D is small so that the spine-end
  edge into the detector's 5 fF is near ref_in's 60 ps at tt.
- The wire length was set to give about 250 ps at tt. Its ss/tt delay ratio is about 1.35,
  so about 259 ps at tt is the most that keeps ss within 350 ps.
- P/N of B (2.3) and D (2.5) balance the chain's duty: +0.33 % tt, +0.40 % ss,
  -0.44 % ff (outbuf and spine together).
- Netlist: 8 kit devices, 2 wire resistors, 5 wire capacitors.

## Measured (benches/blocks/outbuf_spine.sp, 800 MHz, 60 ps source edges, 5 fF x wire load)

| figure | budget | tt | ss | ff |
|---|---|---|---|---|
| delay in -> out, rise / fall (ps) | ~250 tt, <= 350 ss | 254.6 / 257.6 | 344.1 / 347.1 | 188.1 / 182.4 |
| spine-end 10-90 % rise / fall (ps) | 30-90 at tt | 57.9 / 48.8 | 73.9 / 75.5 | 46.8 / 32.4 |
| duty share, outbuf + spine (%) | <= 0.5 | +0.33 | +0.40 | -0.44 |
| power, spine alone (mW) | outbuf + spine <= 1.4 tt | 0.449 | 0.441 | 0.451 |
| power, outbuf + spine (mW) | <= 1.4 tt | 0.707 | 0.691 | 0.716 |

The spine-end rising edge is 58 / 74 / 47 ps at tt / ss / ff against ref_in's 60 ps. For
the residual this leaves through the rx replica's edge sensitivity, see doc/notes/rx.md.

## Design failures (cause and fix)

1. **First cut (3/7.5 driver, 2 x 120 fF wire, 0.84/2.1 + 0.42/1 end buffer)**:
   425 ps at tt. Cause: fanout 8 on both wire segments, and a slow end
   buffer. Fix: lighter wire model (2 x 60 fF, 230 ohm) and a faster end buffer.
2. **Spine-end edge matched to 60 ps at tt (D 0.5/1.4, C PMOS 4.5)**: the edges
   were 61 / 57 ps at tt, but ss went to 351.5 ps, its fall edge to 90 ps, and ff
   duty to -0.69 %. Cause: the slower fall of D and the faster C traded tt edge
   match for the ss and ff figures. Fix: kept D 0.6/1.5 (58 / 49 ps at tt).
