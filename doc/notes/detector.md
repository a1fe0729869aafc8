# detector — notes

Sampling phase detector of the Harnix DLL: `spice/detector.sp` (top, two
leaf cells), `xschem/detector_front.sch` and `xschem/detector_core.sch`,
`xschem/detector_sa.sch/.sym` (StrongARM with a NOR latch behind an inverter on each output, used twice in the
core), the `rx` cell as the sampler-clock replica in the front. Benches: `benches/blocks/detector_skew.sp`
(V_hold against skew, K, path offset, power), `detector_period.sp` (sign over the
whole period), `detector_split.sp` (release 2: trim mode against normal mode,
both polarities, by the hold edge and by V_hold; K and path offset at the lock
point; power), `detector_trim.sp` with its driver `detector_trim.tcl`
(release 2: rx + detector + dac8, successive-approximation trim on dac8's
code, then the static offset after trim by bisection on the spine-end skew;
spine-end edges, case 5, DR4), `core_zero.sp` with its driver
`core_zero.tcl` (release 2: the detector's zero in trim mode against lock
mode inside the real harnix_core, codes from sources; failure 14). Plot `doc/plots/detector_trim.png`:
offset after trim against the edges (tt), and trim less lock per corner.

## Topology

```
ref_rx -> [SR TG | NRX NAND] -> polarity TG mux -> IR1 IR2 IR3 IR5 IR6 IR4 = rx4 --.
                                                                                  CHG (NAND) -> MP (PMOS, at VDD) -> RR -> hold -- C_hold (MIM)
fb     -> NBF, IBF = fbq -> [SF TG]           -.                                    |
ref_in -> NBR, IBR = riq -> [SP TG | NRF NAND] -> trim TG mux -> IS1 IS2 -> rx -> IQ -> replica ramp (MQP, RQ, CQ) -> IG1 = gn -'     |
                                                                           RST (NOR of rx4, gp) -> MN ---------'
gn -> IG2 = gp -> IC1 IC2 = saclk -> SA1 (hold vs vth -> sign), SA2 (hold vs vmon -> mon_sign)
```

- The ramp is C_hold itself. One PMOS (MP) at the supply end charges it
  through the res_high_po RR while the ramp runs (rx4 high: ref_rx high, or low
  with pol = 1) and the sampler tracks (gn high: sampler clock low). The hold
  edge (gn falls) opens MP through the same NAND that started the ramp, so
  V_hold = ramp value at the hold edge, and the switch sees full overdrive
  whatever V_hold is. MN resets C_hold while rx4 is low and the sampler tracks,
  so a held value survives until the next track phase.
- Phase splitters (release 2, RV7): each input of a mux has a splitter, an
  always-on transmission gate (non-inverted output) and a NAND gated by the
  mux select (inverted output) of equal delay. fb takes SF's TG output, ref_in
  SP's TG output (rising trim) or NRF's inverted output (falling trim), so a
  falling trim and a falling lock differ only by NRF against SF, and a rising
  trim and a rising lock not at all. The ramp's ref_rx has the same pair (SR,
  NRX), so both ramp polarities and the sampler carry the same splitter delay
  (path offset and the pol = 1 ramp path stay centred). Every mux leg's PMOS
  gate is held by the same NAND stack (NRP, NRN, and NFB for fb).
- Input buffers (release 2, failure 14): fb and ref_in each enter through a
  NAND (NBF, second input tied high; NBR, gated by trim) and an inverter (IBF,
  IBR) of equal size before their splitters; NDF, a copy of NRF with its
  output held high, puts on fbq the load NRF puts on riq. The sampler-clock
  path then starts from a regenerated CMOS edge of one shape in trim and in
  lock mode, and the spine end sees a gate instead of the transmission-gate
  network. In lock mode the ref_in buffer is held (NBR off), so SP, NRF and
  their legs stop toggling.
- Falling trim (release 2, failure 15): by parity the falling trim's path has
  one inverting stage more than the falling lock's, and it is a pull-up (ref_in
  falling -> NBR pull-up -> IBR pull-down -> NRF pull-up, against fb rising ->
  NBF pull-down -> IBF pull-up -> SF). NRF's timed pull-up is an lvt pfet
  (L 0.35), whose delay scales over ss / ff like the NMOS-timed stages, with
  NDF (its copy on fbq) alike, and the ~ref_in leg's NMOS (TNN) a little wider
  than the other legs to centre it.
- Sampler-clock path: trim mux of three equal transmission gates (fb; ref_in;
  ~ref_in), two inverters, the rx replica, then a replica ramp (same
  res_high_po / MIM construction, R.C about 0.7 of the ramp) and a threshold
  inverter. The replica makes the sampler delay follow the ramp's time to
  VDD/2 over corners; IR1..IR6 in the ramp path stand for the sampler path's
  gates. The ramp's polarity mux uses the same TG legs.
- SA1/SA2: StrongARM (lvt input pair W=4 L=0.35, tail W=4, latch 1/1, four
  precharge PMOS and ME1 shorting on and op while precharging), clocked two
  inverters after gp; a minimum inverter on each of on and op drives a NOR SR
  latch, which with an output inverter holds `sign` through the precharge.
  sign = 1 when V_hold > vth (failure 18).
- vth and vmon each get a 54 fF MIM against kickback (C_hold, shared by two
  SAs, is about 1.5 times that).

## Front and core

The detector is two leaf cells under a hand-written level, `spice/detector.sp`:

| cell | devices | ports, in order |
|---|---|---|
| `detector_core` | MP, MN, RR, CH, the replica ramp (MQP, RQ, MQN, CQ), SA1, SA2, CVT, CVM; wire estimates Cw2 (hold) and Cw4 (saclk) | chg_b rst qdrv qramp saclk vth vmon sign mon_sign vdd vss |
| `detector_front` | input buffers, phase splitters, trim and polarity muxes, rx replica XRX, IR1..IR6, CHG, RST, IQ, IG1, IG2, IC1, IC2, their wire estimates | ref_rx ref_in fb trim pol qramp chg_b rst qdrv saclk vdd vss |
| `detector` (`spice/detector.sp`) | Xfront, Xcore | ref_rx ref_in fb trim pol vth vmon sign mon_sign vdd vss |

The core is the part whose parasitics set K, the path offset and the
residual: the hold node's plate and wiring, the ramp resistor's routing, the
comparators' input pairs and their kickback into vth and vmon. It is drawn in
Magic, and signoff simulates the extracted netlist of a listed leaf only, so
the core has to be a leaf of its own for its layout to reach the benches. The
front is plain CMOS gates whose systematic delay the trim sees, and it stays
a schematic with estimated wires. The hold node stays inside the core. Cw2
and Cw4 stay in the core's schematic until the extracted core is simulated,
and are then removed.

Every deck that instantiates `detector` includes `spice/detector.sp` after
the cells (block decks as `../../../../spice/detector.sp`, the Tcl and Python
benches from the project's root). Nodes inside the detector are now one
level deeper: the hold node is `xd.xcore.hold`, the front's nodes are
`xd.xfront.gn` and so on. The nets between the cells (chg_b, rst, qdrv,
qramp, saclk) stay at the detector's level, so `xd.saclk` is unchanged.

The split changes no device. The flattened netlist of `detector` has the same
169 lines (150 kit devices and 19 wire capacitors) with the same sizes and
connections as the single cell of commit 3754b9b once the `xfront.` and
`xcore.` prefixes are removed, and the nets internal to the front and the core
do not share a name. The `detector_skew` deck at tt printed the same
figures to every digit on both: K 5.2323 mV/ps and path offset -28.1205 ps at
800 MHz, 5.2494 mV/ps and -28.2710 ps at 500 MHz, power 0.9659 and 0.6050 mW,
and the same V_hold and sign at each of the nine skews (design-time runs
2026-12-22 18:12-18:16 on commit 3754b9b, 218 s of CPU, and 18:16-18:20 on
the split, 194 s). The mismatch bench without mismatch (`signoff sim
signoff/harnix.toml detector --corner tt --samples 0`) found `spice/detector.sp`
and read the same on both: trim code 63, residual +0.863 ps (2026-12-22
18:20-18:22 on the split, 106.8 s of CPU; 18:23-18:25 on commit 3754b9b,
96.8 s). The model bench's detector runs (`det_run` and the hold node's
`.noise`, tt, 800 MHz, called alone) read the same on both: K 4.364 mV/ps,
zero -17.5 ps, hold noise 0.2158 mV rms (2026-12-22 18:41-18:44, 67.0 and
67.3 s of CPU). The lock bench with the split (`tclsh benches/lock.tcl
-corner tt -fref 800 -updates 1`, 2026-12-22 18:45-19:04, 1106 s of CPU) ran
its probe and the whole loop without an ngspice error (tau0 804.3 ps, as
before) and then stopped, as it must, on too few tracking updates to judge.
The `detector_split` deck at tt, with its probes moved to `xd.xfront.gn` and
`xd.xcore.hold`, repeats the figures of failure 15's table: K 4.194 / 4.208
mV/ps, path offset -31.89 ps, rising trim -0.12 ps, falling trim -3.02 ps,
0.966 / 0.997 mW (2026-12-22 19:09-19:10, 65 s of CPU).

The `core_zero` deck (the whole core at 500 MHz, T/50 maximum step, trtol 1)
is not repeatable to the digit under a change of device order, so it cannot
prove the split alone. At tt (tap 10, fine 4, tc 80, ntr 3, nlk 3) it read a
zero error of +0.87 ps on the split, +0.68 ps on commit 3754b9b, and +0.71 ps
on that commit with the detector's device lines in reverse order; V_hold in
trim mode 0.8617, 0.8591 and 0.8634 V (2026-12-22 19:18-19:40; 174, 142 and
138 s of CPU). The split moves the hold edge's delay by up to 0.26 ps and
V_hold by 2.6 mV, and reordering by 0.08 ps and 4.3 mV: the same order.

### The core alone (`benches/detector_core.tcl`, `signoff/detector_core.toml`)

The core has its own configuration of kind analog, with one row: K, the
slope of the held ramp at SA1's decision, at least 3 mV/ps at every corner.
Its bench drives chg_b, rst, qdrv and saclk through kit inverters sized like
the front's gates that drive them (CHG 6 / 1.5, RST 1 / 1, IQ and IC2 2 / 1)
from ideal 40 ps edges, loads qramp with IG1's gate, and feeds vth and vmon
at VDD/2 through dac8's 13.3 kohm. Each period at 800 MHz has its own ramp
time (chg_b low to chg_b high). saclk rises 50 ps after the hold edge, and
qdrv falls 120 ps before it, as the replica ramp and IG1 do in the front.
V_hold and vth are read 5 ps before saclk rises, and SA1's sign a third of a
period after. A coarse sweep (40 to 420 ps) finds where V_hold crosses vth.
A fine sweep in 1 ps steps, up and then down over +-10 ps about that point,
finds SA1's flip in each direction. K is the least-squares slope of V_hold
within 2.5 ps of the mean flip, on the rising sweep.

Note that vth is read at the decision, not taken from its source. SA1's
kickback at each precharge leaves vth about 25 mV above its source at tt, and
dac8's resistance does not restore it within a period.

Results on the schematic (`signoff run -j 1 signoff/detector_core.toml`,
2026-12-22 18:35-18:37, commit 8e2701a with the bench added):

| figure | tt | ss | ff |
|---|---|---|---|
| K at SA1's flip (mV/ps), limit >= 3 | 4.663 | 3.327 | 6.651 |
| ramp time at SA1's flip (ps) | 150.5 | 201.5 | 111.5 |
| ramp time where V_hold = vth (ps) | 148.4 | 198.7 | 110.2 |
| SA1's offset at the flip, V_hold less vth (mV) | +9.6 | +9.2 | +8.7 |
| SA1's hysteresis, up less down flip (ps) | 2.0 | 4.0 | 2.0 |
| ngspice CPU (s) | 20.0 | 23.8 | 18.9 |

K sits above the 4.19 / 2.97 / 6.38 mV/ps that `detector_split` reads for
the whole detector at its lock point (tt / ss / ff), because here the hold
edge comes from a 6 um inverter with a sharp input instead of CHG driven by
IG1's slow edge, and vth is VDD/2. The row stays open until the layout
exists (`layout = ""` is only noted). The hysteresis at ss agrees with the
1-3 ps that the `detector_memory` deck found in the whole detector (failure
18). The bench reads the hold node as `xc.hold`, so the drawn core must
label its `hold` net in its top cell.

## Key sizes (reason beside each device in the schematic)

