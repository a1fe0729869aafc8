# dac8: 8-bit res_high_po DAC (trim and monitor thresholds)

Ports `code[7:0] vout vdd vss`. Two instances: SA1 threshold (trim), SA2
threshold (monitor). Targets: vdd/2 ± 300 mV, 2.34 mV LSB, monotonic,
≤ 0.1 mW at tt, settled to 1/2 LSB 10 ns after any code step into 20 fF.

## Second cut (current, `xschem/dac8.sch`): segmented R-2R, 58 kit devices

- Topology: code[7:6] thermometer-decoded (NOR2, INV, NAND2) into three unary
  2R legs RU[2:0] onto vout; code[5:0] drive a 6-bit R-2R ladder n[5:0]
  (legs RL[5:0] 2R, arms RA[4:0] R, termination RT 2R) joined to vout by the
  arm RA5 (R). The ladder's Thevenin at vout is 2R/4 = R/2; RB = RC = R/2 to
  vdd and vss give vout = vdd/3 + vdd·code/768 exactly, Rout = R/6 = 13.3 kΩ.
- Every leg is driven by a CMOS inverter on the supply rails (pre-inverter
  for the low bits), so the ladder's sources are vdd and vss: the transfer is
  linear in code with no reference divider, no reference droop and no
  decoupling capacitor. Ratiometric to vdd.
- R = 80 kΩ (res_high_po W=0.35 L=79.32), 2R = 160 kΩ (one device, W=0.35
  L=159.6), R/2 = 40 kΩ (L=39.17). Lengths from the kit formula
  (head 345.8/(weff+0.156) + 325·(L+0.247)/weff).
- Leg switches MPL/MPU W=16 nf=4, MNL/MNU W=4 nf=2 (L=0.15, standard Vt):
  Ron ≈ 250 Ω tt (pfet 4.2 kΩ·µm, nfet 0.98 kΩ·µm at 1.8 V drive). Ron adds to
  every 2R leg and not to the arms: 0.25 LSB of DNL per kΩ, so ≈ 0.06 LSB.
  No lvt device is needed.
- Device count of `build/sch/dac8.spice`: 58 kit devices (18 res_high_po,
  40 transistors) plus Cw1 (5 fF × wire on vout). First cut: 784.

### Measured (benches/blocks/dac8_dc.sp, dac8_step.sp; schematic, no mismatch)

| figure | budget | tt | ss | ff |
|---|---|---|---|---|
| vout code 0 / 255 (V) | ≈ 0.6 / 1.2 at 1.8 V | 0.6003 / 1.1974 | 0.5704 / 1.1374 | 0.6301 / 1.2574 |
| center / vdd | 0.5 | 0.50000 | 0.50002 | 0.49998 |
| LSB (mV) | ≈ 2.3 | 2.342 | 2.223 | 2.460 |
| max DNL / INL (LSB), 256 codes | monotonic | 0.056 / 0.042 | 0.077 / 0.061 | 0.040 / 0.034 |
| monotonic | yes | yes | yes | yes |
| power (µW) | ≤ 100 at tt | 87.7 | 68.5 | 112.7 (not budgeted) |
| worst error 10 ns after a step (LSB) | ≤ 0.5 | 0.10 (255→0) | **0.72** (255→0) | 0.004 |
| worst settling to 1/2 LSB (ns) | ≤ 10 | 7.7 | > 10 | 5.4 |

dac8_step covers 0↔255, 0→128, 127↔128, 128→64, 64↔63, 64→192, 192↔191,
192→32, 32↔31, 32→33, 33→0. At ss every unary transition (127↔128, 63↔64,
191↔192) ends at 0.64 LSB and 31↔32 at 0.51 LSB; at tt they end at ≤ 0.09.

### Mismatch (how checked)

