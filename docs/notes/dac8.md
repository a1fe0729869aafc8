# dac8: 8-bit res_high_po string DAC (trim and monitor thresholds)

Ports `code[7:0] vout vdd vss`. Two instances: SA1 threshold (trim), SA2
threshold (monitor). Design review DR4: 256 taps over vdd/2 ± 300 mV,
2.34 mV LSB, monotonic by construction, at most 0.1 mW at tt, settled to
1/2 LSB one update (10 ns) after a code change with 20 fF load.

## Topology (first cut, `xschem/dac8.sch`)

- String: 256 unit resistors `res_high_po` W=12 L=1 (about 62 Ω each) between
  t[0] and t[256]; taps t[0..255]; tap k = vdd·(1/3 + k/768).
- End resistors RT (vdd to t[256]) and RB (t[0] to vss): `res_high_po_0p35`
  L=15 (about 15.9 kΩ = 256 units each), so the range is vdd/3 to 2·vdd/3.
  The narrow ends track the wide units over corners within 0.5 % (span/vdd
  0.3337 tt, 0.3353 ss, 0.3316 ff).
- Binary tree of single-transistor switches, 8 levels, 510 switches. Level l
  selects with code[l-1] (the LSB next to the taps). Taps 0..127 (0.6–0.9 V)
  go through nfet_01v8_lvt W=1 L=0.15 (body vss), taps 128..255 (0.9–1.2 V)
  through pfet_01v8_lvt W=2 L=0.35 (body vdd). The MSB level is one nfet and
  one pfet, both gated by cb[7].
- 8 inverters (nfet_01v8_lvt 0.42 / pfet_01v8_lvt 1.0) make cb[7:0].
- Cw1 = 5 fF × wire at vout (route to the StrongARM). No decoupling cap (see
  settling below).

Device count of `build/sch/dac8.spice`: 784 kit devices = 258 resistors +
510 switches + 16 inverter transistors (plus Cw1, an ideal C).

## Why lvt switches

Measured single-switch resistance at 0.9 V (mid-scale, the worst point of the
tree; 10 mV across, W=1, scratch deck in build/blk/dac8_work):

| device (body) | tt | ss | ff |
|---|---|---|---|
| nfet_01v8 (vss) | 14.3 k | 51.5 k | 3.9 k |
| nfet_01v8_lvt (vss) | 4.1 k | 14.8 k | 1.6 k |
| pfet_01v8 L=0.15 (vdd) | 58 k | 28 k | 234 k |
| pfet_01v8_lvt L=0.35 (vdd) | 15.4 k | 18.4 k | 12.3 k |

With the standard-Vt pair one of the two halves is 50–230 kΩ·µm per switch
at 0.9 V at some corner; 8 in series cannot settle. lvt on both halves is the
smallest change that keeps single-transistor switches.

## Measured (benches/blocks/dac8_dc.sp, dac8_step.sp)

| figure | budget | tt | ss | ff |
|---|---|---|---|---|
| vout code 0 / 255 (V) | 0.6 / 1.2 at 1.8 V, ratiometric | 0.5996 / 1.1980 | 0.5683 / 1.1394 | 0.6317 / 1.2559 |
| LSB (mV) | 2.3 (≤ 1 ps × K_min = 3) | 2.347 | 2.240 | 2.448 |
| span (mV, 256 LSB) | 600 × vdd/1.8 | 600.7 | 573.4 | 626.7 |
| max DNL / INL (LSB) | monotonic | 0.0005 / 0.0007 | 0.0029 / 0.0044 | 0.0006 / 0.0008 |
| monotonic | yes | yes | yes | yes |
| power (µW) | ≤ 100 at tt | 68.0 | 53.2 | 87.5 |
| error 10 ns after step, worst (LSB) | ≤ 0.5 | 10.5 (fs up) | 18.8 (fs up) | 7.3 (fs up) |