| device | size | why |
|---|---|---|
| RR | res_high_po_0p69 L=2.9 (1.9 kohm) | K 4.9 mV/ps at the lock point, tt |
| MP | pfet W=12 | Ron about 450 ohm, 1/5 of the ramp R |
| CH | MIM 6.1 x 6.1 (78 fF; was 6.5 x 6.5, 89 fF) | K >= 3 at ss at the lock point the splitters gave (failure 11); hold node about 95 fF |
| MN | nfet W=4 | reset time constant about 30 ps |
| RQ, CQ, MQP | 0p69 L=9 (about 4.7 kohm; 10 before the lvt NRF of failure 15, 15.1 before the input buffers), MIM 2.6 x 2.6 (17.5 fF), pfet W=3 | replica; RQ sets the path offset (about 8-10 ps per um of L at tt); shortened for the buffers' delay so that the trimmed V_hold in the core sits near mid-DAC (failure 14) |
| NBF, NBR | NAND, pull-down 7 + 7, pull-up 7 / 0.42 | input stage of each buffer, equal on fb and ref_in; 7 um keeps the spine end's edge near the 60 ps it was sized for with the TG network (3/3/3: 37 ps and 4 ps of slew residual; 5/5/5: 46 ps and 2.3 ps, tt) |
| IBF, IBR | inverter 6 / 12 (3 / 6 before failure 25) | drive the splitters, the mux legs and NRF (or its dummy NDF); the pull-up times the rising edge and its Vt was 0.74 ps of the residual's sigma at ss at 6 um; at 18 um the falling trim moved 30 ps (failure 25); 2/4 gave a 109 ps edge |
| NDF | NAND 2 + 2 / 9.2 lvt L 0.35 / 0.42, output held high (half that before failure 25) | the load of NRF on riq copied onto fbq (without it riq rose 22 ps after fbq) |
| SF, SP | TG nfet 4 / pfet 8, gates tied on (2 / 4 before failure 25) | splitter TGs on the two inputs that only one mode uses, at twice SR for the residual's sigma (failure 25); short TG delays track NRF over corners (failure 10) |
| SR | TG nfet 2 / pfet 4, gates tied on | the ramp's splitter, used by both modes |
| NRF | NAND, pull-up pfet_01v8_lvt 9.2 / L 0.35 (4.6 before failure 25; timed; regular 4.6 / 0.15 before failure 15, regular 8 before the input buffers) / 0.42 (gated), pull-down 2 + 2 | falling trim's path (ref_in buffer falling, NRF rising) equal to the falling lock's (fb buffer rising, SF). NRF is the one stage more that the falling trim has, PMOS-timed; the regular pfet's delay barely scales from ss to ff (hot, 1.71 V against cold, 1.89 V, high threshold) while the NMOS-timed stages and the TG do, so its spread over corners was 11 ps (failure 15). The lvt device scales more like the NMOS stages. With the buffers, regular 8 left the falling trim 10.7 ps early at tt, 4 +3.2 ps, 2.5 +17.2 ps (detector_split) |
| NRX | NAND, pull-up 3.8 / 0.42, pull-down 1 + 1 | pol = 1 ramp path within 3 ps of pol = 0 at tt, ss, ff (difference of the two polarities' path offsets: +0.6, +2.8, +0.5 ps); not 8, to keep the load on rx's output small |
| NFB | NAND 0.42 (second input tied high) | fb leg's PMOS gate held like the ref_in legs' (failure 9) |
| IG2, IC1, IC2 | 0.42 / 2, 3 / 1.68, 2 / 10 (N / P) | the SA clock's rising edge strong and its falling edge not: SA1 evaluates from 0.72 T to 1.27 T at ss, 800 MHz (failure 25) |
| SA M1/M2, MT | nfet_01v8_lvt W=4 L=0.35; tail nfet W=4 | a decision of 1 mV resolved and latched within the 450 ps evaluation at ss (failures 4, 18); offset |
| SA IBN/IBP, NOR latch, ME1 | inverters 0.42 / 0.42; NOR 0.42 / 0.84 series; ME1 pfet 0.42 | the latch's state-dependent load kept off on and op; precharge residue between on and op removed (failure 18) |
| TG legs TF, TP | 8 / 8 (2 / 4 before failure 25, 0.42 / 0.84 before failure 20) | equal legs; the NMOS passes the edge near mid-rail with about 0.1 V of overdrive at ss, so its Vt sets most of the residual (failures 20 and 25) |
| TNN (~ref_in leg, NMOS) | 10 (2.5 with the others at 2, 0.53 with them at 0.42) | centres the falling trim's spread over corners once NRF is lvt (with 0.42: -0.03 tt, +2.9 ss, +5.2 ff; 0.55: -3.4, -2.4, +2.2); only the falling trim passes this leg, and its extra drain on sx is the same in every mode |

Device count (netlist `build/sch/detector.spice`, release 2 with the input
buffers): 104 kit devices in the top (incl. 4 MIM, 2 res_high_po; before the
buffers 88; release 1: 78), 26 per SA (x2; 21 before failure 18's fix), rx replica 4: 160 kit devices,
plus 19 wire capacitors (11 in the top, 3 per SA, 2 in the rx replica).
Since the split the front holds 98 kit devices and the core 52
(`tools/device_count.py detector`).

## Measured, release 2, falling trim with the lvt pull-up (failure 15)

Final netlist (NRFP1 and NDFP1 pfet_01v8_lvt 4.6 / 0.35, TNN 0.53, RQ L 9;
150 kit devices as before). Design-time runs of `detector_split.sp` (800 MHz,
as below), 2026-12-21, ended 17:55 tt, 17:57 ss, 17:59 ff; `core_zero.tcl` (500 MHz, as
below, same tap / fine / tc per corner, ntr = 3, nlk = 3), ended 18:03 tt, 18:07 ss, 18:14 ff.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| falling trim less falling lock, hold edge (ps) | within 2 | **-3.02** | -1.87 | **+2.93** |
| the same before (release-2 cell, 06:29-06:33) | | 0.00 | -3.37 | +7.67 |
| the same from V_hold / K (ps) | | -2.81 | -1.36 | +3.09 |
| rising trim less rising lock, hold edge (ps) | -0.15 to 0.00 (as before) | -0.12 | **-0.32** | -0.03 |
| the same before | | -0.04 | -0.15 | 0.00 |
| K, pol = 0 (mV/ps; before) | must not move | 4.19 (4.21) | 2.97 (2.95) | 6.38 (6.47) |
| path offset, pol = 0 (ps; before) | must not move | -31.9 (-31.5) | -48.2 (-50.8) | -11.5 (-9.4) |
| power, pol = 0 / pol = 1 (mW; before 0.950 / 0.982 at tt) | <= 0.8 at tt | **0.966** / 0.997 | 0.926 / 0.955 | 0.999 / 1.031 |
| core_zero: zero error, trim less lock (ps; before) | not worse by > 0.3 | +0.37 (+1.12) | -2.27 (-1.98) | +1.48 (+1.58) |
| core_zero: spine end 10-90 % rise (ps; before) | not slower | 61.3 (61.3) | 73.1 (73.2) | 50.0 (49.8) |
| core_zero: V_hold in trim mode (V; before) | mid-DAC | 0.855 (0.858) | 0.858 (0.864) | 0.786 (0.774) |
| core_zero: hold edge after the input, trim / lock (ps) | | 528.3 / 527.9 | 699.2 / 701.4 | 396.9 / 395.4 |

Reading:

- Falling trim: the spread over corners fell from 11.0 ps (ss to ff) to
  5.95 ps (tt -3.0 to ff +2.9), within about 3 ps of the falling lock at
  every corner, not within 2. TNN centres it; the best it can do is about
  +-2.8 ps (ss and ff sit 1.2 and 6.0 ps above tt). Not met.
- Rising trim at ss -0.32 ps, 0.17 ps outside the -0.15 to 0.00 of the
  release-2 cell (failure 17); tt and ff within it.
- K and the path offset: within 0.1 mV/ps and 2.6 ps of the release-2 cell
  (RQ 9); the path offset moved most at ss (+2.6 ps, toward 0) and ff (-2.1
  ps). DR4 at ff, the corner nearest the rail (`tclsh
  benches/blocks/detector_trim.tcl ff nom dr4p dr4n`, design-time run
  2026-12-21 18:17-18:40, 330-373 s a case): codes 140 nominal, 64 with
  +20 ps and +45 mV, 100 with +20 ps and -45 mV (before: 135, 58, 94),
  every residual -0.125 ps: off both rails, met; tt and ss not re-run.
- core_zero: +0.37 / -2.27 / +1.48 ps (tt / ss / ff) against +1.12 / -1.98 /
  +1.58: ss 0.29 ps worse (inside the 0.3 allowed), tt and ff better. The
  spine end's edge and the loads on fb and ref_in are unchanged (NBF, NBR
  untouched; 50.0 against 49.8 ps at ff).
- Devices: 150 kit devices, unchanged (three resized, RQ shortened, none added).

Falling trim: sizes tried (scratch copy of detector_split that reads only the
two trim errors, netlist variants of the release-2 cell, 2026-12-21
17:02-17:48; not kept; falling trim less falling lock, hold edge, ps; the
rising one stayed -0.15 to +0.03 except where noted):

| variant | tt | ss | ff |
|---|---|---|---|
| release 2 cell (NRFP1 regular 4.6) | 0.00 | -3.37 | +7.67 |
| NRFP1 / NDFP1 regular 3 | +11.26 | +10.62 | +16.97 |
| NRFP1 / NDFP1 regular 8 | -10.7 (06:xx run) | -16.76 | -0.30 |
| NBF = NBR 8 + 8 / 6 | +8.20 | +6.87 | +13.91 |
| NBF = NBR 6 + 6 / 8 | | -12.39 | +1.94 |
| SF = SP 1 / 6 | +2.92 | +1.11 | +9.56 |
| SF = SP 0.42 / 8 | +1.39 | +0.15 | +8.08 |
| SF = SP 0.42 / 12 | +0.03 | -0.36 | +6.96 |
| SF = SP 4 / 2 | | -25.42 | -2.99 |
| TNN 1.5 | -20.38 | -28.64 | -9.81 |
| TNP 2.5 | -22.69 | -36.62 | -7.30 |
| NRFP1 / NDFP1 lvt 4.6 / 0.35 | -0.03 | +2.93 (rising -0.32) | +5.18 |
| the same with SF = SP 0.42 / 12 | -0.75 | +4.86 (rising -0.17) | +3.82 |
| lvt 4.6 / 0.35, TNN 0.55 | -3.43 | -2.42 (rising -0.32) | +2.15 |
| lvt 3.5 / 0.35, TNN 0.75 | +1.20 | +4.82 (rising -0.31) | +4.67 |

Reading: every change to the regular devices moves ss less tt one way and
ff less tt the other (their difference, -11 ps in the release-2 cell, moves
by 0.4-0.9 ps per ps of tt shift), so the tt centring that NRF gives undoes
them; the lvt pull-up moved the difference by +8 ps at no tt cost. The SF = SP
0.42 / 12 variant with the lvt pull-up spreads least (ss and ff within 1 ps of
each other) but changes the lock path (path offset, DR4 again); not taken.

## Measured, release 2 with the input buffers (failure 14; regular NRFP1 4.6, RQ 10: before failure 15's fix)

Design-time runs of `tclsh benches/blocks/core_zero.tcl CORNER ...`
(`core_zero.sp`: the real harnix_core at 500 MHz, codes from sources, trim =
1 then trim = 0 with the same codes; project `.spiceinit`; maximum step T/50,
trtol = 1, KLU, as the lock bench; ntr = 3, nlk = 3), final netlist
(NRFP1 and NDFP1 4.6), 2026-12-21, runs ended: tt 06:36 (tap 10, fine 4, tc
80), ss 06:40 (tap 6, fine 4, tc 90), ff 06:45 (tap 14, fine 34, tc 20). Each
figure is the mean of the last two periods of its mode. "Zero error" is the
hold edge's delay from ref_in in trim mode less its delay from the spine end
in lock mode: where the loop settles after a trim (spine end against ref_in;
+ late). The ramp path is common to both modes and cancels; vth at the
decision is the same in both modes within 1.4 mV.

| figure | target | tt | ss | ff |
|---|---|---|---|---|
| zero error, trim less lock (ps) | within 2 (brief) | **+1.12** | **-1.98** | **+1.58** |
| the same with NRFP1 / NDFP1 at 8 (runs ended 06:11, 06:20, 06:08) | | +0.80 | -1.78 | +1.37 |
| before the buffers: core_zero / the CI lock run's static error (ps) | | -13.0 / -14.0 | not run / -22.4 | not run / not locked (code railed at 0) |
| hold edge after the input, trim / lock (ps) | | 527.8 / 526.7 | 700.7 / 702.7 | 394.9 / 393.3 |
| mux node sx after the input, trim / lock (ps) | | 124.7 / 124.0 | 160.4 / 162.5 | 91.9 / 90.5 |
| spine end 10-90 % rise (ps; ref_in 60) | 60 +- 15 | 61.3 | 73.2 | 49.8 |
| V_hold in trim mode (V) | mid-DAC | 0.858 | 0.864 | 0.774 |
| SA1's sign in trim mode at the held tc | | 1 at tc 80 | 1 at tc 90 | 1 at tc 20 |
| trim code | off 0 and 255 | between 80 and 100 (sign 0 at tc 100, run ended 06:49, zero error +1.26 there) | about 120 (estimate) | about 50 (estimate) |
| K, chord from the lock periods to the trimmed zero (mV/ps) | >= 3 | 5.5 | 4.0 | 8.8 |

Reading:

- The residual follows the spine end's edge against ref_in's 60 ps (about
  0.17 ps per ps: +1.1 at 61 ps, -2.0 at 73 ps, +1.6 at 50 ps); it is the
  sampler input stage's slew sensitivity, the term the architecture budgets
  as the receiver slew residual (2.5 ps). A spine end held nearer 60 ps at ss
  and ff would shrink it (the spine's edge, not this cell).
- The trim codes are estimates: V_hold in trim mode less the SA's systematic
  offset (10-40 mV: the sign patterns of these runs and the old loop's code
  30 at V_hold 0.70 V), over dac8's LSB. The comparator's own decisions
  bracket them: sign 1 at the held tc at every corner, 0 at tc 100 at tt,
  and at ff, with NRFP1
  at 8 (V_hold 0.818 V then), sign 1 at tc 20 and 0 at tc 100 after 8
  periods each (runs ended 06:08 and 06:16). No successive-approximation run
  of the logic was made with the buffers.
- K here is a chord over 5-15 ps below the zero, so it reads a little above
  the local K at the zero (the RC ramp flattens upward); ss's 4.0 leaves room
  over 3. V_hold at the zero moved from 0.70 V (tt, code 30) to 0.86 V.
- With RQ at 8.6 and NRFP1 8 (runs ended 05:52-06:00) the zero errors were
  +0.4, -2.2, +1.65 ps and ff's V_hold 0.726 V (tc 30 read sign 0 at +8 mV:
  a code near 25); RQ 10 moved the sampler about 9 ps later at ff.

`detector_split.sp` on the final netlist (800 MHz, ideal ref_in and fb, 60 ps
edges, 10 fF on ref_rx; design-time runs, 2026-12-21, ended 06:29 tt, 06:31 ss,
06:32 ff):

| figure | target | tt | ss | ff |
|---|---|---|---|---|
| rising trim less rising lock, hold edge (ps) | within 2 | -0.04 | -0.15 | 0.00 |
| falling trim less falling lock, hold edge (ps) | within 2 | 0.00 | **-3.37** | **+7.67** |
| the same from V_hold / K (ps) | | +0.24 | -2.93 | +7.74 |
| K in this bench, pol = 0 (mV/ps) | >= 3 | 4.21 | 2.95 | 6.47 |
| path offset in this bench, pol = 0 (ps) | | -31.5 | -50.8 | -9.4 |
| power, normal mode, pol = 0, skew 0 (mW) | <= 0.8 at tt | **0.950** | 0.913 | 0.981 |
| power, pol = 1 (mW) | | 0.982 | 0.942 | 1.013 |

K and the path offset here are read where this bench's lightly loaded ref_rx
puts the ramp (V_hold about 1.05 V at tt), higher up the ramp than in the
core, where the zero sits at 0.86 V (K 5.5 tt, 4.0 ss as chords, table
above). The power now includes the fb buffer charging the TG network that the
spine end (an ideal source here) charged before; in the chip part of it moves
from the spine's supply to the detector's. Falling trim: see failure 15.

DR4 again with the input buffers (`tclsh benches/blocks/detector_trim.tcl
CORNER nom dr4p dr4n`, the bench of the section "Trim and static offset
after trim" below, unchanged; design-time runs 2026-12-21 12:50-13:06, the
three corners at once, one ngspice run each; 250-302 s a case): the
logic's successive approximation on dac8, 8 steps of one update each, with
+20 ps of path skew and +45 / -45 mV in series with SA1's threshold.

| case | tt code / offset after trim (ps) | ss | ff |
|---|---|---|---|
| nominal (60 ps edges) | 168 / -0.375 | 181 / -0.375 | 135 / -0.375 |
| DR4: +20 ps, +45 mV | 111 / -0.125 | 133 / -0.375 | 58 / -0.125 |
| DR4: +20 ps, -45 mV | 149 / -0.375 | 173 / -0.625 | 94 / -0.125 |

Every code is off both rails (58 to 181) and every residual within 0.25 ps
of the nominal case's (DR4: within 1 ps): before the buffers the code
railed at 0 at ff with +45 mV (3.0 ps left). The nominal codes sit higher
than the loop's (96 tt, 120 ss, 40 ff in the lock runs) since this bench's
ref_rx carries 10 fF where the core's carries about 60 (rx_budget): the
ramp starts earlier and V_hold at the zero is higher.

## Measured, release 2 (phase splitters, before the input buffers of failure 14)

Design-time runs of `benches/blocks/detector_split.sp` at tt, ss and ff,
2026-12-20 23:03-23:09 (final netlist; project `.spiceinit`; maximum step
1 ps; 5 periods, the last read; ref_in and fb 60 ps 10-90 %). "Trim less
lock" is the hold edge (gn falling) in trim mode less the one in normal mode
at skew 0 (fb rising = ref_in rising, pol = 0; fb rising = ref_in falling,
pol = 1); the V_hold column reads the same from V_hold / K.

| figure | target | tt | ss | ff |
|---|---|---|---|---|
| rising trim less rising lock, hold edge (ps) | within 2 | -0.12 | -0.24 | -0.09 |
| the same from V_hold / K (ps) | | -0.14 | -0.26 | -0.11 |
| falling trim less falling lock, hold edge (ps) | within 2 (release 1: 42) | +0.41 | -1.32 | +0.22 |
| the same from V_hold / K (ps) | | +0.60 | -1.06 | +0.29 |
| K at the lock point, pol = 0 (mV/ps, skew 0 to +10 ps) | >= 3 | 4.88 | 3.30 | 7.63 |
| K at the lock point, pol = 1 (mV/ps) | >= 3 | 4.90 | 3.35 | 7.69 |
| V_hold at skew 0, pol = 0 (V) | | 0.925 | 0.927 | 0.890 |
| path offset, pol = 0 (ps; flip at vth = VDD/2, + = sampler early) | +-20 | -5.0 | **-21.9** | +7.2 |
| path offset, pol = 1 (ps) | +-20 | -4.4 | -19.1 | +7.7 |
| trim range, +-(VDD/6)/K (ps) | | +-61 | +-86 | +-41 |
| power, normal mode, pol = 0, skew 0 (mW) | <= 0.8 at tt | 0.791 | 0.753 | 0.804 |
| power, normal mode, pol = 1 (falling lock) (mW) | | 0.840 | 0.815 | 0.849 |

K here is read where the loop locks after trim (skew 0, V_hold 0.89-0.93 V),
not at vth = VDD/2 as in release 1's table. The path offset was centred for
DR4's room at ff (K about 8 there, so +-41 ps of trim range must hold the
path offset, 20 ps of path skew and 45 mV / K); the ss-to-ff spread is now 29
ps (release 1: 18), so ss sits 1.9 ps outside the architecture's +-20 ps
(open).