The kit's res_high_po body mismatch is σ(R)/R = 2.06 %/√(W·L) (µm), head
6.3 %/√W on the head part (`models_global.spice`,
`sw_mm_sky130_fd_pr__res_high_po`, `..._res_generic_po_head`). DNL/INL
sensitivities to every resistor were computed on a nodal model of the ladder
at all 256 codes (scratch script in build/blk/dac8_work, checked against the
ngspice DC transfer: same v0, v255, LSB) and summed in quadrature with those σ.
At W=0.35 for all resistors the 3σ DNL is 0.68 LSB (worst at the unary
transitions) and 3σ INL 0.45 LSB: **the 0.5 LSB 3σ DNL target is not met
(open, F5).** A plain 8-bit R-2R at the same area gives 1.5 LSB (MSB weight
127 against 64 for a unary leg). Not yet confirmed with MC_MM_SWITCH=1 runs.

## Design failures

### F1: resistor m= ignored (first cut; cause, fix)
Cause: the kit's `res_high_po_*` subcircuits take `mult` only for mismatch;
ngspice applied neither `mult=2` nor `m=2` on the X line (the first netlist
had a 75 % wide span because the units were twice their intended value).
Fix: the unit is one wide `res_high_po` (W=12), never a parallel count.

### F2: the first cut (256-tap string, binary switch tree) does not settle (replaced)
Record of the first cut: 256 res_high_po W=12 L=1 units between two
res_high_po_0p35 L=15 end resistors (taps vdd/3 … 2vdd/3), an 8-level binary
tree of 510 single-transistor switches (nfet_01v8_lvt W=1 for taps 0–127,
pfet_01v8_lvt W=2 L=0.35 for 128–255), 8 code inverters: 784 kit devices.
It met range (0.5996/1.1980 V tt), LSB (2.347 mV), DNL/INL (≤ 0.005 LSB),
monotonicity and power (68 µW tt), but its error 10 ns after a step was
10.5 LSB tt, 18.8 ss, 7.3 ff (full scale up), with 0.64–5.1 LSB on the
carry steps. Cause: eight switches in series (4–18 kΩ·µm each at 0.9 V) with
every tree node carrying the channel and junction C of the next level;
widening lowers R and raises node C by the same factor, so the internal Elmore
term does not move (best Elmore over tapers 4.4 ns pfet half, 2.9 ns nfet
half, against τ ≤ 1.6 ns needed). The mid-scale carry moves every node of the
newly selected path by up to 300 mV. It also cost 784 devices × 35 µs per time
point per instance in the loop transient (~45 min per lock run for the two).
Fix: replaced by the segmented R-2R of the second cut (58 devices, Rout
13.3 kΩ, no series switch chain).

### F3: switches and references (second cut; avoided by topology)
The suggested inverter legs on 0.6/1.2 V reference rails need a reference
divider much stiffer than the ladder: the ladder's code-dependent current
(0 to ≈ 0.6 V/2R) through a 0.1 mW divider's 8–12 kΩ Thevenin shifts the
references by tens of mV, code-dependently. Fix: legs switch between vdd and
vss; RB/RC (= ladder Thevenin) do the 1/3 gain and vdd/3 offset. Linear by
construction, no decoupling, Rout = R/6.

### F4: plain R-2R cannot meet matching and settling at 0.1 mW (second cut)
Power sets R ≥ ≈ 50 kΩ for an 8-bit R-2R in this form (P ≈ 1.5·vdd²/R; the
segmented form draws P ≈ 2.2·vdd²/R = 87.7 µW at R = 80 kΩ). The MSB leg needs
≈ 400 µm² for 3σ DNL < 0.5 LSB; res_high_po has 0.106 fF/µm² to substrate,
so the MSB leg/arm RC left 4.5 LSB at ss even with widths tapered by
sensitivity. Fix: two unary MSB legs (M = 2): the worst transition weighs
64 LSB instead of 128, so each leg needs 1/4 of the area.

