# tspc_dff, tspc_dffr, clkinv: notes

Rising-edge true single-phase clock (TSPC) flops for the code register
(sel[31:0], fine[5:0]), the two strobe retiming flops and the sign retiming
flop, and the inverter that clocks the code register. Files:
`xschem/tspc_dff.sch`, `xschem/tspc_dffr.sch`, `xschem/clkinv.sch`; benches
`benches/blocks/tspc_dff_{c2q,setup,hold,slowclk}.sp`,
`benches/blocks/tspc_dffr_{c2q,setup,hold,slowclk}.sp`,
`benches/blocks/clkinv_tran.sp`, `benches/blocks/tspc_power.sp` (with div8);
plot `doc/plots/tspc_dffr_ss.png`.

## Choice: which cell where

- **tspc_dffr** (clr) is the fast one: clock to q <= 114 ps at ss. Use it for
  the two strobe retiming flops and the sign retiming flop, and for every code
  bit whose reset value is 0 (31 sel bits, fine[4:0]).
- **tspc_dff** (pre) is one stage slower (clock to q 127 / 165 ps at ss) and is
  for the code bits whose reset value is 1 (sel[1], fine[5]), where the
  code-register timing (2-3 T) leaves room.
- Both hold q indefinitely with the clock stopped high or low (keepers, below).

## Topology and sizes

Both cells are the 9-transistor positive-edge TSPC (stage 1 p-C2MOS latch x,
stage 2 precharged y, stage 3 n-C2MOS) made static with conditional keepers
that are off whenever their node must switch, so no keeper fights a clock
edge except where said:

- clk = 1 (clock stopped high): x and y form a latch. MPK (gate x) holds
  y = 1; MN1B (gate y, under MN1) stops the data from pulling x down while
  y = 0; MPKX (gate y) holds x = 1; MNKX (gate q or qn, through MN3) holds
  x = 0. MPK and MPKX are off at every clock rise (x low / y precharged), so
  no race; MNKX can be on at a rise that captures x = 1, so it is weak
  (L = 1 in tspc_dff, L = 2 in tspc_dffr) and gated from the output side so
  its gate load is off the fast nodes.
- clk = 0 (clock stopped low): stage 3 is opaque. MNK2 (gate q / qn, under
  MN5 which y = 1 turns on) holds the low output node; in tspc_dffr MPK2
  (L = 1) holds q = 1. In tspc_dff, qb = 1 is held only by MP4's leakage
  (PMOS off-current is 25x-300x the NMOS one at every corner here): it dips to
  1.43 V at ss when the clock falls (charge shared with n4) and q stays at
  0.000 V; it drives no pin.
- tspc_dffr inverts d at its input (MPA/MNA) and takes q from the stage-3
  node itself, with MPQ/MNQ making qn for the keepers only. Clock to q is one
  stage for q falling and two for q rising, and clr becomes the core's
  "captured 1" state, which NMOS devices alone can force (see failure 3).
- tspc_dff keeps the output inverter (MPI 1.68 / MNI 0.84): q = !qb.

Key sizes (W/L in um): MP1 = MP2 = 2.0 (the x rise through two PMOS sets the
setup time), MN2 1.2, MN3 1.5 (y fall), MP3 0.42 (precharge, half a period),
tspc_dffr MP4 2.2 (q rise into 5 fF), MN5 = MN4 = 0.64 (q fall; larger makes
the clock-rise dip of q = 1 larger), tspc_dff MP4 1.26, MN5 = MN4 = 0.84.
Asynchronous set/clear: one NMOS on the output-side node (MNPQ 1.0 on qb,
MNCQ 0.42 on q) and one NMOS from x to m (MNPX / MNCX 0.42) that conducts
only while clk = 1 through MN3, so it never fights stage 1; while clk = 1 it
turns the x/y latch to the preset/cleared state, so q keeps that value after
release until the next rising edge, whatever the clock level at release.

Device count: tspc_dff 18 kit devices, tspc_dffr 21 (4 wire capacitors
each: 0.3 fF on x, y, qb/qn, 1 fF on q, x `wire`). Clock input 5.5-5.8 fF
(charge over one rising edge).

clkinv: three inverters tapered by about 4 (MP1 1.26 / MN1 0.63; MP2 1.68 x4 /
MN2 0.84 x3; MP3 1.68 x16 / MN3 0.84 x12, all with `mult`), 6 kit devices.
Sized for 40 flop clock inputs (40 x 5.5 fF) + 60 fF of clock wiring
= 280 fF; input 2.4 fF, so the strobe flop drives it at full speed. The
flops were checked with 300 ps 10-90 % clock edges (slower than clkinv's
worst 226 ps).