### Trim and static offset after trim (`detector_trim.sp`, `detector_trim.tcl`; before the input buffers)

Design-time runs of `tclsh benches/blocks/detector_trim.tcl CORNER CASES`,
2026-12-20 23:13 to 2026-12-21 00:14 (final netlist; project `.spiceinit`; maximum step
2 ps). rx + detector + dac8 on vth (SA2's vmon ideal, 100 kohm); ref_in and
the spine end ideal, 800 MHz. Trim: rising (trim = 1, pol = 0), 8 steps of
successive approximation on dac8's code, MSB first, each step 8 periods (one
update) from the operating point at that code, sign read after the 8th
decision. Offset: trim = 0, code held, bisection on the spine-end skew over
+-32 ps (8 steps, 0.25 ps; the bracket is printed); + = the loop locks with
the spine end late by that much. "Less nom" is the offset less the nominal
case's at the same corner (DR4's residual).

| case | corner | trim code | offset after trim (ps) | less nom (ps) |
|---|---|---|---|---|
| ref_in 60 ps, spine end 60 ps | tt | 123 | -0.62 (-0.75 .. -0.50) |  |
| ref_in 30 ps (spine end 60) | tt | 125 | -6.62 (-6.75 .. -6.50) | -6.00 |
| ref_in 120 ps (spine end 60) | tt | 138 | +16.62 (+16.50 .. +16.75) | +17.25 |
| ref_in 200 ps (spine end 60), bisection +-32 ps | tt | 168 | +31.88 (+31.75 .. +32.00) (at the span's end: outside) | +32.50 |
| ref_in 200 ps (spine end 60), bisection +-64 ps | tt | 168 | +40.75 (+40.50 .. +41.00) | +41.38 |
| spine end 45 ps (ref_in 60) | tt | 123 | +2.88 (+2.75 .. +3.00) | +3.50 |
| spine end 75 ps (ref_in 60) | tt | 123 | -4.38 (-4.50 .. -4.25) | -3.75 |
| case 5: trim at -40 C, read at 110 C | tt | 111 | -15.62 (-15.75 .. -15.50) | -15.00 |
| case 5: trim at 110 C, read at -40 C | tt | 143 | +15.12 (+15.00 .. +15.25) | +15.75 |
| DR4: +20 ps path skew, +45 mV on SA1 | tt | 57 | -0.62 (-0.75 .. -0.50) | +0.00 |
| DR4: +20 ps path skew, -45 mV on SA1 | tt | 96 | -0.38 (-0.50 .. -0.25) | +0.25 |
| ref_in 60 ps, spine end 60 ps | ss | 148 | -0.88 (-1.00 .. -0.75) |  |
| DR4: +20 ps path skew, +45 mV on SA1 | ss | 98 | -0.62 (-0.75 .. -0.50) | +0.25 |
| ref_in 60 ps, spine end 60 ps | ff | 89 | -0.38 (-0.50 .. -0.25) |  |
| DR4: +20 ps path skew, +45 mV on SA1 | ff | 0 RAILED | +2.62 (+2.50 .. +2.75) | +3.00 |

Reading:

- Nominal edges: the trimmed offset is -0.4 to -0.9 ps at tt, ss, ff (the
  code's and the bisection's quantisation: 1 code = 2.2-2.5 mV = 0.3-0.7 ps).
- The nominal codes (123 tt, 89 ff) sit 37-41 mV of vth below V_hold at the
  lock point (V_hold read 5 ps before the SA clock): a systematic comparator
  offset as large as DR4's 3 sigma, which the trim code pays for. vth itself
  is lifted by about 40 mV at the decision by SA1's kickback (drift run,
  failure 12), but a 2.6 times larger vth capacitor did not move the ff code
  off 0, so the kickback is not all of it (cause not isolated).
- DR4 (+20 ps path skew, +-45 mV on SA1): tt codes 57 / 96 and ss 98, off
  both rails, offset within 0.25 ps of the nominal case (target 1 ps).
  **ff, +45 mV: the code rails at 0 and 3.0 ps are left (not met).** ff needs
  20 ps x K (about 8) + 45 mV = about 205 mV below a nominal code that is
  already 39 codes low (path offset +7 ps, sampler early, plus the 40 mV
  kickback). ff -45 mV and ss -45 mV: not run (time). A variant with vth's
  capacitor 8 x 8 instead of 5 x 5 (netlist copy, not the schematic; run at
  ff, 00:06) still railed at 0, offset +2.9 ps: the larger capacitor is not
  the fix. The path offset must be centred for ff (RQ longer, about 12 ps
  later at ff), with K >= 3 at ss checked again (open).
- ref_in's edge (RV17): after trim the offset follows the sampler input's
  slew sensitivity, not the receiver's: trim equalises the ramp (fed through
  rx with ref_in, edge X) against the sampler fed with ref_in (edge X), and
  normal mode feeds the sampler with the spine end (60 ps), so offset =
  d_sampler(X) - d_sampler(60). Measured at tt, less the nominal case: -6.0 ps at 30 ps (0.20
  ps/ps), +17.3 ps at 120 ps (0.29 ps/ps), +41.4 ps at 200 ps (0.30 ps/ps;
  the +-32 ps span ended at +32, the +-64 ps run read +40.75). The spine end's edge
  gives the same slope from the other side: +3.5 ps at 45 ps, -3.8 ps at
  75 ps (0.24 ps/ps). The sampler's input (splitter TG, mux TG, IS1) is
  more slew-sensitive than rx (0.13-0.15 ps/ps); which element sets it is
  not isolated. The 8 ps
  static error holds only for ref_in edges of about 25-90 ps at tt. A first
  sampler stage with less sensitivity is open (RV17).
- Case 5 (tt): trimmed at -40 C (code 111) and read at 110 C, -15.6 ps;
  trimmed at 110 C (code 143) and read at -40 C, +15.1 ps. The trimmed zero
  drifts about 0.1 ps per C (32 codes over 150 C), so the re-trim every 256
  updates is needed; its bench is the logic's. The temperature was changed
  in the run (`option temp` after `reset`), process tt.

## Measured, release 1 netlist (before the splitters; for the record)

Final netlist, `detector_skew.sp` (800 and 500 MHz in one run), one corner a run:

