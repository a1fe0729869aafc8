# spine: notes

Replica of the converter's clock spine, from outbuf's output to the spine end
(the detector's fb input). Ports `in out vdd vss`; in -> out is non-inverting.
Files: `xschem/spine.sch`, `benches/blocks/outbuf_spine.sp` (shared with outbuf).

## Topology and sizes (release 2)

```
in -> A (3/7.5) -> [27f | 207 ohm | 27f] -> B (4/9.2) -> [27f | 207 ohm | 27f] -> C (6/12) -> D -+- MPD 16 -> RP 0.51 k -+-> out -> detector fb
                                                                                              +- MND 8  -> RN 0.63 k -+
```

- Wire: 2 x 0.54 mm of met2 at 0.3 um (0.125 ohm/sq, about 0.1 fF/um), each
  segment one pi section of 207 ohm and 54 fF, all x `wire` (plain SPICE R and
  C: the estimated wire model). The length sets about 250 ps at tt: with the
  new end stage's larger input on the wire end, 2 x 0.6 mm gave about 258 ps
  at tt and 345 ps at ss (scratch runs), too close to the 350 ps limit.
- A stands for the converter's spine driver (about 15 fF on outbuf), B is the
  mid-spine repeater (both unchanged from release 1).
- C (MNC 6, MPC 12, nf=2): restores the wire end's 140 ps edge to about 45 ps at
  D's gates. P/N 2 (not 2.5) so that c falls fast into MPD: the spine's rise and
  fall delays are within 1 ps at tt (duty).
- D drives the spine end through two res_high_po_1p41: RP (L = 1.0, about
  0.51 kohm) from MPD (16 um, nf=2) and RN (L = 1.54, about 0.63 kohm) from MND
  (8 um, nf=2). D is large enough that the resistor and the detector's
  input, not a MOS, set the edge: a D of 24/9 um instead of 16/6 changed the
  edges' ss/ff spread by at most 0.04 (reason below). Separate resistors set
  the rise and the fall apart; the fall needs the longer one and the larger
  NMOS (the fall sees more of the detector's input at ff).
- CwC 1 fF x wire on c; CwO 2 fF x wire at `out` (route to the detector's fb
  pin).
- Netlist: 10 kit devices (8 MOS, 2 res_high_po), 2 wire resistors, 6 wire
  capacitors.

### Why a resistor sets the spine-end edge

The spine end's 10-90 % edge must stay within 60 +- 15 ps at every corner
("Harnix — architecture and budgets", section "Detector, trim and monitor";
review RV6, RV11): an ss/ff spread of at most 75/45 = 1.67, and less for any
margin. In this kit, as ngspice simulates it, every element is slower at ss
(110 C, 1.71 V) than at ff (-40 C, 1.89 V):

| element (design-time runs of scratch decks at tt/ss/ff, 2026-12-20 22:40-23:08, and the kit's corner parameters) | ss / ff |
|---|---|
| nfet_01v8 current, Vgs = VDD, Vds = VDD/2 (291 / 588 uA/um) | 2.0 (edge ~1.8) |
| plain inverter into the detector (D 6/2.4 nf=2): rise / fall edge | 1.53 / 2.0 |
| res_high_po body (rs 370/277 ohm/sq, tc1 +0.5e-3) | 1.44 |
| res_high_po head (sw_poly_head_res 1.125/0.875, no TC) | 1.29 |
| cap_mim_m3_1, 2.5 um square (area and edge corner parameters, not run) | 1.45 |
| detector fb input, 100 MHz (18.3-24.3 fF ss, 16.1-20.5 ff) | 1.14-1.19 |

The 1.8-2.0 of an NMOS pull-down cannot be placed inside 45-75 ps at all.
A poly resistor, whose head carries no temperature coefficient, is the
least-spread element available; with the detector's own input as the
capacitor the edge spreads 1.59 (rise) and 1.62 (fall), which fits the band
with about 1 ps to spare at best. No element of the kit is faster at ss:
NMOS current at a fixed gate voltage is equal at ss and ff only near 0.5 V
(0.3 uA/um, unusable), and MOS gate capacitors are on over more of the swing
at ss (Vth is lower at 110 C), which widened the spread (design failure 6).

## Measured (benches/blocks/outbuf_spine.sp, 800 MHz, spine end into the detector)

Design-time runs of benches/blocks/outbuf_spine.sp at tt, ss and ff,
2026-12-20 23:11-23:12 (one at a time), with the detector netlist built at
23:03 (its fb leg: always-on transmission gate 2/4 um, then the trim mux).

| figure | budget | tt | ss | ff |
|---|---|---|---|---|
| delay in -> out, rise / fall (ps) | ~250 tt, <= 350 ss | 249.6 / 250.0 | 332.1 / 328.1 | 186.0 / 187.7 |
| spine-end 10-90 % rise (ps) | 60 +- 15 | 58.7 | 73.8 | 46.5 |
| spine-end 10-90 % fall (ps) | 60 +- 15 | 58.3 | 74.2 | 45.9 |
| margin to the band, worst edge (ps) | with margin | 13.3 | 0.8 (fall) | 0.9 (fall) |
| duty share, outbuf + spine (high-time change / T, %) | whole path <= 1.5 | +0.00 | +0.14 | -0.11 |
| power, spine alone (mW) | outbuf + spine <= 1.4 tt | 0.627 | 0.605 | 0.646 |
| power, outbuf + spine (mW) | <= 1.4 tt (plan: 0.8) | 0.825 | 0.799 | 0.845 |

Open: the edge band is met at every corner, but only by 0.8 ps (fall, ss)
and 0.9 ps (fall, ff); the rise keeps 1.2 ps (ss) and 1.5 ps (ff). The spread
of the kit's elements leaves no more (above). The spine-end edges do not
depend on the edge arriving at outbuf: with 60 ps or 150 ps instead of 100 ps
at the stand-in's input they moved by less than 0.01 ps at ss and at ff
(runs at 23:10, RP L = 0.95). The figures hold for the detector's fb input
as built at 23:03; any change to that leg's first devices moves them (its input doubled between the
22:41 and 22:55 netlists: see design failure 3). The plan's 0.8 mW for outbuf
and spine is passed by 0.025 mW at tt (limit 1.4 mW met): D and C are larger to
drive the detector's 17-23 fF through a resistor.

Caveat: res_high_po's head has no temperature coefficient in the kit's model,
and the measured spread depends on it (1.29 against the body's 1.44).

## Design failures (cause and fix)

1. **First cut (3/7.5 driver, 2 x 120 fF wire, 0.84/2.1 + 0.42/1 end buffer)**:
   425 ps at tt. Cause: fanout 8 on both wire segments, and a slow end
   buffer. Fix: lighter wire model (2 x 60 fF, 230 ohm) and a faster end buffer.
2. **Spine-end edge matched to 60 ps at tt (D 0.5/1.4, C PMOS 4.5)**: the edges
   were 61 / 57 ps at tt, but ss went to 351.5 ps, its fall edge to 90 ps, and ff
   duty to -0.69 %. Cause: the slower fall of D and the faster C traded tt edge
   match for the ss and ff figures. Fix: kept D 0.6/1.5 (release 1).
3. **Release 1's spine end was sized into a 5 fF stand-in for the detector.**
   The detector's fb input is its phase splitter's always-on transmission gate,
   the trim mux and what follows: 12.7-16.7 fF at 100 MHz at tt in the 22:41
   netlist (AC run on a copy), 17.2-22.6 fF in the 23:03 one (the gate became
   2/4 um at 22:55). Release 1's spine into the 22:41 detector: 154.7 ps rise,
   133.1 ps fall at tt (design-time run, 22:44), against 58 / 49 into 5 fF. Fix: the
   bench loads the spine end with the detector itself; the end stage was
   redesigned into that load.
4. **Plain inverter end stage into the detector** (D 6/2.4 nf=2, runs at 23:04):
   rise 54.6 / 68.1 / 44.4 ps, fall 41.1 / 59.5 / 29.8 ps (tt / ss / ff). Cause:
   the NMOS pull-down spreads 2.0 between ss and ff; no sizing places that
   inside 45-75 ps. Fix: the edge set by a poly resistor (above).
5. **res_xhigh_po tried in place of res_high_po** (its model has tc1 = -2.5e-3/K,
   which would have cancelled the ss corner): ngspice drops that coefficient,
   because the body resistor is a voltage-dependent expression (2965 / 3385 /
   2520 ohm at tt / ss / ff for L = 2, w = 1.41: the sheet resistance alone),
   and at ff with the detector load (w = 2.85, L = 1.3) the operating point
   came out with the resistor's ends at 5.8 V and -7.8 V and the spine end never toggled. Fix:
   res_high_po, whose body is a plain model resistor.
6. **MOS gate capacitors at the spine end to dilute the detector's load**
   (N and P, 0.5/1 um each, runs before 23:04): fall spread 1.67, rise 1.55 (no
   better than without). Cause: an inversion capacitor is on over more of the
   swing at ss, where Vth at 110 C is about 0.1 V lower than at -40 C. Fix:
   removed.
7. **One resistor for both edges** (res_high_po_1p41 L = 1.2 from a D of 16/6):
   rise 56.3 / 70.7 / 44.7 ps, fall 49.5 / 64.7 / 38.5 ps: the fall spreads
   1.68 and cannot be centred in the band. Fix: RP and RN apart, the fall with
   the longer resistor and a larger NMOS (spread 1.62).
8. **Duty after enlarging MND to 8 um** (C at 12/4.6): the spine's rise came
   9 ps later than its fall at tt (chain duty -0.74 % tt, -0.84 % ss). Cause: the
   larger D gate slowed c's fall into MPD. Fix: MNC 4.6 -> 6 um (+0.02 % tt).