## Measured

Loads: 5 fF on q; clocks 0..vdd with 60 ps 10-90 % edges unless said.

| figure | target | tt | ss | ff | deck |
|---|---|---|---|---|---|
| tspc_dffr clk to q, rise / fall (ps) | <= 120 ss | 79 / 86 | 100 / 114 | 65 / 66 | tspc_dffr_c2q |
| tspc_dffr q dip, q stays 1 at a clock rise (mV) | | 170 | 159 | 194 | tspc_dffr_c2q |
| tspc_dffr setup rise / fall (ps, clk to q +10 %) | | 150 / 70 | 170 / 90 | 130 / 60 | tspc_dffr_setup |
| tspc_dffr hold rise / fall (ps) | | -100 / -40 | -110 / -50 | -90 / -40 | tspc_dffr_setup |
| tspc_dffr setup + hold window (ps) | small at 800 MHz | 110 | 120 | 90 | tspc_dffr_setup |
| tspc_dffr hold with clock stopped 1 us high and low, d toggling; clr with clk = 1 / 0, release | q kept | pass | pass | pass | tspc_dffr_hold |
| tspc_dffr clr to q, clk = 1 / clk = 0 (ps) | | 231 / 75 | 360 / 102 | 156 / 60 | tspc_dffr_hold |
| tspc_dffr power, 800 MHz, d = 1100 pattern (uW) | | 35.0 | 32.9 | 37.3 | tspc_dffr_c2q |
| tspc_dffr clk to q with 300 ps clock edges, rise / fall (ps) | works | 113 / 137 | 136 / 163 | 94 / 114 | tspc_dffr_slowclk |
| tspc_dff clk to q, rise / fall (ps) | (code bits) | 98 / 129 | 127 / 165 | 79 / 105 | tspc_dff_c2q |
| tspc_dff q dip / bump at a clock rise (mV) | | 7 / 9 | 9 / 9 | 6 / 10 | tspc_dff_c2q |
| tspc_dff setup rise / fall (ps) | | 20 / 120 | 30 / 130 | 20 / 110 | tspc_dff_setup |
| tspc_dff setup + hold window (ps) | | 120 | 120 | 110 | tspc_dff_setup |
| tspc_dff hold with clock stopped 1 us high and low; pre with clk = 1 / 0, release | q kept | pass | pass | pass | tspc_dff_hold |
| tspc_dff pre to q, clk = 1 / clk = 0 (ps) | | 97 / 72 | 129 / 89 | 76 / 62 | tspc_dff_hold |
| tspc_dff clk to q with 300 ps clock edges, rise / fall (ps) | works | 135 / 163 | 164 / 200 | 111 / 133 | tspc_dff_slowclk |
| clkinv delay in rise -> out fall / in fall -> out rise (ps) | | 256 / 281 | 323 / 348 | 209 / 235 | clkinv_tran |
| clkinv out 10-90 % fall / rise, 280 fF (ps) | <= 300 (flops checked at 300) | 136 / 160 | 198 / 226 | 98 / 125 | clkinv_tran |
| clkinv power, 100 MHz, 280 fF (uW) | | 125 | 114 | 136 | clkinv_tran |
| div8 + 3 fast flops + clkinv + 38 code flops (uW) | <= 400 tt | 279 | | | tspc_power |

tspc_power.sp split at tt: div8 45 uW, the three fast flops 107 uW (the sign
flop's data flipping every period, the worst case), clkinv 119 uW (91 uW of
it is 280 fF x vdd^2 x 100 MHz), code register 7 uW (clock-only: the codes
hold).

Setup/hold convention (tspc_*_setup.sp): the data edge's 50 % point dl before
the clock's 50 % point, swept +200..-100 ps in 10 ps steps; setup is the
smallest dl that captures with clock to q within 10 % of its settled value,
hold is the smallest -dl that keeps the old value (negative: the data may
already change that long before the edge). The data must be stable from
"setup" before to "hold" after the edge: 110-120 ps of a 1250 ps period.

## Design failures, cause and fix

1. **Plain TSPC holds nothing for microseconds.** Cause: PMOS off-current is
   about 3 nA/um at ss 110 C against 10 pA/um for NMOS (L = 0.15), so any
   floating low node (x with the data gone low, y after a late data rise, qb
   while clk = 0) rises within about 1 us. Fix: the keepers above, each
   conditional so it does not fight its own node's evaluation.
