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
| `xschem/tspc_dff_tl.sch/.sym` | tap latch: set-reset latch written by nmos stacks while p = 1, load mux m = en ? d : q, preset to 1 or 0, 18 devices |
| `xschem/clkinv_tl.sch/.sym` | the tap latches' clocks: p = !ref_rx, enb = !en, 4 devices |
| `xschem/clkinv_drv.sch/.sym` | tap bit driver into a decoder input (3/1.5 then 12/6 um), 4 devices |
| `xschem/clkinv_buf.sch/.sym` | non-inverting driver (two inverters), 4 devices: strobe retiming clock |
| `xschem/clkinv_pulse.sch/.sym` | pulse after each rising edge of the fine line's output, 12 devices |
| `xschem/tspc_dff_pl.sch/.sym` | pulsed latch of the fine register, 8 devices |
| `benches/blocks/register_load.sp` | the register alone: load times, fine-bit skew, fine code held until the fine edge |
| `benches/carry.tcl` | the carry bench (sign-off command bench): the logic's carry up and carry down at five frequencies |
| `tests/faults/carry_single_load.patch` | planted fault: fine code loaded with the tap (release 1's single window); the carry bench must fail on it |

Core ports (fixed by the brief):
`harnix_core ref_in clk_out spine_end clk_lgc sign_q mon_sign_q alive td4 td3
td2 td1 td0 fd5 fd4 fd3 fd2 fd1 fd0 strobe pre trim pol tc7..tc0 mc7..mc0 rst
vdd vss`. Path: `harnix_path ref_rx clk_out spine_end alive td4..td0 fd5..fd0
strobe pre rst vdd vss`. Register: `harnix_codereg ref_rx fout td4..td0
fd5..fd0 strobe pre rst t4..t0 f5..f0 vdd vss`.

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
  fF on ref_rx, an inverter that always switches, whatever en and the code),
  each followed by a `clkinv_drv` (3/1.5 then 12/6 um) into a decoder input
  of about 50 fF (its 6/2.5 um inverter and 16 um of predecoder gates). In
  the latch the clock device is on top of each nmos stack (2 um on the a
  side, 3 um on the q side, which must beat the 1.68 um pull-up that lifts q
  into the driver), the data (m = en ? td : q) below. Path from ref_rx
  falling: p (50 ps at tt), one stack and at most one inverter, two driver
  stages: 255-317 ps at tt against 439-459 ps for tclk, a flop and a
  `clkinv_buf`. Preset: bit 0 `set`, bits 1-4 `clr` (tap 1).
- Fine staging register: `tspc_dff` (bit 5, preset) and five `tspc_dffr`
  on tclk.
- Fine register: `clkinv_pulse` on the fine line's output (1.5 fF there) and
  six identical `tspc_dff_pl` pulsed latches (equal bits: RV4). A pulsed
  latch after the edge is one gate and a transmission gate, where a flop on a
  buffered clock was a two-stage buffer and a clock to q (200-212 ps at tt
  against 186-192 ps now, and 130 devices against 60).
- `alive`: `div8` on clk_out (a strong node: no load on the fine line's
  output), then a `tspc_dffr` toggle with a `clkinv` as inverter: the line's
  output / 16. The logic samples it on clk_lgc (ref / 8): /16 changes at every
  sample while the line runs; /2 or /8 alias to a constant at lock.
- Devices: register 351 kit devices (first cut of release 2: 359; release
  1: 40 flops, about 830 with their drivers), alive 64. The tap register is
  4 + 5 x 18 + 5 x 4 = 114 devices (first cut: 122).

## Measured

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

## Open (release 2, part 3)

- **ss, 800 MHz, carry up: the tap path is about 50 ps too slow** (tap
  margin -49 ps, first edge 32 ps late). The register gives its bits in
  320-400 ps; the decoder takes about 280 ps more at ss against a low phase
  of 623 ps. The register's share is now p (65 ps at ss), one stack, at most
  one inverter and a two-stage driver into 50 fF; the decoder's input
  inverter (the first of its three levels) would go if the register gave it
  both polarities: the latch has them (a = !q), five more drivers (20
  devices). That is an interface change of tapdec (its owner; pending list).
- **The fine load is short on the carry down at tt (2.3 LSB) and ss (a mixed
  edge, 62.4 %)** and on the fine step at ss: the fine bits reach the fine
  line's pins 144 ps (tt) / -5 ps (ss) before R(n+1) enters it, and the fine
  line's own bit drivers take 100-140 ps (tt) from its pins to its banks.
  In this block the pulsed latch's L = 2 keeper puts about 14 fF on each
  fine bit (the same cost the tap latch had); a keeper switched off during
  the pulse (two more devices a latch) would leave the output inverter its
  5 fF: not tried. The larger part is the fine line's bit drivers (its
  owner; pending list).
- **Five frequencies at every corner**: measured cost with four updates:
  800 MHz 295-459 s with the probe, the other four 1390 s (ss) and 1710 s
  (tt, shared machine): 28-36 core-minutes a corner against the brief's 10.
  Run: tt and ss at all five, ff at 800 MHz only (500-720 MHz at ff not
  run: time). Fewer periods would need the preset nearer (k, 63) (a preset
  input per bit, or the logic's first update dropped from the check).