### F5: the netlist doubles the poly-resistor capacitance (open, reported)
Cause: the kit's xschem symbol writes `mult=@mult m=@mult` on the X line.
With `m=1` on the instance, ngspice 45 replaces the `m=0.5` of the two
parasitic-cap subcircuits inside `sky130_fd_pr__res_high_po`, so each end
gets the whole W·(L+2.08)·0.106 fF instead of half. Checked in
build/blk/dac8_work (capchk): W=0.65 L=317.08, ac at 1 MHz and 10 GHz:
10.93 fF with `mult=1`, 21.87 fF with `mult=1 m=1` or `m=1`.
Effect here: vout carried 80 fF instead of 42 (AC Zout), and the nodal model
only matched the transient with the cap doubled. With the doubled cap no
width meets both targets: uniform W=0.35 settles at tt (0.10 LSB) and ff but
not at ss (0.72 LSB), and its 3σ DNL is 0.68 LSB; W=0.45 gives 0.52 LSB 3σ
DNL but 1.4 LSB (tt) / 4.8 LSB (ss-scaled) settling error. With the physical
cap (model as written) W≈0.5 would meet both (model estimate, not run).
Other res_high_po users (detector ramp resistor) see the same doubling.
Fix: in the netlist flow: `make netlist` strips the instance's `m=1` from
every res_high_po line (Makefile, netlist rule). After it, `dac8_step.sp` at
ss (design-time run `tclsh benches/blk.tcl benches/blocks/dac8_step.sp ss`):
worst error 10 ns after a step 0.010 LSB, worst settling to 1/2 LSB 6.0 ns
(full scale); the 0.72 LSB below is the figure before the fix.

### F6: mixed resistor widths lose their ratio at ss/ff (second cut; fixed)
Cause: the kit shifts weff by +0.010 µm at ss and −0.010 µm at ff
(`rbody_dw = -0.001 + sw_polycd·2e6`, sw_polycd = ±5.5 nm), i.e. 3 % at
W=0.35 but 1.8 % at W=0.55. A tapered ladder (RU 0.55, RA5 0.45, rest 0.35)
measured DNL 0.65 LSB ss and 0.56 LSB ff (0.06 at tt). Fix: one width for
every resistor of the ladder (and RB/RC); ratios then track at every corner
(DNL ≤ 0.08 LSB at tt/ss/ff).

## Simulation cost

58 kit devices × 35 µs ≈ 2 ms per time point per instance (first cut 27 ms).
Between code changes the DAC is a static source; the behavioural stand-in
(`spice/behav/dac8_beh.sp`) remains an option for the whole-loop transient.

## Checked in the core: not the cause of the loop's static error (release 2)

The loop of the CI test run of 7cd6485 settled 14 ps early at tt after its
trim (22 ps at ss). `benches/blocks/core_zero.sp` (the real harnix_core with
codes from sources, trim = 1 then trim = 0 with the code held; design-time
runs at tt, 500 MHz, 2026-12-21 05:26 and later) read vth 5 ps before SA1's
clock: 0.6822-0.6831 V in trim mode and 0.6831 V in lock mode at code 30
(before the detector's fix), 0.7867 / 0.7859 V at ss and 0.6936 / 0.6940 V
at ff after it: the same in both modes within 1 mV, 0.2 ps at K = 5 mV/ps.
dac8's settling and SA1's kickback on it shift both modes alike and trim
removes them. The cause was the detector's sampler input (detector notes,
failure 14); dac8.sch is unchanged.

## Open

- ss settling: met after the netlist-flow fix of F5 (0.010 LSB at 10 ns,
  6.0 ns to 1/2 LSB, `dac8_step.sp` at ss); tt and ff not rerun since.
- Mismatch 3σ DNL 0.68 LSB > 0.5 at W=0.35 (F4/F5); MC runs with
  MC_MM_SWITCH=1 not done yet.
- Kickback from the StrongARM into vout (Rout 13.3 kΩ now allows a matched
  100 fF load in principle) not measured.
- Plots (transfer, step) not yet made.
