# Harnix: how the sources are laid out

What every block's author keeps to. The limits are the specification's; the
budgets are the architecture's ("Harnix — architecture and budgets", section
"Blocks" and "Budgets").

## Files

| what | where |
|---|---|
| leaf schematics (xschem, hand-written text) and their symbols | `xschem/CELL.sch`, `xschem/CELL.sym` |
| a leaf's own sub-cells (e.g. one delay stage) | `xschem/CELL_PART.sch/.sym`, prefixed with the leaf's name |
| netlists | `make netlist` writes `build/sch/CELL.spice` (one `.subckt`, children included) |
| levels above the leaves | hand-written SPICE in `spice/` |
| behavioural stand-ins (bench aids only) | `spice/behav/CELL_beh.sp` |
| block benches (design time) | `benches/blocks/CELL_*.sp`, run by `tclsh benches/blk.tcl DECK CORNER` |
| sign-off benches | `benches/` (decks and Tcl command benches), named in `signoff/harnix.toml` |
| logic | `rtl/*.sv`; the d_cosim wrapper is `rtl/harnix_cosim.v` |
| a block's notes: sizes, measured against budget, design failures with cause and fix | `doc/notes/CELL.md` |

## Cells and port order

The symbols in `xschem/` fix the port order; buses expand MSB first
(`sel[31:0]` is `sel[31] ... sel[0]`). A block's author does not change its
symbol's pins.

| cell | ports |
|---|---|
| `rx` | in out vdd vss |
| `coarse_line` | in sel[31:0] out vdd vss |
| `fine_line` | in f[5:0] out vdd vss |
| `outbuf` | in out vdd vss |
| `spine` | in out vdd vss |
| `detector` (SPICE level, `spice/detector.sp`) | ref_rx ref_in fb trim pol vth vmon sign mon_sign vdd vss |
| `detector_front` | ref_rx ref_in fb trim pol qramp chg_b rst qdrv saclk vdd vss |
| `detector_core` (drawn, `layout/detector_core.tcl`) | chg_b rst qdrv qramp saclk vth vmon sign mon_sign vdd vss |
| `dac8` | code[7:0] vout vdd vss |
| `tspc_dff` | d clk pre q vdd vss (pre = 1 forces q = 1) |
| `tspc_dffr` | d clk clr q vdd vss (clr = 1 forces q = 0) |
| `clkinv` | in out vdd vss |
| `div8` | in rst out vdd vss |

## Writing a schematic by hand

- Devices are the kit's symbols (`sky130_fd_pr/nfet_01v8.sym`, `pfet_01v8.sym`,
  `nfet_01v8_lvt.sym`, `res_high_po_0p35.sym`, `cap_mim_m3_1.sym`, ...). Pins of
  `nfet_01v8.sym` at (x,y) placement: D (x+20, y-30), G (x-20, y), S (x+20, y+30),
  B (x+20, y); `pfet_01v8.sym`: S (x+20, y-30), D (x+20, y+30).
- Connect by name: a `devices/lab_pin.sym` placed exactly on a pin joins it to
  the net named by `lab=`. Ports are `devices/ipin.sym`, `opin.sym`, `iopin.sym`.
- A row of equal devices is one vector instance (`name=M1[31:0]`, with bus
  labels); binary weights are `mult=` (one device, fast to simulate).
- Each device has a `T {...}` text or a `*` comment nearby giving the reason for
  its size (e.g. `* MN1 W=0.84: 90 ps step at tt with 6 fF load`).
- Every estimated wire capacitance is a `devices/capa.sym` named `Cw...` with
  `value="'3e-15*wire'"`: `wire` is the corner parameter (1.00 tt, 1.11 ss,
  0.89 ff).
- Simulation cost counts: every kit device costs about 35 us of ngspice time
  per time point, and the loop transient runs tens of thousands of points.
  Use `mult=` for parallel devices; no device that does not serve the circuit.

## Benches

A block bench is a plain ngspice deck: a title line, then `* cells: a b` naming
the leaf cells it includes, then sources fed from `{vdd}`, the DUT, `.option
method=trap`, `.tran`, and a `.control` block that prints figures as
`name = number` (`print`, `echo`). Corner, models, `vdd`, `wire` and the
temperature come from `benches/blk.tcl`. `ref_in`-like stimuli are 0 to `{vdd}`
squares with 60 ps 10-90 % edges (`pulse(0 {vdd} td 75p 75p ...)`: 60 ps
10-90 % is 75 ps 0-100 %). Edges are timed at `{vdd}/2`. Limits by count:
`.tran` lengths are a number of periods, not a time picked by eye.

Run: `make netlist && tclsh benches/blk.tcl benches/blocks/CELL_x.sp tt`.
One bench at one corner while designing; ss and ff once the tt figures fit.