| figure | budget | tt | ss | ff |
|---|---|---|---|---|
| K at the flip, 800 MHz (mV/ps) | 3-6, >= 3 every corner | 4.48 | 3.27 | 6.26 |
| K at the flip, 500 MHz (mV/ps) | same | 4.50 | 3.27 | 6.28 |
| path offset, V_hold = VDD/2, 800 MHz (ps) | +-20 | +2.6 | -6.2 | +11.5 |
| path offset, 500 MHz (ps) | +-20 | +2.5 | -6.4 | +11.4 |
| sign flip (vth = VDD/2), 800 MHz | — | 0..+10 ps | -10..0 ps | +10..+20 ps |
| power at skew 0, 800 MHz (mW) | <= 0.8 at tt | 0.795 | 0.762 | 0.814 |
| power at skew 0, 500 MHz (mW) | — | 0.498 | 0.495 | 0.510 |

Positive offset: the sampler is early (the flip is at positive skew). K is the
V_hold slope over the 10 ps segment holding the flip; the ramp is an RC
charge, so K falls from about 6 to 3.5 mV/ps over +-50 ps at tt. V_hold is read
5 ps before the SA clock edge.

Other benches, tt, 800 MHz:

- `detector_period.sp` (fb edge at n T/16): sign 1 for n = 1..6, 0 for
  n = 8..15 and at n = 0 (the lock point, V_hold just under vth). n = 7
  (fb 78 ps before the ref falling edge) reads 0: the ramp's reset (ref low
  and tracking) starts before that late sample is taken, so the '1' window is
  (0, T/2 - about 80 ps). The loop locks on the low-to-high change only, so
  this narrows the '1' window but does not add a lock point. (Run with the
  netlist before the NRX/NRF resize; its counters were fixed afterwards.)
- release 1's `detector_trim.sp` (since replaced; tt, 800 MHz; trim_err corrected for a units slip in
  that run, since fixed in the deck):

  | | pol = 0 (rising) | pol = 1 (falling) |
  |---|---|---|
  | K at skew 0 (mV/ps) | 4.64 | 8.79 |
  | V_hold normal, skew 0 (V) | 0.888 | 0.592 |
  | V_hold trim mode (V) | 0.898 | 0.961 |
  | trim mode less normal mode (ps) | +2.1 | +42 |
  | SA1 flip in trim mode, vth (V) | 0.878 | 0.901 |
  | SA1 flip less V_hold (mV) | -20.5 | -60 |

  Rising trim sees the normal-mode path within 2.1 ps (same TG legs; the rest
  is likely the 2 ps time step). The SA1 flip sits 20 mV under V_hold: SA
  offset (5.8 mV mean in the mismatch run) plus kickback; the trim code takes
  it up (4.4 ps of the +-300 mV range). Falling: see Open.
- `detector_sa_offset.sp` with the kit's mismatch (MC_MM_SWITCH=1, seed 1), 10
  SA instances: mean 5.8 mV, sigma 10.3 mV (budget 15).

SA offset sigma (Pelgrom, kit A_VT per device 5.46 mV.um lvt, 3.36 nfet, 5.86
pfet): input pair 7.5 mV; latch NMOS pair 12 mV, referred to the input about
x0.4 = 5 mV; latch PMOS pair 21 mV, about x0.2 = 4 mV; total about 10 mV
(budget 15); the 10-instance mismatch run gave 10.3 mV.

Kickback: at ss the vth node dips 40 mV after the decision and recovers to
within 1.5 mV of the DAC value by the next decision (100 kohm x 54 fF); the
residue is the same in trim and in normal mode, so trim removes it.

## Mismatch bench

`benches/detector.tcl` is the bench of row detector_residual: the sigma of
`detector.residual_ps` over 30 mismatch samples at each of tt, ss and ff, limit 2.666 ps. Each
sample is one ngspice run of rx + detector + dac8 at 800 MHz. ref_in and fb
are each driven by an inverter of kit devices (pfet 8 / nfet 4 on ref_in,
5.5 / 2.75 on fb) from an ideal pulse with a 60 ps edge, so the ports see
61.3 / 59.6 ps edges at tt. ref_rx carries the core's other 43 fF as in the
lock bench, and SA2's vmon is held at vdd/2 through 100 kohm.

| step | mode | procedure | periods |
|---|---|---|---|
| trim | trim = 1 | 8 steps of successive approximation on dac8's code, MSB first, each a fresh transient from the operating point at the trial code (failure 12); a bit is kept when sign = 1 | 8 a step |
| offset | trim = 0, code held | bisection on the skew over +-32 ps, 8 decisions (0.25 ps), each a fresh transient from the operating point at the trial skew (failure 19) | 8 a step |

The residual is the midpoint of the final bracket plus the drivers' own
skew, which is read at the ports (VDD/2, last rising edges). Mismatch comes
from signoff's header (section tt_mm, `.option seed`). It is kept across
`reset`: dac8's vth read the same before and after a reset, and differed
between seeds. The sample of seed 1 gave the same code and residual (69,
0.766 ps) with a 2 ps maximum step instead of 5 ps and with 8 lock periods a
bisection step instead of 3.

Cost: one ngspice run of 16 transients of about 9 periods, 45 s of one core
a sample at tt, about 23 core-minutes for the 30 samples.

Results at tt, first runs (`signoff sim signoff/harnix.toml detector --corner tt`,
design-time runs 2026-12-22 on commit 41e4aaf, machine clock):

