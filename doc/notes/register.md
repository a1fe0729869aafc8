# Code register, its load windows, and the carry bench (release 2)

The code register of the line (tap[4:0], fine[5:0]) with its strobe retiming
and its two load clocks; the clock path level that holds it; the carry bench.
Design review: DR2, DR3, RV4, RV9, RV12, cases 1 and 2 ("Harnix — design
review"); architecture, section "Update timing" ("Harnix — architecture and
budgets").

## Sources

| file | what |
|---|---|
| `spice/harnix_codereg.sp` | the register: strobe retiming, tap register (5 latches on p = !ref_rx, with bit drivers), staging clock gate, fine staging register (6), fine register (6 pulsed latches) on the fine line's output |
| `spice/harnix_path.sp` | the clock path: coarse line + `tapdec`, fine line, outbuf, the converter's load, spine replica, the register, `alive` (line output / 16) |
| `spice/harnix_core.sp` | the analog top, new port list (below); receiver, path, detector, DACs, sign retiming, div8 |
| `xschem/clkinv_en.sch/.sym` | gated clock `out = !in & en` (input inverter, NAND, output inverter), 8 devices: the staging clock tclk |
| `xschem/tspc_dff_tl.sch/.sym` | tap latch: set-reset latch written by nmos stacks while p = 1, load mux m = en ? d : q, preset to 1 or 0, both nodes out (q, qb), 18 devices |
| `xschem/clkinv_tl.sch/.sym` | the tap latches' clocks: p = !ref_rx, enb = !en, 4 devices |
| `xschem/clkinv_drv.sch/.sym` | tap bit driver: one inverter (4/3 um) from a latch node into the decoder's inputs of one polarity, 2 devices (part 3: two stages, 4 devices) |
| `xschem/clkinv_buf.sch/.sym` | non-inverting driver (two inverters), 4 devices: strobe retiming clock |
| `xschem/clkinv_pulse.sch/.sym` | pulse after each rising edge of the fine line's output, 12 devices |
| `xschem/tspc_dff_pl.sch/.sym` | pulsed latch of the fine register: input inverter, clocked inverter writing q, clocked keeper off during the pulse, 12 devices (part 3: transmission gate, output inverter, L = 2 keeper, 8 devices) |
| `benches/blocks/register_load.sp` | the register with the real tap decoder: load times, select settling, fine-bit skew, fine code held until the fine edge, preset |
| `benches/carry.tcl` | the carry bench (sign-off command bench): the logic's carry up and carry down at five frequencies |
| `tests/faults/carry_single_load.patch` | planted fault: fine code loaded with the tap (release 1's single window); the carry bench must fail on it |

Core ports (fixed by the brief):
`harnix_core ref_in clk_out spine_end clk_lgc sign_q mon_sign_q alive td4 td3
td2 td1 td0 fd5 fd4 fd3 fd2 fd1 fd0 strobe pre trim pol tc7..tc0 mc7..mc0 rst
vdd vss`. Path: `harnix_path ref_rx clk_out spine_end alive td4..td0 fd5..fd0
strobe pre rst vdd vss` (unchanged). Register (part 4, the complements
added): `harnix_codereg ref_rx fout td4..td0 fd5..fd0 strobe pre rst t4..t0
tn4..tn0 f5..f0 vdd vss`, tn = !t into `tapdec tap[4:0] tapn[4:0] sel[31:0]
vdd vss`. Tap latch: `tspc_dff_tl d en enb p set clr q qb vdd vss`.

## The window analysis

Edges through the line in order: ... R(n) F(n) R(n+1) F(n+1) ... (R rising,
F falling clock edge). At lock the path is one period (N periods in
general), and rx + outbuf + spine is 0.33-0.57 ns, so with 500-800 MHz a
rising and a falling edge are always inside coarse + fine. Whatever moment
one picks, some edge is in the line: a load cannot be a single instant for
both codes.

What a carry must give: every edge sees one code pair, either the old (tap
k, fine 63) or the new (k+1, 63 - C), never a mix. Mixes and their cost:

- old tap, new fine (or the reverse) on a falling edge: that pulse's high
  time moves by about one coarse step, 90 ps tt = 11 % of T at 800 MHz (the
  limit is 4 %);
- on a rising edge: that edge lands a coarse step off (edge error ~35 LSB).

The split load (the brief's proposal, kept after checking it):

1. **Tap while the received reference is low.** Five latches written while
   `p = !ref_rx` is high and `en` is high (`en` = the strobe retimed twice on
   ref_rx's rising edge, so it changes only while ref_rx is high and the
   latches are shut); the fine staging register loads on `tclk = !ref_rx &
   en`, the same low phase. While ref_rx is low every
   entry gate of the entry-selected coarse line outputs 1 and no chain node
   depends on sel: F(n) has entered at the old tap, R(n+1) will enter at the
   new one. Window: from ref_rx's fall (plus the broadcast driver) to its next
   rise (plus the broadcast driver): T/2 at every frequency, 625 ps at
   800 MHz, which must hold p + the latch + the bit driver + the decoder
   (release 2's first cut had tclk + clock to q there, and did not fit at ss).
2. **Fine on the line's next falling clock edge.** The fine line inverts, so
   that edge is the fine line output's *rising* edge. The fine register (six
   pulsed latches) opens for 140-220 ps after every rising edge of `fout`
   and copies a staging register that `tclk` loads together with the tap. The first fout
   rising edge after a load is F(n) leaving (F(n) entered the coarse line
   just before the tap load), and the next edge to enter the fine line is
   R(n+1). Window at the fine line: from F(n) leaving the last loaded node
   to R(n+1) reaching the first:
   `W = T/2 - t_fine(old) -/+ step (carry down / up) + (input and output inverters of the fine line)`.
   The carry **down** is the tight one: R(n+1) comes one step sooner.
   The fine load must fit W: the pulse + the latch + the fine line's own
   bit drivers (inside `fine_line` since its release-2 rework: 100 ps to its
   bit-5 gate node `ft[5]`, 140 ps to `fb[5]`, 52/91 ps for bit 0, at tt,
   design-time run 2026-12-20 23:29 of the fine line alone).
3. **No mixed capture (DR2).** The staging register changes 0.3-0.4 ns
   after a ref_rx falling edge; fout rises at lock rx + outbuf + spine
   (0.33-0.57 ns) *before* a ref_rx falling edge (modulo T). Setup for the
   fine latches: `T - t_rest - t_stage` >= 0.28 ns at 800 MHz ss; after the
   pulse opens: `t_rest + t_stage` >= 0.63 ns against a pulse of at most
   0.22 ns. Away from lock (coarse search) the fine code is 32 throughout,
   so no fine bit changes there.
4. **Preset (DR3).** tap 1 and staging fine 32 asynchronously (one
   `tspc_dff` each for tap bit 0 and staging bit 5, `tspc_dffr` with clr =
   pre for the others). The fine register has no preset (so its six flops are
   identical, RV4): it copies 32 at the line's first edge, and the line runs
   at every fine code, so it never waits on itself. The tap clock comes from
   the receiver, never from the line.

The architecture's "all loaded in one quiet window before each rising edge"
is therefore two windows, one per code; the brief asked for this check.

## Sizes and reasons

- Strobe retiming: two `tspc_dffr` on `rclk` = `clkinv_buf(ref_rx)` (4.4 fF
  on ref_rx instead of 11 fF of flop clocks). Two stages: the strobe comes
  0.5 ns after clk_lgc, at a frequency-dependent phase of ref_rx.
- `clkinv_en` (staging clock): an input inverter that always switches
  (2.2 fF on ref_rx, whatever en), NAND(!ref_rx, en) with 3.0 um
  pull-downs, 12/6 um output into 6 flop clocks and 8 fF of wire (sized for
  11 flops in the first cut; not timed now: the fine register samples the
  staging register 0.3 ns or more later).
- Tap register: five `tspc_dff_tl` on `p = !ref_rx` (`clkinv_tl`, 4/2 um: 8.8
  fF on ref_rx, an inverter that always switches, whatever en and the code).
  Part 4: each latch's two nodes drive one inverting `clkinv_drv` each (4/3
  um), t = !qb and tn = !q, into the decoder's inputs of one polarity (2
  NAND2 inputs for bits 1:0, 4 NAND3 inputs for bits 4:2, 30-45 fF); the
  decoder has no input inverters. A stack writes q or qb low (the fast
  edge) and the other node rises one cross-coupled inverter later, so the
  decoder input that rises, which selects the new tap, follows the fast
  edge; the one that falls, which releases the old tap, follows the slow
  one. In the latch both sides are alike: clock device on top of each nmos
  stack, 3/3 um, against 1.68 um pull-ups (part 3: 2/2 um and 0.84 um on
  the a side, which drove nothing), the data (m = en ? td : q) below,
  presets 1.5 um. Path from ref_rx falling at ss (0 <-> 1, one bit
  moving, design-time run of a copy of register_load 12:38): p (79 ps), the
  fast node (160 ps), its driver (255 ps), two decoder levels: the new
  select at 464-467 ps; the slow node 295 ps, its driver 371-375 ps, the
  old select released at 577-582 ps. The driver's nmos is 3 um (2 um
  released the old select 17 ps later and the new one 8 ps sooner). Part 3:
  322-397 ps to the bits and about 280 ps more in a three-level decoder.
  Preset: bit 0 `set`, bits 1-4 `clr` (tap 1, every tn its inverse:
  register_load at ss).
