# detector — notes

Sampling phase detector of the Harnix DLL: `xschem/detector.sch` (top),
`xschem/detector_sa.sch/.sym` (StrongARM with NAND latch, used twice), the
`rx` cell as the sampler-clock replica. Benches: `benches/blocks/detector_skew.sp`
(V_hold against skew, K, path offset, power), `detector_period.sp` (sign over the
whole period), `detector_trim.sp` (trim mode against normal mode, both
polarities, SA1 flip by successive approximation on vth).

## Topology

```
ref_rx -> polarity TG mux -> IR1 IR2 IR3 IR5 IR6 IR4 = rx4 --.
                                                             CHG (NAND) -> MP (PMOS, at VDD) -> RR -> hold -- C_hold (MIM)
fb | ref_in | ~ref_in -> trim TG mux -> IS1 IS2 -> rx -> IQ -> replica ramp (MQP, RQ, CQ) -> IG1 = gn -'     |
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
- Sampler-clock path: trim mux of three equal transmission gates (fb; ref_in;
  ~ref_in), two inverters, the rx replica, then a replica ramp (same
  res_high_po / MIM construction, R.C about 0.65 of the ramp) and a threshold
  inverter. The replica makes the sampler delay follow the ramp's time to
  VDD/2 over corners; IR1..IR6 in the ramp path stand for the sampler path's
  gates. The ramp's polarity mux uses the same TG legs.
- SA1/SA2: StrongARM (lvt input pair W=3 L=0.35, tail W=2, latch 1/1, four
  precharge PMOS), clocked two inverters after gp; NAND SR latch and an output
  inverter hold `sign` through the precharge. sign = 1 when V_hold > vth.
- vth and vmon each get a 54 fF MIM against kickback (C_hold, shared by two
  SAs, is about twice that).

## Key sizes (reason beside each device in the schematic)

| device | size | why |
|---|---|---|
| RR | res_high_po_0p69 L=2.9 (1.9 kohm) | K 4.3-4.6 mV/ps at VDD/2, tt |
| MP | pfet W=12 | Ron about 450 ohm, 1/5 of the ramp R |
| CH | MIM 6.5 x 6.5 (89 fF) | hold node about 110 fF with SA gates, MN, wire |
| MN | nfet W=4 | reset time constant about 30 ps |
| RQ, CQ, MQP | 0p69 L=14.1 (7.2 kohm), MIM 2.6 x 2.6 (17.5 fF), pfet W=3 | replica: zero path offset at tt |
| SA M1/M2 | nfet_01v8_lvt W=3 L=0.35 | speed at ss (see failures); offset |
| TG legs | 0.42 / 0.84 | equal legs, minimum |

Device count (netlist `build/sch/detector.spice`): 78 kit devices in the top
(incl. 4 MIM, 2 res_high_po), 21 per SA (x2), rx replica 4 (rx as of this
run): 124 kit devices, plus 10 wire capacitors.

## Measured (schematic, block benches)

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
- `detector_trim.sp` (tt, 800 MHz; trim_err corrected for a units slip in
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

## K over corners (open)

The ramp is RR (res_high_po) into a MIM. The kit moves both the same way: R
+15 % / -14 %, MIM +14 % / -13 % (ss / ff), so R.C is +31 % / -25 %, and VDD
adds -5 % / +5 %; MP's share adds a little. K measures 3.27 (ss), 4.48 (tt),
6.26 (ff): -27 % / +40 % around tt, not the +-25 % of the architecture. With a
MIM C_hold and a res_high_po current this spread is the kit's. K >= 3 holds at
ss; at ff K exceeds 6, which shrinks the trim range to +-300 mV / 6.7 =
+-48 ps (path offset here is within +-12 ps). A ramp current from a
bandgap-like reference would be needed for +-25 %.

## Open

- Power has no margin at tt (0.795 of 0.8 mW).
- K spread over corners (above).
- SA offset sigma from 10 instances only (10.3 mV); 30 samples would firm it up.
- **pol = 1 (falling trim) is not usable yet.** The ~ref_in leg has one gate
  (NRF, an inversion) that the fb leg has not, and inversion parity forbids an
  equal gate in the fb leg: the falling trim sees the path 42 ps later than a
  falling lock does, which would bias the monitor's rising-to-falling distance
  (T/2) by about 7 % at 800 MHz. Also the SA1 flip in falling trim sits 60 mV
  under V_hold (cause not found). Proposed fix: one phase splitter (an
  inverter and a transmission gate of equal delay) for each mux leg, the fb leg
  taking its non-inverted output, so the legs differ only by the splitter's
  skew; the pol = 1 ramp path is about 30 ps longer than pol = 0, within the
  trim range.
- The rx replica follows `xschem/rx.sch` as it is now (two inverters); the
  path offset and K were measured with it. A change of rx changes both paths
  alike, but its load differs (the chip's ref_rx net vs IQ).