2. **A y keeper gated by qb lost a race.** MNK (y to m, gate qb) was on at a
   clock rise that had to keep y = 1 whenever the old q was 0; with L = 0.5 it
   discharged y and tspc_dffr captured 0 instead of 1 at tt. Fix: y is kept
   by MPK (gate x), off whenever y must fall, and x cannot fall under y = 0
   (MN1B); no keeper on y is on at a clock rise against the data.
3. **An NMOS-only clear could not stick with the clock high.** Reaching
   q = 0 needs x = 1 in a plain TSPC core, which only a PMOS (an inverted
   clr) can force; released with clk = 1, q went back to the old data.
   Fix: tspc_dffr stores !d (input inverter) and takes q at the stage-3 node,
   so clear is the core's x = 0 state, forced by MNCX through MN3 and MNCQ.
   This also removed one stage from clock to q.
4. **Clock to q 150-220 ps at tt in the first cut.** Cause: three stages to q
   with a 0.42 um output NMOS, n4 charged through MN4 on every qb rise, and
   1 um keepers loading y. Fix: q at the stage-3 node (tspc_dffr), MN5 above
   MN4, keeper gates moved off y, MP4 2.2, MN2/MN3 1.2/1.5: 100/114 ps at ss.
5. **Setup 180 ps and over.** Cause: x rose through MP1-MP2 while MNKX (then
   gated by y) tied x to m, and MNKX discharged x again at the clock rise;
   p1 between the PMOS also had to charge. Fix: MNKX gated by qn / q with
   L = 2 / 1, MP2 moved to the vdd end, MP1 = MP2 = 2.0, MNA 0.84: setup
   150 ps tt (c2q +10 %), window 110 ps.
6. **x = 1 drooped to 1.17 V in 300 ns at ss** (clock stopped high, x held
   only by two stacked off PMOS). Fix: MPKX (gate y).
7. **tspc_dffr q = 1 sat at 1.61 V for 1 us at ss** with the clock stopped
   low: q shares charge with n4 when the clock falls and only leakage
   restored it. Fix: MPK2 (gate qn, L = 1): q back to 1.71 V.
8. **A single-stage clkinv was too slow and too big an input:** 380 ps rise
   into 280 fF at tt with 19 fF of input. Fix: three stages tapered by 4.
9. **Bench: `Timestep too small` with `method=trap`** at a source corner
   after long idle spans (hold decks) and with slow clock edges. Fix: a
   maximum step on `.tran` (2 ns in the 4 us hold decks, 10 ps in the slow
   clock decks).

## Open

- tspc_dffr's q dips 160-190 mV (ss-ff) for about 50 ps when a clock rise
  keeps q = 1 (the TSPC evaluation race, q being the stage-3 node). On the
  selected sel line this is a small, data-independent kick at each code load;
  it goes into the "code-load disturbance" line of the DJ budget and should
  be measured in the loop. tspc_dff (output inverter) dips 7-9 mV.
- Device count is above the brief's ~10-14 a flop: 18 / 21, the price of
  holding with the clock stopped in either state without fights (six keeper
  devices and the input or output inverter). The 38-flop code register is
  about 790 devices. A leaner code-register-only flop would need its own cell.
- tspc_dff (pre) misses 120 ps at ss (127 / 165 ps): it is for the two
  preset code bits only; the fast flops must be tspc_dffr.

## Release 2: the code register's clock cells and pulsed latch

Four small cells for the release-2 code register (doc/notes/register.md),
all hand-sized with the reason beside each device:

- `clkinv_buf in out vdd vss`: non-inverting, two inverters, 2.0/1.0 then
  8/4 um (4 devices), 4.4 fF input. The strobe retiming clock off the
  receiver's output, and the five tap-bit drivers (the tap decoder's inputs
  are about 50 fF each).
- `clkinv_en in en out vdd vss`: `out = !in & en`: input inverter
  1.0/0.5 um, NAND2(!in, en) with 3.0 um pull-downs, 12/6 um output
  (8 devices). The tap register's clock on the receiver's falling edges while
  the retimed strobe is high; en changes only while in is high, so out cannot
  glitch. The receiver sees one inverter that always switches.
- `clkinv_pulse in p pb vdd vss`: a pulse after each rising edge of in:
  NAND(in, three tapered inverters of in) and an inverter (12 devices).
  Opens the fine register's latches after each rising edge of the fine
  line's output.
- `tspc_dff_pl d p pb q vdd vss`: pulsed latch (8 devices): input
  inverter, transmission gate, output inverter, L = 2 keeper from q. Not a
  TSPC stage; it is the fast member of the register's flop family (the file
  name keeps to the tspc_dff prefix of the register's cells).

Measured (benches/blocks/register_load.sp, design-time runs 2026-12-20
23:43-23:47):