- Fine staging register: `tspc_dff` (bit 5, preset) and five `tspc_dffr`
  on tclk.
- Fine register: `clkinv_pulse` on the fine line's output and six
  identical `tspc_dff_pl` pulsed latches (equal bits: RV4). Part 5: the
  pulse has two NANDs of the same inputs (fout and d3, the delayed
  complement): one gives pb (5/5 um pull-down into the six latches' 5.5 um
  pmos clocks), the other pbx, which drives only the 6/2 um inverter that
  gives p (the latches' 3.5 um nmos clocks). p no longer waits for pb's load:
  88-95 ps after fout at ss (part 4: 115-125), pb 52-53 ps (54-56). The
  latch writes q with a clocked inverter (pmos 5.5/5.5 um, clock pb next to
  q; nmos 3.5/3.5 um, clock p next to q; input inverter 3/1.5 um) from di = !d
  while the pulse is on, and a clocked minimum inverter from qk = !q holds
  q between pulses, off during the pulse. q rises one pmos stack after pb,
  q falls one nmos stack after p: 135-138 / 138-151 ps after fout at ss
  with the fine line's part-5 bit inputs (I1 + I3, 7.6 um of gate, 9.7 fF each) and 2 fF of route
  (part 4: 139-142 / 169-185 ps into 3.2 fF inputs). Part 4 had pmos 3/3,
  nmos 2/2 um, one NAND and p = !pb (4/2 um); part 3 a transmission gate,
  an output inverter and an L = 2 keeper (235-243 ps).
- `alive`: `div8` on clk_out (a strong node: no load on the fine line's
  output), then a `tspc_dffr` toggle with a `clkinv` as inverter: the line's
  output / 16. The logic samples it on clk_lgc (ref / 8): /16 changes at every
  sample while the line runs; /2 or /8 alias to a constant at lock.
- Devices: part 5 adds 4 (the pulse's second NAND): register 367, core
  1534 (1530 before; `python3 tools/device_count.py harnix_core` on the
  core's sources and build/sch). Part 4: register 363 kit devices (part 3: 351; first cut of release 2:
  359; release 1: 40 flops, about 830 with their drivers), alive 64. The tap
  register is 4 + 5 x 18 + 10 x 2 = 114 devices (unchanged), the fine
  register 12 + 6 x 12 = 84 (part 3: 60). The decoder lost its 10 input
  devices (tapdec 192): register and decoder 555 against 553 (+2).
- Power of the changes (estimates from gate areas, not measured): the tap
  drivers switch only when a tap bit changes, at most once an update (8 T):
  about 0.15 pJ an edge (45 fF), no more than part 3's two-stage drivers
  and the decoder's inverters into the same inputs. The pulse nets p and pb
  carry 1.4 um more gate each a latch (the clocked inverter's clock devices
  and the keeper's), about 26 fF in all switched every period: about 65 uW
  more at 800 MHz, 1.8 V.

## Measured

### Release 2 part 5: the fine code's path to the banks (design-time runs 2026-12-21 16:56-18:00)

Brief (fine bits): fout rising -> every line of the fine line's banks
settled within about 230 ps at ss, a release no later than a connect,
carry.failures = 0 at ss 800 MHz. Changes: `clkinv_pulse` p from its own
NAND (+4 devices), `tspc_dff_pl` write stacks 5.5/3.5 um, the fine line's
bit drivers one stage to fb and two to ft (doc/notes/fine_line.md, part 5;
its input per bit 9.7 fF, was 3.2). Core 1534 kit devices (1530 before).
Runs one at a time, one thread; other blocks' netlists as in the worktree's
build/sch (unchanged during the runs).

Fine register into the real fine line (scratch deck of clkinv_pulse, six
tspc_dff_pl and the fine line, fout an ideal 75 ps edge, six loads 32 -> 31
-> 32 -> 63 -> 0 -> 63 -> 32; ss 16:57 part 4 cells, 17:31 final; tt 17:56), ps after fout
rising (tt: part 4 p 93-98, q 111-114 / 130-143, every line 268-313 ps;
part 5 p 72-76, q 108-111 / 107-119, every line 192-224 ps):

| figure | part 4 | part 5 |
|---|---|---|
| pb / p | 54-56 / 115-125 | 52-53 / 88-95 |
| q rising / falling | 139-142 / 169-185 | 135-138 / 138-151 |
| ft[5] rising / falling | 316-321 / 325-343 | 260-263 / 267-284 |
| fb[5] falling / rising | 368-373 / 379-397 | 223-226 / 233-249 |
| every line settled, worst | 397 | 284 |
| 32 -> 31: bit 5 released / first other bit connected | 379 / 242 | 267 / 171 |

Register with the decoder (benches/blocks/register_load.sp at ss, fine bits
into 7.5 fF each at 17:39 and into 9.7 fF (the measured input, the deck as
now) at 17:58; part 4 12:46 into 3 fF):

| figure | part 5 | part 4 |
|---|---|---|
| fout rising -> p (ps) | 88-95 (9.7 fF: 88-95) | 115-125 |
| fout rising -> last fine bit, 63 -> 0 / 0 -> 63 (ps) | 150 / 133 (9.7 fF: 153 / 139) | 186 / 142 |
| fine-bit skew at the pins (ps) | 0.2-0.5 | 0.2-0.4 |
| pulse width at VDD/2 (ps) | 273 (9.7 fF: 272) | 255 |
| fine code held until the fine edge | held (both loads) | held |
| preset tap / complements | 1 / yes | 1 / yes |
| ref_rx falling -> last tap bit / sel (ps) | 396-400 / 504 | 400 / 504 |

Carry bench (benches/carry.tcl, one frequency a run; ss probe: tap 0 fine 63
1.234 ns, step 158.6 ps, LSB 3.95 ps, C = 40):

Columns: part 4 final cells (12:40-12:46, 12:49-13:09); part 5 first cut
(I3 1.0/2.5, latch 4.5/3 um, NAND 4 um; 17:12-17:18); part 5 second cut (I3
1.4/2.2, NAND 5 um; 17:21-17:27); part 5 final (17:31-17:38 ss 800,
17:41-17:48 ss 720, 17:48-17:55 tt 800; tt probe: 0.966 ns, 118.9 ps, 3.18 ps,
C = 37).

| figure | limit | ss 800 part 4 | ss 800 5a | ss 800 5b | ss 800 final | ss 720 part 4 | ss 720 final | tt 800 final |
|---|---|---|---|---|---|---|---|---|
| k, N | | 0, 1 | 0, 1 | 0, 1 | 0, 1 | 1, 1 | 1, 1 | 2, 1 |
| tap margin up / down (ps) | > 0 | 19.5 / 29.7 | 19.4 / 29.9 | 19.2 / 30.1 | 19.2 / 29.8 | 166 / 166 | 165.7 / 165.7 | 163.5 / 165.9 |
| fine margin at the pins up / down (ps) | | 126 / 95 | 161.6 / 80.7 | 156.3 / 89.6 | 154.0 / 88.4 | 195 / 167 | 223.9 / 158.2 | 249.4 / 211.0 |
| fout rising -> first fine bit in the loop (ps) | | 158 | 165.4 | 155.9 | 156.7 | | 156.3 | 126.0 |
| high time min / max (%) | 46 / 54 | 50.73 / 52.41 | 51.63 / 53.03 | 51.69 / 53.19 | 51.60 / 53.19 | 50.87 / 52.06 | 51.48 / 52.88 | 51.65 / 52.62 |
| pulses missing / extra | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| edge error, worst (LSB) | 1 | **3.74** | **3.74** | **1.39** | 0.90 | **1.88** | 0.14 | 0.25 |
| carry.failures | 0 | **3** | **1** | **1** | 0 | **1** | 0 | 0 |
| core seconds (probe + run) | | 398 | 349 | 364 | 362 | | 382 | 454 |

The margin "at the pins" is the bench's figure (R(n+1) at the coarse
output less the last fine bit at the fine line's pins); the fine line's
own drivers now take 85-135 ps after its pins (part 4: 160-210), so a
smaller pin margin than part 4's at ss 800 is not a later load. First edges
after each load at ss 800 final (from the run's waveforms): carry up below
0.3 LSB, fine step +0.36, carry down -0.90 LSB (part 4: +2.66, +1.07,
-3.73). High time: 51.5-53.2 % at ss against 50.7-52.4 % in part 4 (limit
46-54 %): steady within each update (51.6, 52.2-52.3, 53.0-53.2, 51.9 %
for the four codes; no excursion at the first edges after a load), about
0.8 % above part 4's at every code. Likely cause, not separated in the
time: the fine line's output carries 4.5 um more gate (the pulse's second
NAND), which loads its rising and falling edges unequally.

### Release 2 part 5 at every corner and frequency (carry bench, design-time runs 2026-12-21 18:05-19:00)

`tclsh benches/carry.tcl -corner C -jobs 1` on commit 2667c62 (the cells of
part 5), the three corners at once with three 31/32 lock runs and other
runs on the machine (core seconds 2254 ss, 2591 tt, 3128 ff). Per
frequency: high time min-max (%), worst edge error (LSB), failures; no
pulse was cut or added in any run.

| MHz | ss | tt | ff |
|---|---|---|---|
| 500 | 51.06-52.01, 0.331, 0 | 50.99-51.67, 0.508, 0 | 50.40-51.29, 0.971, 0 |
| 560 | 51.19-52.29, 0.243, 0 | 51.05-51.79, 0.493, 0 | 50.41-51.40, 0.866, 0 |
| 640 | 51.30-52.59, 0.214, 0 | 51.30-52.08, 0.381, 0 | 50.45-51.60, 0.907, 0 |
| 720 | 51.48-52.88, 0.140, 0 | 51.41-52.32, 0.275, 0 | 50.51-51.80, 0.550, 0 |
| 800 | 51.60-53.19, 0.897, 0 | 51.65-52.62, 0.245, 0 | 50.60-51.96, 0.503, 0 |
| carry.failures | 0 | 0 | 0 |

The row carry is met at every corner and frequency on the schematic
netlists, at design time (the bench is not in the sign-off run: pending).
Thin: the ff edges at 500-640 MHz (0.87-0.97 LSB; the ff LSB is about 2.5
ps) and ss 800 (0.90 LSB). The planted fault (tests/faults/carry_single_load.patch)
on a copy of commit 93665c7, tt 800 MHz (19:01-19:10): 3 failures, high time
43.45-55.49 %: caught.

### Release 2 part 4: both tap polarities, the fine register's clocked inverter (design-time runs 2026-12-21)

Changes (brief of the carry fix): (1) `tapdec` takes `tap` and `tapn`, the
register gives both from each latch's two nodes through one inverter each,
the decoder's input inverters gone; (2) the fine register's L = 2 keeper
(14 fF on each fine bit) replaced, first by a minimum keeper switched off
during the pulse (transmission gate kept), then by a clocked inverter that
writes q directly with a clocked minimum keeper. (3), faster bit drivers
inside the fine line, was tried and not kept (failure 16). Runs one at a
time, one thread; the other blocks' netlists built at 11:27 from the
sources of commit 3c04255 (unchanged during the runs). The "part 3" columns
are the runs of 00:31-00:36 and 00:40-01:08 above (other blocks' netlists of
that time).

Register with the decoder (benches/blocks/register_load.sp; ss 12:27-12:29
with the 2 um driver nmos, final cells ss 12:46-12:49 and tt 13:19-13:20;
ff not run):

| figure | window / target | ss, part 4 | tt, part 4 | ss, part 3 | tt, part 3 |
|---|---|---|---|---|---|
| preset: tap code / complements inverse | tap 1 / yes | 1 / yes | 1 / yes | 1 / (none) | 1 / (none) |
| ref_rx falling -> tap bits t and tn at VDD/2, first - last (ps) | | 263-400 (2 um nmos: 256-415) | 212-316 | 322-397 (t only) | 256-317 |
| ref_rx falling -> new select rising / old select falling, VDD/2 (ps), taps 21 <-> 10 | T/2 = 625 | 490-504 / 481-482 (2 um nmos: 483-498 / 497-498) | 387-399 / 379-380 | (bits + about 280) | |
| fout rising -> latch pulse p (ps) | | 115-125 | 92-100 | 91 | 73 |
| fout rising -> last fine bit at VDD/2, 63 -> 0 / 0 -> 63 (ps) | as short as possible | 186 / 142 | 144 / 114 | 243 / 235 | 186-192 |
| fine-bit skew at the register's pins (ps) | 20 (RV4) | 0.2-0.4 | 0.2-0.3 | 0.1-0.5 | 0.1-0.7 |
| pulse width at VDD/2 (ps) | < 600 (hold) | 255 | 201 | 224 | 173 |
| fine code held until the fine edge | held | held | held | held | held |

Carry bench (benches/carry.tcl, one frequency a run; probe ss: tap 0 fine
63 1.234 ns, step 158.6 ps, LSB 3.95 ps, C = 40; tt: 0.966 ns, 118.9 ps,
3.19 ps, C = 37). Columns: (1) only, the fine register of part 3 (its
netlist from /work/main through `-sch`), 11:36-11:42; (1) + (2a) minimum
keeper off during the pulse, 11:51-11:58 and 11:58-12:07; (1) + (2b) the
clocked-inverter latch, 12:17-12:24 and 12:29-12:37 (tt, driver nmos 2 um);
final (driver nmos 3 um), 12:40-12:46.

| figure | limit | ss 800 part 3 | ss 800 (1) | ss 800 (1)+(2a) | ss 720 (1)+(2a) | ss 800 (1)+(2b) | tt 800 (1)+(2b) | ss 800 final |
|---|---|---|---|---|---|---|---|---|
| k, N | | 0, 1 | 0, 1 | 0, 1 | 1, 1 | 0, 1 | 2, 1 | 0, 1 |
| tap margin up / down (ps) | > 0 | **-49** / 44 | 1.8 / 12.7 | 1.7 / 12.6 | 151 / 151 | 1.8 / 12.6 | 153 / 156 | 19.5 / 29.7 |
| fine margin at the pins up / down (ps) | > the fine line's bit drivers (136-187 ss) | 36 / **-5** | 72 / **-5** | 129 / **31** | 198 / **101** | 126 / **96** | 230 / 220 | 126 / **95** |
| fout rising -> first fine bit (ps) | | | 259 | 208 | 208 | 158 | 126 | 158 |
| high time min / max (%) | 46 / 54 | 48.52 / **62.43** | 49.35 / **60.68** | 50.86 / 52.32 | 50.92 / 52.26 | 50.73 / 52.39 | 50.93 / 51.84 | 50.73 / 52.41 |
| pulses missing / extra | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| edge error, worst (LSB) | 1 | **31.0** | **29.9** | **3.32** | **4.05** | **3.73** | 0.74 | **3.74** |
| carry.failures | 0 | **4** | **4** | **2** | **1** | **3** | 0 | **3** |
| core seconds (probe + run) | | 295 | 357 | 378 | 305 | 389 | 434 | 398 |

Final cells at the other frequencies (benches/carry.tcl -corner ss -freqs
"720 640 560", 12:49-13:09, one ngspice run at a time, core_seconds 1152 with
the probe; tt 720: benches/carry.tcl -corner tt -freqs 720, 13:09-13:17,
core_seconds 440):

| figure | limit | ss 720 | ss 640 | ss 560 | tt 720 |
|---|---|---|---|---|---|
| k, N | | 1, 1 | 2, 1 | 3, 1 | 4, 1 |
| tap margin up / down (ps) | > 0 | 166 / 166 | 184 / 185 | 365 / 364 | 234 / 236 |
| fine margin at the pins up / down (ps) | | 195 / 167 | 280 / 254 | 392 / 365 | 302 / 289 |
| high time min / max (%) | 46 / 54 | 50.87 / 52.06 | 50.74 / 51.91 | 50.59 / 51.65 | 50.63 / 51.56 |
| pulses missing / extra | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| edge error, worst (LSB) | 1 | **1.88** | **1.10** | 0.37 | 0.54 |
| failures | 0 | **1** | **1** | 0 | 0 |
| part 3: worst edge (LSB) / failures | | 3.66 / 3 | 3.14 / 1 | 1.09 / 1 | 1.12 / 1 |

The failing edge at 640 and 720 MHz is the carry down's first, early
(-1.10 and -1.88 LSB; carry up +0.11 / +0.38, fine step +0.22 / +0.51). At
640 MHz the bits are at the pins 254 ps before R(n+1) enters the fine line,
where the fine line alone reads a first edge within 0.5-1 ps from 250-300
ps of lead at ss (its notes): the 4.3 ps seen here is not all the bits'
lateness; the bench does not separate the fine line's first-edge error or
the coarse line's after a tap change from it (open).

Where the edges went (first edge after each load, error in LSB; the edges
after them within 0.3 LSB):

- ss 800, final: carry up +2.66 (pulse 50.7 %), fine step +1.07, carry down
  -3.73. The tap now settles before ref_rx rises (old select released 594-604
  ps after ref_rx falls, new select 481-486, low phase 623 ps); every
  failing edge is a fine load: the fine bits reach the fine line's pins 158
  ps (bits rising) / 208-211 ps (falling) after fout rises, and the next
  edge enters the fine line 253 ps (carry down) / 331-337 ps after it.
- ss 800 with (1) only: the carry down's first edge saw the new tap with the
  old fine code (pulse 60.7 %, 29.9 LSB): the fine bits 5 ps after R(n+1).
- ss 720 (1)+(2a): only the carry down's first edge fails (-4.05 LSB, fine
  bits 101 ps ahead of R(n+1) at the pins).
- tt 800: every edge within 0.74 LSB (the carry down's first, -0.73).

### Release 2 part 3: register alone (benches/blocks/register_load.sp, design-time runs 2026-12-21 00:38 ss, 00:39 ff, 00:40 tt)

Same bench as below (800 MHz, ideal ref_rx and fout, 50 fF a tap bit, 3 fF
a fine bit, taps 21 <-> 10, fine 63 <-> 0), tap register of five
`tspc_dff_tl` latches with `clkinv_drv` drivers. The preset (tap 1) checked
at the operating point (pre high, ref_rx low): tap bits 00001 at tt, ss
and ff.

| figure | window / target | tt | ss | ff |
|---|---|---|---|---|
| ref_rx falling -> tap bits at VDD/2, first - last (ps) | T/2 less the decoder (below) | 256-317 | 322-397 | 204-257 |
| the same, first cut (flops on tclk) (ps) | | 439-459 | 568-581 | 351-376 |
| ref_rx falling -> tclk, staging only now (ps) | | 169 | 206 | 144 |
| fout rising -> latch pulse (ps) | | 73 | 91 | 56 |
| fout rising -> last fine bit at VDD/2 (ps) | | 186-192 | 235-243 | 147-153 |
| fine-bit skew at the register's pins (ps) | 20 (RV4) | 0.1-0.7 | 0.1-0.5 | 0.1-0.5 |
| fine code held until the fine edge | held | held | held | held |

The slower tap edge is the one where q rises (the a stack pulls a low, then
q rises through the 1.68 um pull-up into the driver): 60-75 ps more than
the one where the q stack pulls q low directly.

### Release 2 part 3: carry bench, the logic's carries (benches/carry.tcl)

Updates: (k, 63) from the preset, carry up to (k+1, 63 - C), a fine step to
(k+1, 0), carry down to (k, C), as rtl/harnix_ctrl.sv carries. Runs at 800
MHz: tt 2026-12-21 00:24-00:30, ss 00:31-00:36, ff 00:31-00:39 (one ngspice
run each, one thread). div8 netlisted from xschem/div8.sch (unchanged since
2026-12-20 22:31) into the run folder (build/sch had none). The other
blocks' netlists were those in build/sch at each run's start, and their
owners rebuilt coarse_line and tapdec at 00:26 and fine_line at 00:32: the
tt run and the ss / ff runs saw different versions of them (the probe's
figures in the first row differ from the first cut's by that, not by the
register). Margins: tap = ref_rx rising less the last sel crossing of tap k
or k+1 after the load (sel at the decoder's output pins; the entry gates see
ref_rx later by the broadcast driver); fine = R(n+1) rising at the coarse
output less the last fine bit at the register's pins (the fine line's own
bit drivers, 100-140 ps at tt, still come after that).

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| probe: tap 0 fine 63 (ns) / coarse step (ps) / fine LSB (ps) / C | | 0.923 / 118.8 / 2.50 / 47 | 1.270 / 159.5 / 4.52 / 35 | 0.786 / 93.0 / 3.04 / 31 |
| k, N | | 3, 1 | 0, 1 | 5, 1 |
| tap margin, carry up / carry down (ps) | > 0 | **134** / 145 (first cut -54) | **-49** / 44 (first cut -149) | 275 / 272 |
| fine margin at the pins, carry up / down (ps) | > the fine line's bit drivers | 226 / **144** | 36 / **-5** | 263 / 257 |
| high time min / max (% of T) | 46 / 54 | 51.02 / 51.74 | 48.52 / **62.43** | 49.89 / 51.15 |
| pulses missing / extra | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| edge error, worst (LSB) | 1 | **2.35** | **31.0** | 0.44 |
| carry.failures | 0 | **1** | **4** | 0 |
| core seconds (probe + one frequency) | | 303 | 295 | 459 |

Where the edges went (spine-end delays per edge, same runs):

- tt: every edge within 1 LSB of its settled delay except the first edge
  after the carry down, 5.8 ps (2.3 LSB) early: that edge saw part of the
  old fine code 0 (faster) in the banks. The fine bits were at the
  register's pins 144 ps before R(n+1) entered the fine line, against the
  fine line's own 100-140 ps from its pins to its banks (bit 5). The carry
  up, with the tap moving in the same low phase, is clean (its tap margin
  134 ps): the tap path now fits at tt.
- ss: the carry up's first edge is 32 ps late (pulse 48.5 %): sel of tap 1
  crossed mid-swing 49 ps after ref_rx rose (the register's tap bits at
  320-400 ps, the decoder about 280 ps more at ss, against a low phase of
  623 ps). The carry down's first edge is 140 ps early (pulse 62.4 %): it
  saw the new tap with the old fine code 0, the fine bits at the pins 5 ps
  after R(n+1) entered the fine line. The fine step (63 - C -> 0, tap
  unchanged) was 27 ps late on its first edge for the same reason.
- ff: every edge within 0.44 LSB; duty 49.9-51.2 %.

Other frequencies at ss (benches/carry.tcl -corner ss -freqs "500 640 560
720", design-time run 2026-12-21 00:40-01:03, one ngspice run at a time;
its probe, with the netlists of 00:40: tap 0 fine 63 1.234 ns, step 158.6
ps, LSB 3.95 ps, C = 40):

| figure | limit | 500 | 560 | 640 | 720 |
|---|---|---|---|---|---|
| k, N | | 5, 1 | 3, 1 | 2, 1 | 1, 1 |
| tap margin, carry up / down (ps) | > 0 | 409 / 406 | 296 / 287 | 113 / 207 | 101 / 100 |
| fine margin at the pins, carry up / down (ps) | > the fine line's bit drivers | 448 / 370 | 338 / 265 | 227 / **151** | **142** / **65** |
| high time min / max (%) | 46 / 54 | 50.63 / 51.45 | 50.72 / 51.68 | 50.81 / 51.92 | 50.56 / 52.13 |
| pulses missing / extra | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| edge error, worst (LSB) | 1 | 0.66 | **1.09** | **3.14** | **3.66** |
| failures | 0 | 0 | **1** | **1** | **3** |

core_seconds 1390 (four runs, 5.5-6.5 minutes each, plus the probe).

Other frequencies at tt (benches/carry.tcl -corner tt -freqs "500 640 560
720", design-time run 2026-12-21 00:40-01:08; its probe, with the netlists
of 00:40: tap 0 fine 63 0.966 ns, step 118.9 ps, LSB 3.19 ps, C = 37; the
800 MHz tt run above had the older fine line, LSB 2.50 ps):

| figure | limit | 500 | 560 | 640 | 720 |
|---|---|---|---|---|---|
| k, N | | 9, 1 | 7, 1 | 5, 1 | 4, 1 |
| tap margin, carry up / down (ps) | > 0 | 544 / 541 | 428 / 427 | 324 / 323 | 179 / 251 |
| fine margin at the pins, carry up / down (ps) | > the fine line's bit drivers | 563 / 520 | 455 / 411 | 342 / 300 | 256 / 215 |
| high time min / max (%) | 46 / 54 | 50.59 / 51.17 | 50.64 / 51.31 | 50.74 / 51.44 | 50.77 / 51.59 |
| pulses missing / extra | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| edge error, worst (LSB) | 1 | 0.38 | 0.97 | 0.44 | **1.12** |
| failures | 0 | 0 | 0 | 0 | **1** |

core_seconds 1710 (the machine was shared with other workers' lock runs).
800 MHz at tt again with the netlists of 01:04 (design-time run 01:04-01:12,
probe as at 00:40): k = 2, tap margin up / down 109 / 182 ps, fine margin
185 / 143 ps, high time 50.95-51.80 %, no pulse missing or extra, worst
edge 1.59 LSB (the first after the carry down, early), failures 1,
core_seconds 467.
The one failing edge at 720 MHz is the first after the carry down, 1.12 LSB
(3.6 ps) early: the same late fine load as at 800 MHz.

Every failing edge is a first edge after a fine load: after the carry down
(-1.1, -3.1, -3.7 LSB at 560, 640, 720: the old fine code 0, fast, still
partly in the banks), after the carry up at 720 (+3.2 LSB) and after the
fine step at 720 (+1.5 LSB). The tap path fits at ss from 500 to 720 MHz
(margins 100 ps or more); the fine window is what is short.

Planted fault (tests/faults/carry_single_load.patch, applied with patch -p1
to a copy of the tree in /tmp, tt, 800 MHz, 00:24-00:30): carry.failures 2,
high time 43.08-59.33 %: the bench catches the single load window.


### First cut: register alone (benches/blocks/register_load.sp, design-time runs 2026-12-20 23:43-23:47)

800 MHz, ideal 60 ps ref_rx and fout, fout rising 0.45 ns before each
ref_rx fall; loads 50 fF a tap bit (the decoder's input), 3 fF a fine bit.
Loads checked: fine 63 -> 0 and 0 -> 63 (every fine bit), taps 21 <-> 10
(every tap bit).

| figure | window / target | tt | ss | ff |
|---|---|---|---|---|
| ref_rx falling -> tclk (ps) | | 188 | 227 | 161 |
| ref_rx falling -> last tap bit at VDD/2 (ps) | T/2 + broadcast driver - decoder (625 ps at 800 MHz, less 150 ps at ss for tapdec) | 439-459 | **568-581** | 351-376 |
| fout rising -> latch pulse (ps) | | 73-74 | 91-92 | 56-57 |
| fout rising -> last fine bit at VDD/2 (ps) | W less the fine line's bit drivers (below) | 186-192 | 235-243 | 147-153 |
| fine-bit skew at the register's pins (ps) | 20 (RV4) | 0.1-0.7 | 0.04-0.5 | 0.1-0.5 |
| fine code held until the fine edge (40 ps before it) | held | held | held | held |

The fine line's own bit drivers add 100 ps (`ft[5]`) / 140 ps (`fb[5]`) for
bit 5 and 52 / 91 ps for bit 0 at tt (fine line alone, pins stepped,
design-time run 23:29): the skew RV4 limits is at the banks, and there it is
about 50 ps, inside the fine line (its block; pending list).

### First cut: carry bench at 800 MHz, the bench's old carry down (benches/carry.tcl -freqs 800; design-time runs 2026-12-20 23:47 to 2026-12-21 00:01)

Netlists of the other blocks as in build/sch at 23:47 (coarse_line 23:20,
entry-selected; fine_line 23:33; tapdec 23:25, the real decoder, no
stand-in); div8 from its schematic (unchanged since release 1). One
frequency a run: the five-frequency run was not made (cost, below).

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| probe: tap 0 fine 63 (ns) / coarse step (ps) / fine LSB (ps) / C | | 0.914 / 118.4 / 2.52 / 47 | 1.173 / 157.8 / 3.17 / 50 | 0.713 / 92.8 / 1.99 / 47 |
| k (carry k <-> k+1), N | | 3, 1 | 0, 1 | 6, 1 |
| high time min / max (% of T) | 46 / 54 | 51.06 / 51.80 | **40.93** / 52.00 | 50.14 / 50.85 |
| pulses missing / extra | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| edge error, worst (LSB) | 1 | **3.36** | **39.6** | **1.25** |
| carry.failures | 0 | **2** | **3** | **1** |
| tap decoder settled before ref_rx rises (ps, sel at the decoder's pins) | > 0 | **-54** | **-149** | 92 |
| fine bits at the pins before R(n+1) enters the fine line (ps) | > the fine line's bit drivers (100-140 tt) | 108 | 102 | 229 |
| fout rising -> first fine bit (ps) | > 0 | 200 | 256 | 154 |
| fine-bit skew at the pins (ps) | 20 | 0.4 | 0.1 | 0.2 |
| bench_seconds (probe + one frequency) | | 278 | 242 | 331 |

Where the edges went (each spine-end edge split ref_in -> ref_rx -> cout ->
fout -> spine_end, same runs):

- tt, carry up: coarse +2 ps on the first edge (sel still settling as
  R(n+1) enters), fine +1.5 ps; carry down: fine -8.3 ps on the first edge
  (the new fine code only partly in the banks when R(n+1) passed: the
  carry-down window T/2 - step - t_fine(63 - C) = 625 - 118 - 301 ps holds
  the register's 190 ps, not also the fine line's 100-140 ps). Duty held
  (51.1-51.8 %, the line's own +1.4 % included).
- ss, carry up: coarse +32 ps (tap 1's sel later than R(n+1)), fine +11 ps;
  carry down: coarse +141 ps (tap 1 still selected when R(n+1) entered),
  fine -16 ps: one pulse at 40.9 %. The tap path (register 568-581 ps plus
  the decoder) does not fit T/2 = 625 ps at ss.
- ff: every pulse 50.1-50.9 %; the worst first edge 1.25 LSB (2.5 ps).
- The first edges after a load also carry the fine line's first-edge error
  (its R3 row); this bench does not separate it from a late load.
- The receiver's delay is the same with en high or low (73.8-74.0 ps tt)
  since `clkinv_en` has an input inverter (failure 3).
- `alive` toggled at line / 16 in every run (3 rising edges in 57 ns).

Not met, and what would meet it: at 800 MHz the tap path (gated clock,
clock to q, 50 fF bit drivers, decoder) must be under T/2 at ss: the
decoder's 50 fF inputs and its own delay are the larger part (tapdec's
owner), and a pulsed latch for the tap bits would take about 100 ps off the
register's share. The carry-down fine window needs the fine line's bit
drivers and the register's 190 ps together under about 300 ps at tt and
250 ps at ss; with the architecture's carry down (from fine 0, not from
63 - C) the window is C LSB (about 120 ps) longer.

Cost: one frequency at 800 MHz is 57 ns of the path with register and div8,
4-5.5 minutes of one core with the probe. 500 MHz is 1.6 times longer (estimated, not run): the
five frequencies at one corner are about 25-30 minutes against the brief's
10. The fine register's pulsed latches already halved its devices; the tap
and staging registers (11 flops of 18-21 devices) are the next saving (a
cell without static keepers, reloaded every update), and the run could drop
update 1 with a preset nearer (k, 63).

## Design failures, cause and fix

1. **An ideal source on a flop's data input stopped the carry run**
   ("timestep too small" at the first fine-register load, node of the fd5
   B-source). Fix: 1 k in series with every code and strobe source of the
   bench (5 ps with the input's gate load).
2. **The tap clock took 234 ps and the fine clock 161 ps at tt** in the
   first cut (1.5 um NOR, 1.0/0.5 um driver inputs, the alive divider on the
   fine clock). Fix: sizes above and alive moved to clk_out.
3. **The tap flops drove the decoder's 50 fF inputs directly**: sel rose
   0.6 ns after tclk at tt, after the receiver's next rising edge, and the
   carries moved an edge by 63 and 184 ps (carry bench, tt, 800 MHz, 23:31).
   Fix: a `clkinv_buf` on each tap bit.
4. **A NOR gate on the receiver's output (`clkinv_en`, first cut) changed
   the receiver's delay by 1.7 ps for the four periods of every load** (its
   capacitance depends on en): the spine-end edges drifted by 0.7 LSB through
   each update (carry bench, tt, 800 MHz, 23:40). Fix: an input inverter
   that always switches, then NAND with en.
5. **TSPC flops on a buffered fine clock missed the carry-down window**
   (fout to fine bits 200-212 ps at tt, first carry-down edge 111 ps early,
   pulse 60.7 %, 23:18, with the OR-tree coarse line and the fine line of
   that time). Fix: pulsed latches (186-192 ps, 60 devices instead of 130);
   with the fine line's own bit drivers the window is still short (above).
6. **The pulsed latch did not write** when its transmission gate took the
   staging flop's q directly (a weakly kept node) against its own L = 1
   keeper. Fix: input inverter and L = 2 keeper (doc/notes/tspc_dff.md).
7. **The OR-tree coarse line cannot take a tap change while the reference is
   low** at taps the falling edge has not yet reached: that edge leaves by
   the new tap and its pulse moves by a coarse step (at 800 MHz k was small
   enough not to show it). The entry-selected line (23:17 onward) has no such
   state; the carry bench needs it.
8. **The tap path did not fit half a period at ss** (first cut: tclk 227
   ps, a flop's clock to q and a `clkinv_buf` into 50 fF, 568-581 ps to the
   tap bits, sel 149 ps after ref_rx rose at 800 MHz). Fix: five latches
   written by nmos stacks on `p = !ref_rx`, no gated clock and no flop in
   the path (322-397 ps at ss, 256-317 at tt). At ss 800 MHz it still does
   not fit with the decoder (below, "Open").
9. **A transmission-gate latch on `p` was no faster** (397-412 ps at tt,
   design-time runs 2026-12-21 00:11-00:19): the high level passed the nmos
   until `pb`, one inverter later, opened the pmos, and an L = 2 keeper put
   14 fF on q. Fix: the set-reset latch (doc/notes/tspc_dff.md, failure 4).
10. **The set-reset latch with its foot gated by en lost its state** when td
   changed with en = 0 (charge sharing into the discharged stack nodes: tap
   bit 1 flipped with no load, register_load at tt, 00:20). Fix: clock on
   top of each stack and a load mux m = en ? td : q, so the stacks always
   rewrite the held state.
11. **Preset did not take at ss and ff** with ref_rx low (operating point
   tap 0, register_load 00:22-00:23): the open latch's stack held the old
   state against the preset device. Fix: the preset also pulls the mux
   output (or its complement) low (tap 1 at every corner, 00:38-00:40).
12. **The carry bench's carry down was not the logic's** ((k+1, 63 - C) ->
   (k, 63)). Fix: four updates, carry up (k, 63) -> (k+1, 63 - C) and carry
   down (k+1, 0) -> (k, C), as rtl/harnix_ctrl.sv carries.

13. **The tap path did not fit T/2 at ss, 800 MHz, with the decoder's
   input inverters** (part 3, tap margin -49 ps). Fix: both polarities from
   the latch's two nodes, one inverter each, two decoder levels (register
   and decoder 2 devices more in all): tap margin +1.8 / 12.7 ps, then +19.5
   / 29.7 ps with the drivers' nmos at 3 um (carry bench, ss, 800 MHz).
14. **With one inverting driver on each node, the old select waits for the
   slow node.** The node a stack pulls low drives the rising decoder input
   (new select, 464-481 ps at ss); the other rises one cross-coupled
   inverter later and drives the falling one (old select released 577-622
   ps). Stacks 4/4 um and 2.5 um pull-ups: 10 ps sooner, p 15 ps later (not
   kept); driver nmos 3 um instead of 2: 17 ps sooner (kept). Both
   decoder inputs fast would need the rising node written as well (a pmos
   stack on each side, clocked by ref_rx: 15 devices and about 15 fF on
   the receiver's output; not tried).
15. **A wider transmission gate and output inverter in the pulsed latch
   were slower** (MTN 2.0, MOP/MON 2.5/1.2 um: fout to the last bit 190-200
   ps against 185-197 ps at ss, register_load 12:08): more gate on p. Fix:
   the clocked inverter writes q directly (142 ps for a rising bit); a 6/3
   um pulse inverter did not make p sooner (pb's slope sets it, 12:15).
16. **Faster bit drivers inside the fine line do not close the window**
   (design-time runs of a copy of the fine line alone at ss, every bit
   stepped, 11:58-12:10, `fine_line_bits` edited in the worktree and put
   back): I1 1.26/2.52 um on every bit and an inverter from nb to I3 on
   bits 3-5 (6 devices, 4.8 fF on each bit input) moved ft[5] from 136 to
   115 ps and fb[5] from 187 to 171 ps after the pin; wider I3/I4 on bits 4-5
   were slower (176 ps: I4's pmos into I3). Not kept: the fine line is
   unchanged (its notes and delays stand).
17. **The carry-down window at ss, 800 MHz is shorter than the fine line's
   own lead.** From fout rising (F(n) has left the fine line) to R(n+1)
   entering it: 253 ps on the carry down, 331-337 ps on the carry up and the
   fine step; the fine line wants its bits at the pins 165-300 ps ahead of
   the edge at ss for a first edge within 3.2-0.14 ps (its notes, loads
   after an output rising edge). With the register's 158-211 ps the lead is
   95-126 ps. Not fixed here (below).

18. **The fine code reached the banks 330-400 ps after fout at ss**
   against the carry-down window of 253 ps (failure 17): p one inverter
   after pb's NAND, which carried six 3 um latch clocks and the p inverter,
   so a falling bit came 30-45 ps after a rising one; and the fine line's
   three bit inverters in series. Fix (part 5): p from its own NAND,
   latch stacks 5.5/3.5 um, the fine line's fb one inverter from f and ft
   two: 223-284 ps to every line, carry.failures 0 at ss 800 MHz (worst
   edge 0.90 LSB). First cut of it (I3 1.0/2.5, stacks 4.5/3 um, NAND 4 um):
   ss 800 still one failure, the carry down's first edge at -3.74 LSB: its
   load connects bits 5 and 3, and the connect (fb falling, ft rising) was
   the slow direction; the release is not the only slow case
   (doc/notes/fine_line.md, failure 12).

## Open (release 2, part 5)

- **Fine loads at ss 800 MHz: met, thin.** carry.failures 0, worst edge
  0.90 LSB (the carry down's first edge, early: its connect of bits 5 and
  3); every line of the banks settled 223-284 ps after fout at ss against
  the brief's 230 ps; a 32 -> 31 load still releases bit 5 (267 ps) after
  bits 0-4 connect (171 ps): a release needs two devices off and goes
  through ft's two stages, a connect through fb's one. Both at 230 ps would
  need q 30-50 ps sooner (the latch's stack into 9.7 fF a bit) or the
  fine line's lines lighter (its banks).
- Other frequencies and corners of part 5: ss 720 and tt 800 clean (0.14 and 0.25 LSB); ss 640, 560, 500, tt 500-720 and every ff frequency not run with the part-5 cells (time). Fault tests/faults/carry_single_load.patch still applies (git apply --check); not rerun.
- Power: the pulse's second NAND and the wider latch clocks, about 150 uW
  more at 800 MHz (estimate, doc/notes/tspc_dff.md, part 5).

## Open (release 2, part 4)

Part 3's items, as they stand now:

- **Tap path at ss, 800 MHz: met, thin.** Tap margin 19.5 / 29.7 ps (part
  3: -49 / 44). The old select is released by the latch node that rises
  second (failure 14).
- **Fine loads at ss are still late** (carry bench: ss 800 three first edges,
  +2.66 / +1.07 / -3.73 LSB; ss 720 and 640 the carry down's first edge,
  -1.88 / -1.10 LSB; ss 560 and tt 800 clean; "Measured", part 4). The register's share is now 158 ps (rising bit) / 186-211 ps
  (falling bit) from fout at ss (part 3: 235-259); the fine line's own bit
  drivers take 136 ps (ft[5]) / 187 ps (fb[5]) at ss, and the window from
  fout to R(n+1) is 253 ps on the carry down at 800 MHz (failure 17). What
  would meet it, for the pending list: bit drivers and banks inside the
  fine line that settle within about 100 ps of the pin at ss (its block;
  sizing alone gave 16-21 ps, failure 16). The carry down's window is the
  short one because R(n+1) enters a coarse step sooner (T/2 - step - the
  fine line's delay at code 0). In the register, a falling bit still waits
  for the pulse's p, one inverter after pb (failure 15).
- **Five frequencies at every corner**: measured cost with four updates:
  800 MHz 295-459 s with the probe, the other four 1390 s (ss) and 1710 s
  (tt, shared machine): 28-36 core-minutes a corner against the brief's 10.
  Run: tt and ss at all five, ff at 800 MHz only (500-720 MHz at ff not
  run: time). Part 4 (final cells): ss 560-800 and tt 720-800 run; ss and
  tt at 500 MHz and every ff frequency not run (time); ff 800 was clean in
  part 3, with wider margins than tt. Fewer periods would need the preset nearer (k, 63) (a preset
  input per bit, or the logic's first update dropped from the check).
