# div8: notes

Divide-by-8 that makes the logic clock (62.5-100 MHz) from the receiver
output (500-800 MHz). Ports `in rst out vdd vss`. Files: `xschem/div8.sch`,
sub-cell `xschem/div8_t2.sch` / `.sym`; benches
`benches/blocks/div8_tran.sp` (800 MHz), `benches/blocks/div8_tran500.sp`
(500 MHz), power with the flops in `benches/blocks/tspc_power.sp`; plot
`doc/plots/div8_tt.png`.

## Topology and sizes

```
in -> [div8_t2] -o1-> [div8_t2] -o2-> [div8_t2] -o3-> inv (0.84/0.42) -> inv (1.68/0.84) -> out
```

- div8_t2: the 9-transistor positive-edge TSPC flop whose stage-3 output o is
  its own data, so o toggles on every rising clock edge. Ripple: each stage
  is clocked by the previous o. Because every stage toggles on rising edges
  only, out is 50 % whatever the duty of `in`; the residual (0.2-0.5 %) is
  the difference of the last stage's rise and fall delays.
- Dynamic, with no keepers: its slowest clock (o2, 62.5 MHz) leaves a node
  floating 8 ns at most, against PMOS leakage of about 3 nA/um at ss 110 C.
- Sizes (um): MP1 = MP2 = 1.0 (x rise, two in series), MN1 0.42, MP3 0.42,
  MN2 = MN3 = 0.84, MP4 1.0 (o drives the next stage's clock, about 4 fF),
  MN5 = MN4 = 0.64. Margin: the divider still divides at 1.25 GHz at ss
  (div8_tran.sp with tck = 0.8n: period 6.40 ns, duty 49.3 %).
- Reset: MNRO (0.84) pulls o to 0; MNRX (0.42) pulls x to 0 through MN3,
  only while the stage's clock is 1, so y stays precharged and MP4 stays off
  (no fight with stage 1). With o1 = o2 = 0, stages 2 and 3 see a clock held
  low. Out is 0 within one input period of rst rising with out high (about
  200 ps at ss).
- Output buffer: two inverters; the second (1.68/0.84) gives about 100 ps
  edges into the 20 fF of the logic's clock pin and wiring; the first
  isolates the dynamic o3 from the load.
- Wire estimates (x `wire`): 1 fF on o1 and o2, 0.5 fF on each o, 0.2 fF on
  x and y, 0.5 fF between the buffers.
- Device count: 37 kit devices (3 x 11 + 4), 12 wire capacitors. Input
  capacitance 3.5 fF (charge over one rising edge).

## Measured (out loaded by 20 fF; in 0..vdd, 60 ps 10-90 % edges)

| figure | target | tt | ss | ff | deck |
|---|---|---|---|---|---|
| out period at 800 MHz (ns) | 10 | 10.000 | 10.000 | 10.000 | div8_tran |
| duty at 800 MHz (%) | ~50 | 49.63 | 49.54 | 49.63 | div8_tran |
| out period at 500 MHz (ns) | 16 | 16.000 | 16.000 | 16.000 | div8_tran500 |
| duty at 500 MHz (%) | ~50 | 49.77 | 49.71 | 49.76 | div8_tran500 |
| out while rst = 1, in toggling (mV) | 0 | 0.0005 | 0.006 | 0.0002 | div8_tran |
| out from one in period after rst rises with out high, to the end (mV) | 0 | 0.0005 | 0.006 | 0.0001 | div8_tran, div8_tran500 |
| first in rise after release -> out rise (ps) | | 469 | 607 | 389 | div8_tran |
| power, 800 MHz, 20 fF load (uW) | div8 + 41 flops <= 400 tt | 44.1 | 41.8 | 46.7 | div8_tran |
| power, 500 MHz (uW) | | 27.5 | 26.2 | 29.1 | div8_tran500 |
| input capacitance (fF) | | 3.5 | 3.4 | 3.5 | div8_tran |

With the three fast flops, clkinv and the 38-flop code register at 800 MHz,
tt: 279 uW in all (tspc_power.sp), of which div8 45 uW.

## Design failures, cause and fix

1. **A 500 MHz run of div8_tran.sp with `tck=2n` on the blk.tcl command
   line ran at 800 MHz.** Cause: blk.tcl writes key=value `.param` lines
   before the deck body, and the deck's own `.param tck=1.25n` comes later and
   wins. Fix: a second deck, div8_tran500.sp (tck = 2n).

## Open

- If the receiver's clock stops (no reference), the divider's nodes are
  dynamic and drift within microseconds; the logic clock then stops at an
  undefined level. Start-up goes through rst, which makes the state known.