| figure | tt | ss | ff |
|---|---|---|---|
| ref_rx falling to tclk (ps), clkinv_en into 11 flops | 188 | 227 | 161 |
| fout rising to the latch pulse p (ps), clkinv_pulse into 6 latches | 73-74 | 91-92 | 56-57 |
| pulse width at VDD/2 (ps) | 173 | 224 | 142 |
| fout rising to the last fine bit at VDD/2 (ps), 3 fF a bit | 186-192 | 235-243 | 147-153 |

Design failures of these cells:

1. **Pulse of 305-346 ps** (delay inverters at L = 0.3, then a 1.0 um NAND
   pull-up on the chain's end). Fix: tapered minimum-length chain, 3.0 um
   pull-up: 142-224 ps over the corners.
2. **The latch did not write within the pulse** when its transmission gate
   took d straight from the staging flop's q: that q is the flop's stage-3
   node, held only by L = 1 keepers while its clock is low, and the latch's
   own keeper fought it (n rose to 0.86 V and fell back). Fix: an input
   inverter (the staging flop sees one gate) and an L = 2 keeper.
3. **A NOR gate on the receiver's output changed the receiver's delay by
   1.7 ps while enabled** (its Miller and stack capacitance depend on en):
   the spine-end edges moved by 0.7 LSB for the four periods of every load
   (carry bench, tt, 800 MHz, 23:40). Fix: an input inverter that always
   switches, then NAND with en.

The release-2 code register is 13 of the release-1 flops (2 retiming, 5 tap,
6 staging) and 6 pulsed latches (release 1: 40 flops). The open item above
(a leaner cell for the tap and staging registers) stands: a register
reloaded every update holds for 8 T (at most 16 ns), so most of the six
keeper devices are not needed there if the logic strobes every update; not
done in this release.

## Release 2, part 3: the tap latch and its clock cells

The tap register no longer uses flops on a gated clock (the tap path did not
fit half a period at ss, doc/notes/register.md). Three cells:

- `tspc_dff_tl d en enb p set clr q vdd vss`: tap latch (18 devices). While
  p = 1 (the received reference low) an nmos stack writes the cross-coupled
  pair with m = en ? d : q (a load mux of minimum transmission gates; mb =
  !m drives the other stack). Clock device on top of each stack (2.0 um on
  the a side, 3.0 um on the q side against the 1.68 um pull-up that lifts
  q), data device below. With en = 0 the open latch rewrites its own state,
  so no stack node is left at a stale level. set / clr preset to 1 / 0 on
  both the latch (a or q to ground) and its data (mb or m to ground); the
  unused one is tied to vss. Not a TSPC stage: the name keeps the register's
  cell prefix.
- `clkinv_tl in en p enb vdd vss`: p = !in (4.0/2.0 um, ten stack gates and
  wire, about 35 fF), enb = !en (4 devices).
- `clkinv_drv in out vdd vss`: tap bit driver, 3.0/1.5 then 12/6 um (4
  devices) into a decoder input (about 50 fF).

Measured (benches/blocks/register_load.sp, design-time runs 2026-12-21
00:38 ss, 00:39 ff, 00:40 tt, cells as committed):

| figure | tt | ss | ff |
|---|---|---|---|
| ref_rx falling to the tap bits at VDD/2, first - last, 50 fF a bit (ps) | 256-317 | 322-397 | 204-257 |
| preset (pre high, ref_rx low, operating point) | tap 1 | tap 1 | tap 1 |
| the same, first cut (tclk, flops, clkinv_buf) (ps) | 439-459 | 568-581 | 351-376 |

Design failures of these cells:

4. **A transmission-gate latch on p = !ref_rx was no faster than the flops**
   (397-412 ps at tt): the high level went through the nmos until pb, one
   more inverter later, opened the pmos, and an L = 2 keeper put 14 fF on q.
   Fix: a set-reset latch written by nmos stacks (both edges one pull-down).
5. **The set-reset latch with a foot gated by en lost its state by charge
   sharing**: with en = 0 the data device switched and shared the latch node
   with the discharged stack nodes (tap bit 1 flipped 15.3 ns, when td
   changed, with no load). Fix: clock device on top, a load mux on the data
   (the latch rewrites itself when en = 0).
6. **Preset did not take at ss and ff with the reference low** (operating
   point tap 0 instead of 1): with p = 1 and en = 0 the stack of the old
   state held q against the preset device. Fix: the preset also pulls the
   data (m or mb) low, shutting that stack.

## Release 2, part 4: both tap polarities, a faster pulsed latch

Carry bench failures at ss (doc/notes/register.md, "Open" of part 3): the
tap path was 50 ps too long at 800 MHz and the fine bits reached the fine
line too late. Cell changes:

- `tspc_dff_tl d en enb p set clr q qb vdd vss`: the latch's other node
  (`qb`, was the internal node a) is an output. Both sides alike: stacks
  3/3 um (a side was 2/2), cross-coupled pull-ups 1.68 um (MAP was 0.84),
  presets 1.5 um (MSN was 1.0), since qb now drives a bit driver too. Still
  18 devices.
- `clkinv_drv in out vdd vss`: one inverter, 4/3 um (2 devices; was two
  stages 3/1.5 and 12/6 um, 4 devices). The register puts one on q (giving
  tn) and one on qb (giving t): each decoder input's rising edge follows the
  node a stack pulls low.
- `tspc_dff_pl d p pb q vdd vss`: 12 devices (was 8). Input inverter, then
  a clocked inverter (pmos 3/3 um with pb next to q, nmos 2/2 um with p
  next to q) writes q directly; a minimum inverter qk = !q and a clocked
  minimum inverter back onto q hold it between pulses, off during the pulse.

Measured (benches/blocks/register_load.sp with the real decoder, ss,
design-time runs 2026-12-21; figures in doc/notes/register.md):
fout rising to the last fine bit 142 ps (bit rising) and 186 ps (falling)
at ss (part 3: 235 / 243 ps); the tap latch's fast node 157-161 ps after
ref_rx falls, the other 285-298 ps.

Design failures of these cells:

7. **The L = 2 keeper put 14 fF on each fine bit** and the transmission
   gate's latch node needed an output inverter after it: fout to the bit
   235-243 ps at ss. A minimum keeper switched off during the pulse (two
   clock devices, transmission gate kept) gave 185-197 ps; writing q with a
   clocked inverter instead of the gate and output inverter gave 142 ps for
   a rising bit. A rising bit waits for pb only (one NAND after fout); a
   falling bit waits for p, one inverter later (186 ps): a wider nmos
   clock (2 um) or a 6/3 um pulse inverter did not make p earlier (pb's
   slope sets it).
8. **A tap latch node that rises does so one cross-coupled inverter after
   the other node falls** (285 against 157 ps at ss), and the decoder input
   that releases the old tap follows it. Stacks 4/4 um with 2.5 um pull-ups
   gained 10 ps there and cost 15 ps on p (more gate on it): not kept.

## Release 2, part 5: the pulse's p from its own NAND, a wider latch

The fine code reached the fine line's banks 330-400 ps after the fine
line's output rose at ss, against a 253 ps carry-down window (code
register notes, failure 17). Cell changes (ports unchanged):