| run | samples | residual (ps) | sigma (ps) |
|---|---|---|---|
| no mismatch (`-seed 0`, 14:34) | 0 | +1.62 (code 63) | |
| seeds 1-3 (14:25-14:28) | 3 | +0.77, +2.30, +6.38 (codes 69, 70, 84) | 2.90 |
| seeds 1-30 (`-j 2`, 15:09-15:19, bench before failure 19's fix) | 18 of 30 | +-7.9 at most | 4.73 (mean +1.25) |

### The residual at every corner

The row detector_residual runs its 30 samples at tt, ss and ff, and the
specification's static total adds the 3 sigma of the same corner to that
corner's static error. On the cells of failure 25 (`signoff sim
signoff/harnix.toml detector --corner C --samples 30`, design-time runs of
2026-12-24, 52-78 s of one core a sample), with the six lock runs of the
same cells:

| corner | sigma (ps) | worst static error, 500 / 800 MHz (ps) | static + 3 sigma (ps) |
|---|---|---|---|
| tt | 0.822 | -1.049 / +1.515 | 3.98 |
| ss | 1.163 | -2.438 / -4.155 | 7.64 |
| ff | 0.565 | +1.698 / +1.071 | 3.39 |

Before failure 25 the sigma at ss was 1.528 ps and the sum 8.82 ps.

### The residual after failure 19's fix, and what sets it

The bench of commit d17d25d on the unsplit detector (`signoff sim ... -j 1`,
2026-12-22 18:30-19:28, 2739 s of ngspice CPU for the 26 samples that gave a
figure, 77-146 s a sample on the shared machine) gives 26 residuals of 30,
sigma 4.73 ps, mean +1.24 ps. Samples 8, 15 and 27 flip outside +-32 ps and
sample 22 trims to code 0, as before. The 18 samples whose trim code is 56 or
more read a sigma of 2.99 ps. The 8 with a code below 56 (vth under 0.73 V)
read 7.59 ps.

Two causes add up (failures 20 and 21). The timing part was separated from
the comparator with a scratch deck that runs the bench's circuit once in
trim mode and once in lock mode. It reads, for each mode, the hold edge (gn
falling) and the ramp's start (rx4 rising) against the ports' crossings, so
the residual (hold edge less ramp start in trim mode, less the same in lock
mode, plus the drivers' skew) needs no comparator. On seeds 1 and 28 it
agrees with the bench within 0.15 ps (+0.38 / +0.26, -0.69 / -0.71 ps). On
seed 4 it reads -3.46 ps where the bench reads -10.2 ps, with trim code 51.
A sensitivity run of the same deck without mismatch moved each device's
gate by its own Vt sigma (measured over 100 kit instances of its size at tt:
52.5 mV for a 0.42 um nfet, 19.3 at 1 um, 12.1 at 2, 4.3 at 7; 12.3 mV for a
0.84 um pfet, 7.3 at 4), one device at a time. It gives the residual's sigma
by device:

| device | Vt sigma (mV) | residual at 1 sigma (ps) |
|---|---|---|
| TFN, TPN (mux legs, NMOS 0.42) | 52.5 | -2.12, +2.14 |
| TFP, TPP (mux legs, PMOS 0.84) | 12.3 | +0.60, -0.62 |
| IBFP, IBRP (input buffers' inverters, PMOS 6) | 4.8 | +0.31, -0.32 |
| NBFN1, NBRN1 (input NANDs, NMOS 7) | 4.3 | -0.14, +0.19 |
| SFN, SFP, SPN, SPP (splitter TGs) | 12.1, 7.3 | 0.12-0.14 each |
| NDF, NRF, the second inputs of NBF and NBR | | below 0.06 each |
| IS1 (common to both modes) | 19.3 | 0.02 (1.9 ps in each mode) |

Root-sum-square: 3.19 ps, of which the two NMOS legs are 3.02 ps. Every
other device of the two paths gives 1.0 ps together. Design-time runs of
2026-12-22: sensitivity 18:19-18:24 (290 s CPU); the 30 seeds of the
timing deck, each its own ngspice run, 19:29-19:33 (239 s) before and
19:49-19:53 (229 s) after the fix below.

Fix (failure 20): TFN and TPN 0.42 -> 2 um, TFP and TPP 0.84 -> 4 um, equal
to the splitter TGs, and the falling trim's leg alike (TNN 2.5, TNP 4).
Timing residual over seeds 1-30 of the split detector, same draws:

| | sigma (ps) | mean (ps) | V_hold in trim mode, mean / sigma / lowest (V) |
|---|---|---|---|
| legs 0.42 / 0.84 | 3.88 | +1.00 | 0.772 / 0.051 / 0.639 |
| legs 2 / 4 | 1.38 | +0.66 | 0.825 / 0.043 / 0.709 |

No mismatch: +0.76 -> +0.54 ps. The larger legs load the mux node sx, so
the sampler comes about 8 ps later and the trimmed V_hold rises about 50 mV.
The nominal trim code moves from 63 to about 83, nearer dac8's centre.
Power was not measured again. The legs add about 10 fF of switched drain
capacitance (sx and fbs), about 0.03 mW by C V^2 f, on the 0.966 mW of
`detector_split`.

Note that the split detector draws another mismatch sample for a given seed
than the unsplit one (the instances are expanded in another order), so the
before and after runs of the bench are two sets of 30 samples, and only the
timing deck compares the same draws.

The bench's own run with the new legs (design-time runs of `tclsh
benches/detector.tcl -corner tt -seed N`, one after another, 2026-12-22
19:53-20:37, commit f1186bc's netlist) gave 28 residuals of 30 samples,
sigma 1.20 ps, mean +0.69 ps, from -1.62 to +3.50 ps, trim codes 55 to 122,
2423 s of ngspice CPU for the valid samples (74-107 s each). Samples 15
(trim code 0, on dac8's rail) and 17 (flip outside +-32 ps) gave no figure;
their timing deck shows the two lowest trimmed V_hold of the 30 (0.709 and
0.737 V), so they are failure 21's comparator, not the legs. The sigma of
the samples that give a figure is under the 2.666 ps limit, but the row is
not met while any sample fails.

19. **Bench: a resumed run that started again from time 0.** In 8 of 30
    samples ngspice did not stop at the seventh `stop when time = ...` of the
    lock run. The transient ran on to its end, and the next `resume` started
    a fresh transient from the operating point with fb already moved, so
    bisection steps 7 and 8 read a run of the wrong length. The bench counts
    the stops in the log and fails such a sample, so no wrong figure was
    printed. The cause inside ngspice was not isolated. Fix: each bisection
    step is its own transient from the operating point (8 periods a step,
    as the trim does). Seed 1 then reads +0.262 ps at code 69 (+0.766 ps
    with the resumed run, whose vth kept its kickback from step to step),
    44.7 s of one core (design-time run 2026-12-22 17:05).
20. **The mux legs at minimum width set the residual.** The kit gives
    nfet_01v8 a Vt mismatch that grows faster than 1/sqrt(W L) below about
    1 um (52.5 mV sigma at 0.42 / 0.15 against 12.1 mV at 2 / 0.15). TFN and
    TPN, the legs that only lock mode and only trim mode use, were 0.42 um,
    so they were 3.0 ps of the residual's 3.2 ps sigma (sensitivity table
    above); the trim cannot see a leg that its own mode does not use. Fix:
    legs 2 / 4 like the splitter TGs; timing residual sigma 3.88 -> 1.38 ps
    over the same 30 draws.
21. **SA1 does not resolve at a low threshold, so the trim and the
    bisection read stale decisions (found, not fixed; SA1 is not this
    section's cell).** Sample 8 (unsplit detector) trimmed to code 17 and
    then read sign 1 at every skew down to -32 ps. Its deck, rerun with the
    waveforms kept, shows V_hold 0.70 V in trim mode against vth 0.65 V at
    code 17 and sign 0, and V_hold 0.61 V in lock mode against 0.65 V and
    sign 1: SA1's output did not follow its inputs in either mode. In the
    evaluation phase x falls to 0.8 V, but on falls from 1.86 V to only
    1.0 V in 400 ps and op stays near 1.7 V, so the latch never flips and
    holds the operating point's state. SA2 on the same hold node, with vmon
    at 0.92 V, resolves in about 150 ps. At an input level of 0.65-0.7 V
    the lvt input pair (3 / 0.35) carries too little current to
    discharge on or op in the half period. The bench is not at fault: the
    mismatch is the same in every step (an `alter`-only copy of the deck,
    with no `alterparam` or `reset`, printed the same trim and bisection
    signs to every digit for sample 8), and a part whose comparator holds
    its last decision cannot be trimmed either. Samples whose trimmed vth
    falls under about 0.73 V are the ones spoiled (codes under 56, sigma
    7.59 ps; sample 4: timing deck -3.46 ps, bench -10.2 ps). The legs' fix
    lifts the trimmed V_hold by about 50 mV (lowest of 30: 0.64 -> 0.71 V),
    which takes most samples out of that region but not all. Proposed for
    the comparator: a decision within the evaluation phase for 10 mV of
    input at a threshold of 0.6 V (dac8's lowest) at tt and ss, for example
    a wider input pair or a larger tail, checked with
    `detector_sa_offset.sp` at a low common mode; or the detector's operating
    point moved up the ramp (the core's RQ longer), checking K >= 3 at ss.


## Design failures (cause, fix)

1. **Transmission-gate sampler at mid-rail.** The brief's topology (switch from
   the ramp node onto C_hold) needs R_on <= 150 ohm at 0.6-1.2 V. A TG of
   nfet 4 um + pfet 8 um measured 1.9 kohm at 0.9 V (tt), 2.9 kohm at ss
   (body effect, both devices near threshold); 150 ohm would take about
   50/100 um of switch. The first cut's hold node lagged the ramp by 0.5 V.
   Fix: the switch moved to the supply end of the ramp's charging path (MP), so
   C_hold is the ramp capacitor; the hold edge cuts the charging current with
   full gate overdrive. R_on.C_hold of MP is about 40 ps, but it is in series
   with RR (part of the ramp's R, 1/5 of it), not a tracking lag.
2. **Two series PMOS switches.** A separate start switch and sampler switch,
   8 um each, measured 560 and 750 ohm in the ramp path (more than RR): K was
   set by PMOS, not by the resistor. Fix: one PMOS driven by a NAND of the
   ramp enable and the track phase.
3. **Reset window at ss.** The replica's reset NMOS (0.5 um) took 310 ps at ss
   to discharge the replica; the sampler's track phase started so late that the
   main reset window shrank to 50-100 ps and C_hold kept 0.8-1.0 V between
   cycles (memory). Fix: replica reset W=2, main reset W=4 in one device
   (NOR-driven).
4. **SA with a regular-Vt input pair at ss.** With V_hold 0.65 V against
   0.83 V the regular nfet pair (W=2 L=0.5) had not resolved 340 ps after the
   clock at ss, 110 C; sign stayed 1 at every skew. Fix: nfet_01v8_lvt input
   pair W=3 L=0.35 (resolves in about 200 ps at ss); tail W=2.
5. **Power 0.97 mW** in the first centred version. Fix: polarity sources made
   NAND-gated (toggle only when pol = 1), smaller mux legs and buffers, MP 16 ->
   12 um, replica C 29 -> 17.5 fF, C_hold MIM 103 -> 89 fF. Now 0.795 mW at tt:
   no margin (open).
6. **pol = 1 ramp path 200 ps slow.** The falling-edge source was a minimum
   NAND (0.42/0.42, gated by pol to save power) driving the polarity TG: its
   rising edge took 96 ps and the TG 62 ps more; the pol = 1 ramp path was
   about 200 ps longer than the pol = 0 one, beyond the trim range. Fix: NRX and
   NRF 1/1.5; the pol = 1 ramp path is now about 30 ps longer than pol = 0
   (measured at tt: rx4 rises 356 ps after the ref_in falling edge against 323
   ps after the rising edge), within the trim range.
7. **Bench: a sweep loop that never ended.** The period was read as
   `1/@vfb[pulse][5]` (not a valid access): tstop became huge and the first
   sweep ran 15 minutes with no output. Later, vectors defined before a `tran`
   were not visible after it (they live in the op plot), so `alterparam` got an
   empty value and every step ran at skew 0. Fix: the period, stop time and
   thresholds are control variables (`set x = "$&vec"`), which outlive plots.
8. **Splitter TGs at minimum size, nothing on the ramp side (release 2, first
   cut).** The fb and ref_in splitter TGs (0.42 / 0.84) put a second TG in
   series before IS1's gate: the sampler path became about 85 ps longer, the
   path offset read -86 ps at tt and K at the lock point 3.1 (design-time run
   of detector_split.sp, tt, 22:39). Cause: the Elmore delay of two TGs into
   the mux node is about three times one's; the ramp path had no matching
   element. Fix: the ramp's ref_rx got the same splitter (SR TG, with NRX as
   its inverted half), and the splitter TGs were widened (failure 10).
9. **Rising trim 1.5-1.8 ps late with equal legs.** The hold edge came 1.84 ps
   later in trim mode than in normal mode at tt (and 2.1 ps in release 1's
   trim bench), already 1.45 ps late at the mux node. Cause: the fb leg's PMOS
   gate was the `trim` port (an ideal source in the bench) while the ref_in
   leg's is held by NRP's two-NMOS stack; the passing edge couples into the
   softer gate and slows that leg. Fix: the fb leg's PMOS gate from NFB, a
   NAND of the same stack (second input tied high): -0.04 ps at tt.
10. **Splitter halves that do not track over corners.** NRF (pull-up 3.8)
    against TG 1/2: falling trim less falling lock -0.64 ps tt, -4.88 ss,
    +0.98 ff. Cause: the TG passes the edge around mid-rail with body-effected
    devices whose overdrive falls more at ss (1.71 V, 110 C) than the NAND's
    full-swing PMOS; the mismatch scales with the two delays. Fix: shorter
    delays on both halves, TG 2/4 and NRF pull-up 8: +0.41 / -1.32 / +0.22 ps.
11. **K < 3 at ss after the splitters.** With the splitters and the replica
    re-centred, ss read K = 2.96 mV/ps at the lock point (V_hold 0.914 V, up
    the RC ramp where it flattens). Fix: C_hold 6.5 x 6.5 -> 6.1 x 6.1 (89 ->
    78 fF; K up about 12 %, power down) and RQ re-centred (L 16.4 -> 14.3 ->
    15.1): K 3.30 at ss.
12. **Trim steps of 3 periods gave another code than the logic's 8.** Code 124
    read sign 1 after 3 decisions and 0 after 8 (trim bench, tt, chk run).
    Cause: SA1's kickback (precharge of its internal nodes through M2's Cgd)
    lifts vth by about 40 mV at the decision, and the average kickback current
    shifts vth's DC level by 20 mV through dac8's ladder, which settles over
    about 5 periods (drift run at tt, 23:14: vth at the decision 0.893, 0.904,
    0.910, 0.911 V over periods 1-4, then within 1.5 mV). Both are the same in
    trim and normal mode, so trim removes them, but only when settled. Fix: 8
    periods a step (one update of the logic); the bisection likewise.
13. **Bench: three ngspice control traps.** `if $md = n10` (a string) never
    matched, so every mode ran as normal mode; `option temp=...` is undone by
    `reset` (it must follow the reset); vectors made in the op plot are not
    visible after `tran` (as failure 7). Fix: numeric mode flags; the
    temperature set after each reset; the period a control variable.

14. **The loop settled 14-22 ps early after its trim (release 2, the CI test
    run of 7cd6485: -14.0 ps at tt, -22.4 ps at ss, 500 MHz; trim codes 30 tt,
    76 ss, railed at 0 ff).** Found with `core_zero.sp` (the real harnix_core,
    codes from sources, trim = 1 then trim = 0 with the same codes; design-time
    runs at tt, 500 MHz, 2026-12-21 05:20-05:40): the hold edge (gn falling)
    came 502.3 ps after ref_in in trim mode and 515.3 ps after the spine end in
    lock mode, 13 ps later, already 8 ps later at the mux node sx and 12 ps at
    sx1; V_hold at the logged lock skew (-13 ps) equalled trim mode's, and vth
    at the decision was the same in both modes within 1 mV (dac8 settling and
    kickback are not the cause). Substitution (detector alone, scratch
    decks not kept, tt, 05:25 and 05:36): the recorded spine-end waveform
    replayed from an ideal source gave +7.6 ps (recorded in trim mode) and +12.8 ps (recorded in lock mode)
    against trim mode, an ideal 60 ps edge at the same VDD/2 crossings +0.5 ps.
    Cause: the sampler-clock input was passive (splitter TG, mux TG, the mux
    node sx with a 160 ps edge, then IS1), so its delay followed the whole
    input waveform, not its VDD/2 crossing; the spine end, driven through the
    spine's end resistors into that TG network, rose fast through mid-rail and
    then crept to VDD (1.60 V at +40 ps, 1.72 V at +80 ps) where ref_in's
    linear 60 ps edge was already at VDD, and in lock mode the TG network it
    drove made its tail longer. The detector benches drive fb from an ideal
    source, so they could not see it. Fix: an input buffer on each of fb and
    ref_in (NAND + inverter, equal; NBR gated by trim), NRF's load copied onto
    fb's buffer (NDF), RQ 15.1 -> 10 for the buffers' delay. Trim less lock,
    same deck, final netlist: +1.1 ps tt, -2.0 ps ss, +1.6 ps ff (see
    "Measured, release 2 with the input buffers"). Intermediate steps:
    3/3/3 NAND and 2/4 inverter without NDF: riq 22 ps after fbq (NRF's 8 um gate on riq), lock 4.3 ps
    early; with NDF: 2.4 ps (spine end 37 ps, lighter load); 5/5/5: 2.3 ps
    (spine end 46 ps); 7/7/7 keeps the spine end at 61 ps (tt). The residual
    is the input stage's slew sensitivity, about 0.17 ps per ps of the spine
    end's edge against ref_in's; the trip point is not it (6/6/4, 7/7/3 and
    5/5/3 gave 2.5-2.6 ps where 5/5/5 gave 2.3 on the same replayed edge).

15. **Falling trim off the falling lock at ss and ff after the input buffers
    (improved, not closed).** With the buffers the falling trim's path is ref_in falling ->
    NBR pull-up -> IBR pull-down -> NRF pull-up, the falling lock's fb rising
    -> NBF pull-down (stack) -> IBF pull-up -> SF (TG): the device types
    differ at every stage, so no single NRF size holds over corners. NRFP1 8
    gave -10.7 ps at tt; 4.6 gave 0.0 tt, -3.4 ss, +7.7 ff (detector_split,
    800 MHz, 06:29-06:33). Stage by stage (scratch probe deck, 2026-12-21
    16:59-17:01, VDD/2 crossings, falling lock / falling trim, ps at tt, ss,
    ff): input NAND 24.4 / 39.0, 30.8 / 42.7, 16.0 / 34.3 (the trim's is
    NBR's pull-up from ref_in's slow falling edge, nearly flat over corners);
    inverter 35.8 / 29.3, 43.0 / 40.2, 28.3 / 22.2; SF against NRF 19.2 / 22.8,
    24.2 / 28.0, 14.3 / 17.6; leg and sx to sx1 94.9 / 84.4, 131.8 / 117.0,
    68.5 / 61.5. Cause: the regular pfet (high threshold) gives delays that
    scale little from ss (110 C, 1.71 V) to ff (-40 C, 1.89 V), the NMOS-timed
    stages and the TG's slow edge scale much more, and the falling trim has one
    PMOS-timed stage more than the falling lock (parity, failure 16). Every
    size tried on the existing devices moved ss less tt and ff less tt
    against each other (table "Falling trim: sizes tried"). Fix: NRFP1 (the
    extra PMOS stage, seen only by the falling trim) as an lvt pfet 4.6 / 0.35,
    whose delay scales like the NMOS stages, NDFP1 (its copy on fbq) alike,
    TNN 0.42 -> 0.53 to centre the spread, RQ 10 -> 9 for the heavier fbq and
    riq (failure 17). Now within about 3 ps at every corner (see "Measured,
    release 2, falling trim with the lvt pull-up"), not within 2: what is
    left is the spread's curvature (ss and ff both above tt by about 2.5-5 ps
    with every size tried), which no knob tried here moved much.
16. **The proposed "second buffer on ref_in whose first stage is an inverter"
    cannot give ref_in falling a pull-down, a pull-up and a TG.** A falling
    input can only start a pull-up, so whatever ref_in's falling edge meets
    first is PMOS-timed; a stage of the fb buffer's kind after an inverter
    adds a whole stage (NBR's pull-up, 39 ps at tt and nearly flat over
    corners) that then has to be taken out elsewhere. The parity is fixed: the
    falling trim has an odd number of inversions, the lock an even number, so
    the falling trim always has one PMOS-timed stage more than the falling
    lock (the lock has the TG in its place). Fix: not built; the extra stage
    (NRF) was made to scale like the others instead (failure 15).
17. **The lvt NRFP1 / NDFP1 moved the path offset and the rising trim at ss.**
    lvt needs L >= 0.35, so 4.6 um of it is 1.61 um2 of gate against 0.69:
    about 8 fF more on each of fbq and riq. With RQ at 10 the path offset
    read -44.0 ps at tt (was -31.5), -65.3 at ss (was -50.8), K 3.97 and 2.81
    (detector_split, 17:50-17:52); power rose 0.022 mW at tt (NDF's gate
    toggles every period). Fix: RQ 10 -> 9 (8.6 gave -27.2 ps at tt). The
    rising trim less rising lock at ss read -0.31 / -0.32 ps with every lvt
    variant (-0.06 to -0.17 with the regular pfet): the slower fbq and riq
    edges enlarge the legs' residual (failure 9); not fixed (see Measured).

18. **SA1 remembers its last decision: the 2-LSB limit cycle (RV27).** The ss, 800 MHz lock run (`tclsh benches/lock.tcl -corner ss
    -fref 800`, design-time run 2026-12-22 14:22-14:38, commit 26dd176, 924 s
    CPU, `build/lock/ss_800`) cycles 14, 15, 16, 15 with signs in pairs
    (code_pp 3, DJ 11.42 ps, static error -2.81 ps, lock_flag 0). Fine 15
    puts the spine end at -3.63 ps after 14 and -3.62 ps after 16, yet every
    decision of its update reads early after 14 and late after 16. The
    update's timing is not the cause: the new code's first spine edge comes
    3.5 T after the clk_lgc edge (load latency 2.79 T, one period in the
    line), sign_q follows a changed decision 5.36 T after it, and the logic
    reads the edge of 6.5 T, the third with the new code. The first edge
    after a load is off its settled delay by at most 0.8 ps, but it is never
    the one read. The block deck `detector_memory.sp` has rx, detector and
    dac8 at ss, the loop's trim on dac8 (code 119) and 33 fF on ref_rx. Its
    spine end is a CMOS copy of ref_in stepped 1 ps an update from -5 to
    +7 ps and back (`tclsh benches/blk.tcl benches/blocks/detector_memory.sp
    ss lsb=1p lev=6 centre=1p`, table by `tools/detector_memory.py`;
    design-time run 2026-12-22, ended 15:07, deck of commit 530cd0b, 154 s
    CPU). There the decision
    flips to late between +1.0 and +2.0 ps on the way up and back to early
    between 0.0 and -1.0 ps on the way down. That is a band of 1 to 3 ps
    (about half the fine LSB of 4.1 ps), and every decision of an update
    agrees with the previous one. V_hold at the same skew agrees within
    0.03 mV both ways, and the hold node resets to -17.1 mV every period, so
    neither the ramp nor its reset holds memory. vth at the decision sits
    up to 2.1 mV higher after late decisions, which works against the band.
    In V_hold less vth the comparator flips at 16.9-18.3 mV going up and at
    11.5-9.1 mV going down. SA1 itself holds 5 to 9 mV of hysteresis,
    on top of its 13 mV offset (trim removes the offset but not the band).
    A code that falls inside the band reads as its neighbour did, so the
    loop cycles over 3 codes. With a 4.1 ps LSB that happens about as
    often as not, which fits the 3-code cycles at every corner and the
    1-LSB cycle that the ff start-up found.
    Widening the four precharge PMOS to 1.5 um (netlist variant, same deck, ended 16:23,
    not kept) made it worse: still early-to-late at +1 to +2 ps, but still
    late at -5 ps going down, a band of more than 6 ps.

    Cause, found with the SA alone at ss (scratch deck, not kept: ideal
    inputs at 0.857 V stepped 0.2 or 0.4 mV a cycle up and down, a 50 ps
    clock) and with SA1's own nodes in `detector_memory.sp`. Three things
    held the last decision, the third only at ss.
    - The NAND latch on on and op loads them by its state (the gate of the
      NAND device whose channel is on, and the Miller charge of the output
      that moves). The SA alone held 8.2 mV of hysteresis in on / op and 9.0
      mV at `out`; a minimum inverter on each side between on / op and a NOR
      latch took it to 1.3 / 1.7 mV.
    - The precharge leaves on and op a few mV apart at ss (the node that
      fell reaches 1.707 V, the other overshoots to 1.712 V through the
      cross-coupled gates and decays slowly), the lower one on the side of
      the last decision. ME1, a PMOS between on and op with its gate on
      clk, takes out the difference: 0.1 mV in on / op, 0.5 mV at `out`.
    - In the detector the SA's clock is high for only 449 ps at ss (124 ps
      rise), and near the threshold on and op fall together to about 0.95 V
      for 300 ps before they part. With the first fix built (commit 1dfa137,
      `detector_memory.sp` at ss, 2026-12-22 18:33, 606 s CPU) the flip moved
      to between +0.77 and +1.02 ps going up and -0.24 and -0.49 ps going
      down, a band of 0.75 to 1.5 ps. The run with SA1's on and op (18:43,
      373 s CPU) showed SA1's own decision flipping at the same skew both
      ways (between 0.02 and 0.27 ps). The winner crossed the inverter's
      threshold too late to set the latch before the precharge, so the
      latch kept its old state for two or three more levels. With this
      clock the SA alone still gave 1.7 mV at `out`.

    Fix: the inverters, the NOR latch and ME1 as above, then the tail MT
    2 -> 4 um and the input pair 3 -> 4 um so that a small decision ends
    sooner (SA alone with the 449 ps clock at ss: 1.7 mV -> 0.5 mV at
    `out`; the tail alone 0.9 mV, inverters and NOR latch of twice the
    width 1.3 mV, the SA's latch NMOS and PMOS 1 -> 2 um 4.5 mV, so these
    stayed at 1 um). Measured by `detector_memory.sp` on commit 07ceb59
    (lsb=0.25p lev=6, centre=-0.5p at ss and 2p at tt and ff, so 3 ps up
    and back in steps of 0.25 ps). The comparator before the fix, rerun at
    ss with the deck as first run (3754b9b, 18:09, 364 s CPU), flipped
    between +1.02 and +2.01 ps going up and +0.02 and -0.98 ps going down,
    as before; it was not rerun at tt and ff.

    | corner | trim code | last level all 0, ps | first level all 1, ps | levels between: ones of 8, going up / going down | run |
    |---|---|---|---|---|---|
    | ss | 106 (118 before the larger pair) | -1.23 | -0.24 | -0.98: 1 / 0, -0.74: 4 / 3, -0.49: 8 / 7 | 2026-12-22 19:22, 490 s CPU |
    | tt | 86 | +1.01 | +1.75 | +1.25: 3 / 2, +1.49: 6 / 6 | centre=2p, 20:08, 462 s CPU |
    | ff | 40 | +1.47 | +1.99 | +1.73: 8 / 7 | centre=2p, 20:15, 465 s CPU |

    Every level reads the same both ways within one decision of eight, so
    the band is below the 0.25 ps step at every corner. Near the threshold
    the decisions alternate within an update (1010...) over about 0.5 ps,
    and SA1's own decision does the same. That is no memory of the kind
    above but most likely vth's kickback, which follows the last decision
    and pushes the next one the other way (larger with the wider pair; the
    trim code moved 12 codes, about 28 mV). The larger pair couples a third more kickback into
    C_hold and vth. The trim takes the shift out, but it uses trim range,
    which DR4 at ff already lacks (Open).

    Cost: SA alone at tt with the 449 ps clock, ideal inputs: 47.6 uW
    before, 56.6 uW with the inverters, NOR latch and ME1, 65.9 uW with the
    larger tail and pair, so the two SAs add about 37 uW to the detector
    (not a few uW, see Open).
    Offset (`detector_sa_offset.sp`, 30 instances, tt, MC_MM_SWITCH=1, seed
    1, 2026-12-22 20:32, 234 s CPU): mean -0.1 mV, sigma 9.8 mV (budget 15).
    The same deck on the comparator before the fix (3754b9b, 20:25, 249 s
    CPU) read sigma 8.4 mV over 29 instances; the mismatch draws differ
    between the two netlists, and 30 samples leave sigma about 13 %
    uncertain. The NOR latch can leave the operating point on either side,
    so four of the first run's instances rose at the first decision and read
    -60 mV; the deck now skips the first four decisions. Whole-loop check: the ss, 800 MHz
    lock run on commit 07ceb59 (`tclsh benches/lock.tcl -corner ss -fref
    800`, design-time run 2026-12-22 19:13-19:50, 2187 s CPU under a loaded
    machine, `build/lock/ss_800`) settles into a 1-LSB cycle: fine 15 and 16
    from update 9 to the end (update 29), the sign alternating every update,
    the spine end at +0.86 and -3.59 ps. The bench reads static error -0.98
    ps (was -2.81), dj_pp 7.98 ps (was 11.42) and code_pp 2 (was 3), power
    4.193 mW, lock_flag 0; its window starts at update 7 and so still holds
    the approach's last two codes (17, 16 at +4.35 ps), which set its DJ and
    code_pp. The cycle alone spans 4.45 ps.

22. **SA1 too slow on the drawn core (release 3, the extracted netlist).**
    After the layout's fix (detector layout notes, failure 1) SA1 decides on
    the extracted core, but the wiring leaves about 7 fF on each of on and
    op, 4 fF on x and y and 5 fF on the tail. The evaluation's first phase,
    in which the tail current pulls on and op down by a PMOS threshold,
    takes about 100 ps longer than on the schematic (tt: a decision with
    10 mV of input ends about 300 ps after saclk rises, 190 ps in a copy of
    the netlist without the on/op wiring). The bench reads `sign` T/3
    (417 ps) after saclk rises, so decisions near the threshold were read
    stale: 4 ps of hysteresis at tt and 16 ps at ss. At ss a decision that
    ended 420 ps after saclk rose was not written into the NOR latch either
    (latch_set reached only 1.3 V before the precharge, q did not move).
    Copies of the extracted netlist at tt and ss, each run with the bench's
    fine deck (2026-12-23 00:08-00:17, 25 s of CPU a run), separated the
    causes. The latch devices M3 to M6 at 2 um decide no sooner (their own
    capacitance adds to the first phase). The saclk wiring changes nothing.
    MT at 8 um ends a 10 mV decision about 50 ps sooner at both corners.
    IBP1 / IBP2 and NL1N1 / NL2N1 at 0.84 um write a decision that ends as
    late as 500 ps at ss. Fix: MT 4 -> 8 um, IBP1 and IBP2 0.42 -> 0.84 um,
    NL1N1 and NL2N1 0.42 -> 0.84 um, the input pair and the precharge as
    before. The tail is changed because the drawn load, not the pair, sets
    the first phase, and the wiring is near what this row-of-columns layout
    allows. The inverters' input is 1.26 um of gate where it was 0.84, the
    same on both sides, so it adds no state-dependent load. Measured by the
    detector_core bench (commit 13843b0 and after, 2026-12-23 00:18-00:30):

    | Corner | Hysteresis extracted, before / after (ps) | K extracted, after (mV/ps) | Schematic after: K, hysteresis |
    |---|---|---|---|
    | ss | 16.0 / 2.0 | 2.578 | 3.218, 0.0 |
    | tt | 4.0 / 0.0 | 4.034 | 4.498, -1.0 |
    | ff | 2.0 / 1.0 | 5.566 | 6.207, -1.0 |

    Before the fix the schematic read K 3.227 at ss with 1.0 ps of
    hysteresis (00:12). K at ss on the extracted core is still short of 3
    (detector layout notes, Open). MT at 8 um adds about 8 fF of gate to
    saclk for the two comparators.
    On the schematic with these sizes, `detector_memory.sp` at ss
    (lsb=0.25p lev=6 centre=-0.5p, 2026-12-23 00:34-00:41, about 420 s of
    one core) trims to code 129 (106 before) and reads every level the same
    both ways within one decision of eight, so the band stays below the
    0.25 ps step. `detector_sa_offset.sp` at tt (MC_MM_SWITCH=1, 30
    instances, 00:44-00:51, 377 s CPU) reads mean -0.3 mV and sigma
    10.1 mV (9.8 before). The comparators' power, the memory band at tt and
    ff and the trim's room (DR4) were not measured again.

23. **V_hold followed the last decision on the extracted core at ss.** Row K
    of the core read 2.58 mV/ps at ss on the extracted netlist, because x and
    y were not back at VDD when the next ramp began and M1 carried the
    difference into the hold node. Fix: MR3 and MR4 at 1 um and C_hold at
    5.7 x 5.7 um (detector layout notes, failure 6). K reads 3.303 / 4.610 /
    6.194 mV/ps at ss / tt / ff on the extracted core.

24. **The 2-LSB cycle came back at ss on the extracted core.** The ss,
    800 MHz lock run on commit 176ba97 (design-time run 2026-12-23
    01:26-01:48, 1256 s of CPU, 27.5 s an update) cycled 13, 14, 15, 14
    with signs in pairs (window_codes 3), static error -3.89 ps, DJ 8.54 ps,
    `lock` at update 31. The detector_memory deck at ss on the extracted
    core (lsb=0.5p lev=8 centre=1p, 01:56-02:01, 271 s CPU) showed where:
    SA1's own decision (its on and op) flipped at +0.5 to +1.0 ps in both
    directions, but `sign` followed only from +3.5 to +4.0 ps going up and
    -1.0 to -1.5 ps going down. Decisions within about 6 mV of the
    threshold were not written into the NOR latch, which kept the last
    sign: a dead band of about 5 ps against the 4.14 ps LSB. Cause: IC2
    (1 / 2 um) drove both comparators' 8 um tails and 14.5 fF of drawn
    wiring, and its slow rise shortened the evaluation window (the fix
    below narrows the band, which supports this). Fix: IC2 at
    2 / 4 um and IC1 at 0.84 / 1.68 um. The same deck reads the band at
    +1.5 to +2.0 ps up and -1.0 to -1.5 ps down (about 3 ps, 4 mV either
    side), and the ss, 800 MHz lock run (commit 44892ea, 02:15-02:33,
    21.0 s of CPU an update) cycles 14/15 with the sign alternating every
    update: static error -1.78 ps, DJ 3.53 ps, trim code 195, `lock` 1.
    The detector_core bench, whose saclk inverter is sized like IC2, reads
    K 3.407 / 4.707 / 6.541 mV/ps and a hysteresis of 4 / 2 / 1 ps at
    ss / tt / ff. It times the sampler clock from ideal edges and reads
    `sign` a third of a period after saclk rises, so its hysteresis is not
    the loop's dead band.

25. **The static total at ss missed 8 ps: the trim landed low through the
    comparators' dead band, and the mode-specific path set a 1.53 ps
    sigma.** The specification's static error row adds the detector's 3
    sigma of the same corner. At ss, 800 MHz the CI test run of commit
    9ee28d4 read -4.234 ps and the mismatch bench at ss a sigma of 1.528
    ps, 8.82 ps in all. Two causes were found, one for each term.

    - The trim. The lock run at ss, 800 MHz (design-time rerun of commit
      5d42bb2, 2026-12-24 00:25-00:45, the same figures as the CI run)
      trims 128, 192, 224 (0), 208 (0), 200 (0), 196 (0), 194 (1), 195 (1).
      The `core_zero` deck at that code (`tclsh
      benches/blocks/core_zero.tcl ss f=800e6 tap=1 fine=14 tc=195 ntr=3
      nlk=3 tmax=6.25e-12`, 00:32) holds V_hold 6.5 mV above vth in trim
      mode, so trial 196 read 0 with 4.2 mV of input. The dead band of
      failure 24 (about 4 mV either side at ss) keeps the last decision, so
      after a run of zeros the successive approximation ends up to a band
      low. The lock's cycle crosses the flip both ways and has no such
      bias, so the loop settled with its zero near -4 ps, where the hold
      edges of the two modes differ by only -0.37 ps (the same deck).
    - The sigma. A scratch deck moved the gate of each device on one
      mode's path by 10 mV, one at a time, and read the hold edge in both
      modes (ss, 800 MHz, code 176). Weighted by each size's Vt sigma at ss
      (60 kit instances a size), the NMOS of the two mux legs gave 0.82
      ps, the pull-ups of the buffers' inverters 0.74 ps, the splitter TGs
      0.71 ps, the legs' PMOS 0.42 ps and the input NANDs 0.34 ps, 1.42 ps
      root-sum-square against the bench's 1.528. At ss a TG passes the
      edge near mid-rail with about 0.1 V of overdrive, so its Vt moves the
      edge 0.5 ps per 10 mV.

    Fix. The SA clock's rising edge comes through IG2P 2 um, IC1N 3 um and
    IC2P 10 um (0.84, 0.84 and 4 before). At ss, 800 MHz SA1 evaluates
    from 0.72 T to 1.27 T after the reference edge (686 ps), where it
    evaluated from 0.81 T to 1.16 T (439 ps), and the precharge still ends
    0.19 T before the next ramp. The `detector_memory` deck (`lsb=0.5p
    lev=8 centre=1p`) then reads the same flip both ways at every corner,
    between +0.5 and +1.0 ps at ss (a 3 ps band before), +1.5 and +2.0 at
    tt and +1.0 and +1.5 at ff (design-time runs 2026-12-24 00:51-01:05).
    The mode-specific path is widened: the buffers' inverters 6 / 12 um,
    the splitter TGs 4 / 8, the mux legs 8 / 8 (TNN 10), NRF and its dummy
    NDF 2 + 2 / 9.2 lvt. SR, which both modes use, stays at 2 / 4. The
    attempts, each with the six lock runs (`tclsh benches/lock.tcl -corner
    C -fref F`) and the mismatch bench at ss (`signoff sim
    signoff/harnix.toml detector --corner ss --samples 30`):

    | attempt | change | sigma at ss (ps) | static error ss 800 / ss 500 / tt 800 / tt 500 / ff 800 / ff 500 (ps) | codes in the lock block | power, tt 800 (mW) |
    |---|---|---|---|---|---|
    | before | commit 5d42bb2 | 1.528 | -4.234 / +1.595 / +1.399 / +2.099 / +1.102 / -0.381 | 2 at every point | 4.6996 |
    | 1 | SA clock; path at twice the width (legs 4 / 8, inverters 6 / 12) | 1.301 | -2.011 / -2.445 / +1.480 / -1.329 / +1.060 / +1.277 | 3 at ss 800 and ff 500 | 4.9024 |
    | 2 (built) | legs' NMOS 8 um (TNN 10) | 1.163 | -4.155 / -2.438 / +1.515 / -1.049 / +1.071 / +1.698 | 3 at tt 500 (the approach's last code in the lock block) | 4.9290 |
    | 3 (not kept) | inverters' pull-ups 18 um | 0.991 | -1.964 / -2.353 / +1.515 / +2.332 / +1.110 / +1.818 | 3 at ss 800 | 4.9617 |
    | 4 (not kept) | attempt 3 with dac8 at half its resistor lengths | | -1.965 / -2.371 / +1.519 / +0.930 / +1.111 / +1.832 | 3 at ss 800 and tt 500 | 5.1043 |

    Design-time runs of 2026-12-24: attempt 1 00:59-01:32, attempt 2
    01:33-02:10, attempt 3 02:38-03:10, attempt 4 03:16-03:57.

    Attempt 3 took the sigma at ss to 0.991 ps but moved the falling trim
    away from the falling lock: the `detector_split` deck reads falling
    trim less falling lock +29.84 / +40.69 / +24.72 ps at tt / ss / ff
    (04:25), and +17.11 / +22.71 / +16.18 with the inverters' NMOS at 9 um
    too, against -2.03 / +0.57 / +0.52 ps on attempt 2's cells (04:33). The
    falling trim sets the monitor's falling lock, so attempt 2 is built.
    On attempt 2's cells the same deck reads:

    | figure | tt | ss | ff |
    |---|---|---|---|
    | K, pol = 0 (mV/ps) | 3.375 | 2.623 | 4.632 |
    | path offset, pol = 0 (ps) | -91.3 | -122.0 | -54.5 |
    | rising trim less rising lock, hold edge (ps) | +0.39 | +3.06 | -1.49 |
    | falling trim less falling lock, hold edge (ps) | -2.03 | +0.57 | +0.52 |
    | power, pol = 0 / pol = 1 (mW) | 1.548 / 1.579 | 1.458 / 1.487 | 1.632 / 1.664 |

    The deck drives fb from an ideal source, so its rising trim error is
    not the loop's zero, which the lock runs read (above). Against the
    release-3 core (the deck of 2026-12-23 with the reference driver) the
    falling trim moved from -7.40 ps at tt into 2.03 ps at every corner,
    the detector draws 0.24 mW more at tt, 800 MHz, and the path offset is
    7 ps longer at tt.

    Attempt 4 tested whether the trim read vth before dac8 settled: the
    logic reads a trial's decision about 2 T after it loads the code, and
    at ss a full-scale step took 6.0 ns to settle. At half the lengths a
    step settled in 2.15 ns at ss, the trim code moved from 176 to 179,
    but the loop's cycle stayed where it was, so the settling did not
    bias the trim. It cost twice the DAC's power and 1.4 times its
    mismatch, so it was not kept.

    With the band gone, the static error is the loop's zero (about -1.6
    ps at ss, near 0 at tt, between 0 and +2 ps at ff) plus where the
    two-code cycle falls, within half an LSB of it (2.6 ps at ss). The static
    total of each corner is then under 8 ps (table in "Mismatch bench").

    What is left is a short memory of the last update. A copy of the
    memory deck whose skew jumps by 5 ps each update, as the loop's does,
    (`lsb=5p lev=1 centre=C` for C from 0.8 to 2.0 ps at ss, on attempt
    4's cells, 03:57-04:05) shows the first one or two decisions after a
    jump following the previous level: with the zero near +1.5 ps, the
    second decision still reads 1 at +0.8 ps after a late update and 0 at
    +1.8 ps after an early one. The loop reads that second decision, so a
    code whose skew lies within about 0.6 ps of the zero reads early after
    an early update and late after a late one, and the cycle spans three
    codes around it. At ss, 800 MHz code 14 sits at -1.54 ps, on the
    zero, in attempts 1, 3 and 4 (DJ 8.7 ps, within 15). In attempt 2,
    which is built, code 14 lies just above the zero, the cycle is 13/14
    and the static error -4.155 ps; there the cycle at tt, 500 MHz spans
    40/41 and the logic's lock block begins with the approach's last code,
    42. The plant is not
    the cause: each of code 14's edges lies within 0.05 ps of the same
    skew whether the code came from 13 or 15. Both the held voltage's reset
    floor (-9.2 mV after a late update, -11 mV after an early one, over
    about five periods) and SA1's own decision (1 at -7.0 mV after late
    updates, 0 at -6.1 mV after early ones) carry it. An earlier precharge
    (IG2N 1, IC1P 4, IC2N 5 um; attempt 5, memory decks only, 04:05-04:20)
    brought back a steady band of 0.8 ps, so it was not run in the loop.
    The row limit_cycle is in `signoff/pending`.

## The extracted core against the schematic

Since commit 41a7617 every bench simulates the core's extraction
(`build/extracted/detector_core.spice`, capacitance only). The
detector_split deck on the sizes of commit 176ba97, extracted and with
`BLK_SCH=1` (2026-12-23 01:26-01:41, 34 to 37 s of CPU a corner), rising
polarity (pol = 0):

| Figure | ss extracted / schematic | tt extracted / schematic | ff extracted / schematic |
|---|---|---|---|
| K at the lock point, vth at VDD/2 (mV/ps) | 2.491 / 2.914 | 3.437 / 4.077 | 5.008 / 5.981 |
| path offset (ps) | -116.8 / -87.0 | -80.6 / -58.6 | -37.3 / -23.3 |
| rising trim less rising lock (ps) | -0.95 / -0.94 | -0.48 / -0.49 | -0.20 / -0.21 |
| falling trim less falling lock (ps) | -7.11 / -7.14 | -9.86 / -9.93 | -2.87 / -2.86 |
| detector power at 800 MHz (mW) | 1.197 / 1.037 | 1.275 / 1.084 | 1.338 / 1.122 |

The deck reads K from two skews at the hold voltage where the ramp is
flatter than at the core bench's flip, so its K is below row K's. The
extracted path is 14 to 30 ps slower, because the hold node carries 10.6 fF
of wiring and the comparators' clock 14.5 fF. The trim takes the path
offset out, and the trim errors do not move. The wiring adds 0.16 to 0.22 mW
to the detector's power. The core's 155.6 fF of wiring would draw 0.40 mW
at tt, 800 MHz if every net swung the full supply once a period.

With failure 24's sampler-clock driver (commit 5f0f09e, extracted,
02:36-02:38) the deck reads power 1.243 / 1.312 / 1.368 mW and path offset
-120.1 / -84.2 / -44.2 ps at ss / tt / ff, K 2.503 / 3.493 / 5.159 mV/ps,
and the same trim errors to 0.04 ps.

## The reference driver in the block decks (design review RV23)

The detector's block decks and the two core decks drive `ref_in` through the
board's reference driver (`spice/refdrv.sp`), as the whole-loop benches do.
The driver's square is placed so that the port crosses mid-supply where the
ideal pulse did, and at tt it crosses within 0.7 ps of that time. Where a
deck sets a skew on its fb source, the skew is read back at the ports (fb
rising less ref_in rising at VDD/2), so the driver's corner shift of about
16 ps (benches notes, "The reference driver") stays out of K, the path
offset, the trim errors and the offset after trim. Each deck prints the port
skew that its figures use:

| deck | port skew printed | figures that use it |
|---|---|---|
| `detector_skew.sp` | `skew_port` on each sweep line | K, `off_ps` |
| `detector_period.sp` | `skew_port_ps` on each step line | none (the steps are 78 ps apart) |
| `detector_split.sp` | `skew0_port_ps`, read in each of its runs | K, `off_ps`, `trim_err_ps`, `trim_err_v_ps` |
| `detector_trim.sp` | `ref_shift_ps` (ref_in against its nominal crossing), `pskew_port_ps` | `offset_ps` and its bracket |
| `detector_memory.sp` | the copy's delay is read from the ref_in port | the staircase's skews |
| `core_zero.sp`, `core_delay.sp` | every edge was already read at the port | |

The spine end stays an ideal source in the detector decks (a behavioural
copy through two receivers in `detector_memory.sp`), because it stands for
the spine end and not for `ref_in`. In `detector_trim.sp` the ramp input
`ref_d`, which DR4's path skew delays, has a driver of its own. It carries
only the receiver, and its port crosses 0.25 ps after `ref_in` at pskew = 0. Because the driver sets the port's edge, `detector_trim.tcl` no
longer has the eref cases (reference edges of 30, 120 and 200 ps). A
reference edge other than the driver's needs a driver of another strength,
which has not been built.

Design-time runs on 2026-12-23, on the cells and the extracted core of commit
28cc73c. The "before" runs used that commit's decks, from 09:13 to 09:26. The
"after" runs used the decks of commit a3777f5, from 09:19 to 09:27. The
command for each deck was `tclsh benches/blk.tcl benches/blocks/DECK.sp tt`.
core_zero was run as `tclsh benches/blocks/core_zero.tcl CORNER tap=10
fine=4 tc=80 ntr=3 nlk=3` at tt and with `tap=6 fine=4 tc=90` at ss. Two of these runs
were on the machine at a time, beside other simulations. CPU is each
run's user plus system time.

| deck, figure | before | after |
|---|---|---|
| split, pol = 0: K (mV/ps) | 3.493 | 3.502 |
| split, pol = 0: path offset (ps) | -84.22 | -83.53 |
| split: rising trim less rising lock, hold edge / from V_hold (ps) | -0.48 / -0.44 | -0.35 / -0.45 |
| split, pol = 1: K (mV/ps) | 3.511 | 3.507 |
| split, pol = 1: path offset (ps) | -83.21 | -83.40 |
| split: falling trim less falling lock, hold edge / from V_hold (ps) | **-9.86 / -9.90** | **-7.40 / -7.46** |
| split: power, pol = 0 / pol = 1 (mW) | 1.312 / 1.343 | 1.311 / 1.343 |
| split: CPU (s) | 34.6 | 35.2 |
| skew, 800 MHz: V_hold at -60 / 0 / +60 ps (V) | 0.9451 / 1.1938 / 1.3797 | 0.9425 / 1.1920 / 1.3784 |
| skew, 500 MHz: V_hold at -60 / 0 / +60 ps (V) | 0.9463 / 1.1937 / 1.3774 | 0.9437 / 1.1920 / 1.3761 |
| skew: K, `off_ps` | 0, 999 (no flip in the sweep) | 0, 999 (no flip in the sweep) |
| skew: power at 800 / 500 MHz (mW) | 1.3122 / 0.8222 | 1.3118 / 0.8220 |
| skew: CPU (s) | 104.4 | 106.3 |
| period: sign errors (step 7 reads 0); sign pk-pk (mV) | 1; 11.52 | 1; 11.52 |
| period: CPU (s) | 68.2 | 64.9 |
| trim, nom: trim code | 237 | 236 |
| trim, nom: offset after trim (ps) | -0.62 (-0.75 .. -0.50) | -0.68 (-0.81 .. -0.56) |
| trim: CPU (s) | 103.8 | 107.7 |
| memory: trim code | 179 | 178 |
| memory: flip of `sign`, up and down (ps) | 0 to +4.5, both | 0 to +4.5, both |
| memory: V_hold less vth at 0 ps, from below / above (mV) | 0.75 / 0.69 | 0.98 / 0.91 |
| memory: CPU (s) | 170.3 | 172.1 |
| core_zero tt: zero error, trim less lock (ps) | +0.44 | +0.49 |
| core_zero tt: hold edge after the input, trim / lock (ps) | 563.96 / 563.52 | 564.20 / 563.71 |
| core_zero tt: skew at lock; spine end 10-90 % (ps) | -3.12; 61.4 | -2.71; 61.4 |
| core_zero tt: CPU (s) | 77.1 | 88.8 |
| core_zero ss: zero error, trim less lock (ps) | **-2.77** | **-0.55** |
| core_zero ss: hold edge after the input, trim / lock (ps) | 745.55 / 748.32 | 747.86 / 748.41 |
| core_zero ss: skew at lock; spine end 10-90 % (ps) | -8.43; 73.6 | -5.01; 73.1 |
| core_zero ss: CPU (s) | 63.6 | 59.2 |

The core deck `core_delay.sp` is in the probe notes.

At tt the driver moves every figure by less than 0.7 ps or 3 mV, except the
falling trim. Its error moves from -9.86 to -7.40 ps. The falling trim
times its hold edge from ref_in's falling edge, and the driver's fall (59.1
ps from 10 to 90 %, a CMOS stage through 25 ohm into 0.5 pF) differs in
shape from the ideal ramp. The cause was not isolated further. At ss, core_zero's zero
error moves by +2.2 ps, to -0.55 ps. The hold edge in trim mode comes 2.3
ps later and the one in lock mode 0.1 ps later. The driver's edge at ss is
68.7 ps against the ideal 60 ps, and RV17 gives 0.20-0.29 ps of offset per
ps of ref_in's edge, so 1.7 to 2.5 ps was expected. With the same codes the
spine end's skew at lock moves by +3.4 ps at ss and +0.4 ps at tt, which
fits a receiver that is slower on the slower edge. ss was run for core_zero only.

Two faults of the decks are the same before and after, and neither deck was
changed for them. The skew deck's sweep (-60 to +60 ps) no longer reaches
V_hold = vth on the extracted core, whose path offset is -84 ps at tt. It
prints K = 0 and `off_ps` = 999 instead of failing. The period deck's step 7
(7T/16, 547 ps) reads 0 for the same reason. Its falling transition sits
about 84 ps before T/2, so `sign_errors` is 1. `benches/blk.tcl` then exits
1, because the name `sign_errors` matches its error pattern.

## Open

- **The last update's memory (failure 25)**: the dead band is gone, but
  after a 5 ps jump of the skew the first one or two decisions follow the
  previous level over about +-0.6 ps at ss. The loop reads the second
  decision, so a code within that distance of the zero gives a 3-code
  cycle (`signoff/pending`, limit_cycle). Its sources are the held
  voltage's reset floor and SA1's own decision; a longer precharge brought
  the band back.
- **Power**: 1.548 mW at tt, 800 MHz on the extracted core against 0.8
  budgeted (`signoff/pending`, detector_budget).

- **SA1 unresolved at a low threshold (failure 21)**: a sample whose trimmed
  vth falls under about 0.73 V at tt reads stale decisions in the trim and
  the bisection. The wider legs (failure 20) lift the trimmed V_hold by about
  50 mV; the comparator itself is not changed. The falling trim, K, the path
  offset and the power were not measured again with the 2 / 4 legs. The
  model bench's detector deck shows it at ss, 800 MHz on the extracted core.
  With vth near 0.80 V, SA1 leaves a 0 unresolved at the end of its
  evaluation window, even 380 mV below vth, so `sign` keeps the latch's
  start state (model notes, failure 13).

- **Static error after trim, the sampler input's slew term (failure 14)**:
  trim less lock is now +1.1 / -2.0 / +1.6 ps (tt / ss / ff, core_zero, 500
  MHz), set by the spine end's edge (61 / 73 / 50 ps) against ref_in's 60 ps
  at about 0.17 ps/ps. Not yet measured in the lock bench with the logic (the
  lock bench and its loop are not this cell's runs); 800 MHz not run. With
  ref_in from the reference driver, whose edge at ss is 68.7 ps, core_zero
  reads +0.49 ps at tt and -0.55 ps at ss ("The reference driver in the
  block decks"). ff was not run again.
- **The spine end's load changed** (report for the spine): fb now drives the
  input NAND NBF (7 + 7 um of gate) instead of the TG network; its edge at
  500 MHz in the core reads 61.3 tt, 73.2 ss, 49.8 ff (core_zero runs). A
  spine end nearer 60 ps at ss and ff would shrink the residual above.
- **The block benches cannot see failure 14**: detector_split, detector_trim,
  detector_skew and detector_period drive fb from an ideal source and load
  ref_rx with 10 fF, where the core's ramp starts later (rx4 395 ps after
  ref_in at tt in the core); their path offsets and trim codes are not the
  core's (before the buffers: code 123 in detector_trim against the loop's
  30 at tt). core_zero is the check in the core; the block benches' ref_rx
  load should be set from the core (not done).
- The items below were written before the input buffers (failure 14) and
  read the block benches, not the core.
- **DR4 at ff not met**: +20 ps path skew with +45 mV rails the trim code at
  0 (3.0 ps left). In the core with the buffers the nominal ff code is about
  50 (core_zero), and DR4 asks about 20 ps x 9 mV/ps + 45 mV = 225 mV,
  about 90 codes, below it: still railed (not run). Cause: K about 8 at ff (trim range +-41 ps), a nominal
  code already 39 low (path offset +7 ps and about 40 mV of systematic SA
  offset on vth). vth's capacitor 8 x 8 (variant run) did not help. Proposed:
  the path offset centred for ff (RQ longer, about -12 ps at ff), checking
  K >= 3 at ss, which the same move lowers (the ss-to-ff spread of K, 3.3 to
  7.6, is the kit's), and the ss path offset against +-20 ps.
- RV17: after trim the offset moves 0.20-0.29 ps per ps of ref_in's edge
  (sampler input, not rx); 8 ps holds for ref_in edges of about 25-90 ps at
  tt only. Not met for 30-200 ps.
- **Power over budget at tt: 0.966 mW** (pol = 0, skew 0; 0.8 budgeted; 0.950
  before the lvt NRF / NDF, whose larger gate on fbq toggles every period;
  0.791 before the input buffers; detector_split, 800 MHz). Part of it is the TG
  network that the spine end charged before. Not worked on in this pass.
  Where it goes, by switched capacitance (estimates, C V^2 f, 2.6 uW per fF
  at tt and 800 MHz, not measured node by node): the rx replica in the
  sampler path (16 um and 9 um of gate, nf 2, driving only IQ) about 75 fF,
  about 0.19 mW; the fb buffer (fbn, fbq with SF, the TF leg and NDF) about
  55 fF, 0.14 mW; C_hold charged to V_hold each period about 0.14 mW; the two
  SAs. Candidates: a replica scaled to its real load (it is the rx cell now,
  so that a change of rx moves both paths alike; a scaled copy breaks that),
  IBF / IBR smaller (their edge is in K's lock point and the path offset: RQ
  and the rising trim again), SA2 clocked only while monitoring (needs a
  port the symbol does not have).
- **Falling trim** within about 3 ps at every corner, not 2 (failure 15).
  Left to try: the SF = SP 0.42 / 12 splitter with the lvt NRF (ss and ff
  within 1 ps of each other, tt about 5 ps below them before centring; it
  moves the lock path, so the path offset, core_zero and DR4 again), and a
  NRF pull-up that scales still more (lvt with smaller L is not in the kit).
- **Rising trim at ss -0.32 ps** with the lvt NRF / NDF (-0.15 before),
  failure 17.
- **DR4 not re-run** after the path offset moved +2.6 ps at ss and -2.1 ps
  at ff (RQ 9).
- Path offset at ss -21.9 ps (pol = 0), outside the +-20 ps of the
  architecture by 1.9 ps; the ss-to-ff spread grew from 18 to 29 ps with the
  splitters and the new C_hold / RQ (cause not isolated). Centring it (RQ L
  about 14.9) would put ff at about +9 ps and leave DR4 about 7 ps of room at
  ff; not run.
- K spread over corners (below, release 1 text; now 3.30 / 4.88 / 7.63).
- SA offset sigma now from 30 instances (9.8 mV at tt, failure 18); ss and
  ff not run.
- The receiver's and the sampler input's slew sensitivity (RV17): see the
  trim table; a lower-sensitivity first stage after the mux is not built.
- The rx replica follows `xschem/rx.sch` as it is now (two inverters); the
  path offset and K were measured with it. A change of rx changes both paths
  alike, but its load differs (the chip's ref_rx net vs IQ).
- Loads on other blocks changed: rx's output (ref_rx) now sees SR (2/4) and
  NRX (1 + 3.8 of gate), about 8 fF more than release 1. With the input
  buffers the spine end (fb) and ref_in each see one NAND input (7 um NMOS +
  7 um PMOS of gate) instead of the splitter TG (fb) or SP and NRF (ref_in).

## K over corners (release 1 text, for the record)

The ramp is RR (res_high_po) into a MIM. The kit moves both the same way: R
+15 % / -14 %, MIM +14 % / -13 % (ss / ff), so R.C is +31 % / -25 %, and VDD
adds -5 % / +5 %; MP's share adds a little. K measures 3.27 (ss), 4.48 (tt),
6.26 (ff): -27 % / +40 % around tt, not the +-25 % of the architecture. With a
MIM C_hold and a res_high_po current this spread is the kit's. K >= 3 holds at
ss; at ff K exceeds 6, which shrinks the trim range to +-300 mV / 6.7 =
+-48 ps (path offset here is within +-12 ps). A ramp current from a
bandgap-like reference would be needed for +-25 %.