(DNL/INL are schematic figures without mismatch: a string is monotonic by
construction; the random part comes from the unit resistors' matching.)

Step errors 10 ns after each step (LSB), current sizes, dac8_step:

| step | tt | ss | ff |
|---|---|---|---|
| full scale up 0→255 | 10.5 | 18.8 | 7.3 |
| full scale down 255→0 | 2.5 | 4.1 | 1.8 |
| half scale up 0→128 | 6.3 | 12.7 | 2.3 |
| carry down 128→127 | 3.1 | 0.64 | 3.5 |
| carry up 127→128 | 2.7 | 5.1 | 0.81 |
| half scale down 128→0 | 0.86 | 0.87 | 0.87 |

**Settling fails at every corner** (no step is within 1/2 LSB at 10 ns).

## Design failures

### F1: resistor m= ignored (cause, fix)
Cause: the kit's `res_high_po_*` subcircuits take `mult` only for mismatch;
ngspice applied neither `mult=2` nor `m=2` on the X line (the first netlist
had a 75 % wide span because the units were twice their intended value).
Fix: the unit is one wide `res_high_po` (W=12), never a parallel count.

### F2: the binary tree does not settle in one update (open)
Cause: eight switches in series, each 4–18 kΩ·µm at 0.9 V, and every tree
node carries the on switch's channel charge, its off sibling's junction and
the next level's channel. Widening lowers R but raises node C by the same
factor: the internal Elmore term does not move, only the 20 fF load term.
An Elmore model over level widths (free taper, worst-corner R) gives at best
4.4 ns for the pfet half and 2.9 ns for the nfet half; 1/2 LSB of a 600 mV
step needs 6.2 τ, i.e. τ ≤ 1.6 ns.
Tried at tt: uniform W=1 (nfet) / W=1 (pfet): 17–20 LSB; taper 8→1.4 µm
from taps to output: 1.7 LSB full-scale up but 36 LSB on the 127→128 carry
(the wide upper-half nodes sit at 1.2 V while code 127 is selected and dump
their charge on vout when code 128 selects them); W=1/2 (kept): 10.5 LSB.
The carry steps are large-signal: every node of the newly selected path
moves by up to 300 mV, so a mid-scale code change is a 300 mV step through
the slowest (0.9 V) path.

Proposed fix, not built yet: a 4-way tree. Each level selects one of four
with one-hot lines from a 2-bit decoder (NOR2 for the active-high nfet
lines, NAND2 for the active-low pfet lines, 32 transistors a group). Depth 4
instead of 8; 340 switches instead of 510; devices 258 R + 340 + 128 decoder
+ 16 inverters = 742 (fewer than the binary tree's 784). The same Elmore
model gives 2.2 ns (pfet half) / 1.6 ns (nfet half) at worst-corner R,
about half of the binary tree; the model overestimates the tt run by about
1.5×, so it may meet 10 ns at tt and is marginal at ss. A 16-way two-level
version (1.8 / 1.4 ns) needs two 4-to-16 decoders and more devices (≈ 850).

If the architecture allows two updates for a DAC step (the SAR trim and the
monitor sweep decide on the update after a code change), the binary tree
as drawn may be enough; that is a logic/architecture decision, not the DAC's.

### F3: kickback not measured (open)
No decoupling cap: every fF at vout costs settling. The natural match is to
load vout like SA1's other input (C_hold ≈ 100 fF) so the kick is common
mode, but that needs R_out ≤ 13 kΩ for 10 ns, which no tree here reaches.

## Simulation cost

784 kit devices × 35 µs ≈ 27 ms per time point per instance, two instances
in the loop. Between code changes the DAC is a static voltage source; a
behavioural stand-in (vout = vdd·(1/3 + code/768) behind the measured output
RC) in the whole-loop transient would remove ≈ 55 ms per time point. The
transistor DAC then stays in the detector bench, where trim settling matters.