- `clkinv_pulse in p pb vdd vss`: 16 devices (was 12). A second NAND of
  the same inputs (in, d3), pbx (pull-downs 3/3 um, pull-ups 0.5 and
  2.0 um), drives only the p inverter (now 6/2 um); the first NAND (pull-
  downs 5/5 um, was 4/4) drives pb into the six latches. p at 88-95 ps
  after in at ss (was 115-125), pb 52-53 ps (was 54-56); pulse width
  267-273 ps at VDD/2 (was 229-255). In carries 3.5 um more gate (the second NAND's
  inputs) and 1 um more on the first NAND's pull-down.
- `tspc_dff_pl d p pb q vdd vss`: still 12 devices; write stack pmos
  5.5/5.5 um (was 3/3), nmos 3.5/3.5 um (was 2/2), input inverter 3/1.5 um
  (was 2/1), for the fine line's part-5 bit inputs (I1 + I3, 7.6 um of
  gate, was 2.5 um and 3.2 fF). 4.5/3 um gave q 3 ps later.

Power of the changes (estimate from gate and drain areas, not measured):
pbx (about 14 fF), the wider clock gates on p and pb (24 um more gate,
about 36 fF) and the extra gate on the fine line's output (4.5 um, about
7 fF) switch every period: about 57 fF, about 150 uW more at 800 MHz,
1.8 V. The fine line's bit drivers switch only when a bit changes (at most
once an update, 8 T): under 1 uW.

Design failures of these cells:

9. **The falling fine bit waited for p, one inverter after pb** (part 4:
   q falling 169-185 ps after the fine line's output at ss, rising
   139-142): pb's NAND carried the six latches' pmos clocks and the p
   inverter, and a 6/3 um inverter on pb did not help (pb's slope set p).
   Fix: p from its own NAND (pbx), which carries only the p inverter: q
   falling 138-151 ps (rising 135-138) into the part-5 bit inputs. A 3/3 um main NAND with the second one (less gate on
   the fine line's output) made pb 10 ps later (not kept).
