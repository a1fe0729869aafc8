* harnix_codereg: the code register of the Harnix line with its strobe
* retiming and its two load clocks (hand-written level
* above the leaf cells; instantiated by harnix_path).
*
* Ports
*   ref_rx        the receiver's output (the coarse line's input)
*   fout          the fine line's output (inverting: rises when a falling
*                 clock edge leaves the fine line)
*   td4..td0      tap code from the logic (binary, 0..31)
*   fd5..fd0      fine code from the logic
*   strobe        the logic's load request (high for the first half of each
*                 update, with the new codes)
*   pre           asynchronous preset: tap 1, fine 32
*   rst           reset of the strobe retiming
*   t4..t0        tap code to the tap decoder beside the coarse line
*   tn4..tn0      its complement (tn = !t), to the same decoder: the decoder
*                 has no input inverters (two gate levels from either polarity)
*   f5..f0        fine code to the fine line
*
* Update timing (architecture, "Update timing"; design review RV9, RV12,
* cases 1 and 2). An edge sees one code pair, its own: the edges through the
* line are ... R(n) F(n) R(n+1) F(n+1) ..., and a load from update u to u+1
* gives F(n) and every edge before it (old tap, old fine) and R(n+1) and every
* edge after it (new tap, new fine), at every frequency:
*  1. The strobe is retimed by two flops on the receiver's rising edge (sa,
*     en): en changes only while ref_rx is high.
*  2. While ref_rx is low and en is high (four receiver low phases an
*     update; the repeats load the same codes) the tap register (5 latches
*     written by p = !ref_rx, with bit drivers, decoded to sel[31:0] by
*     tapdec beside the line) takes td, and tclk = !ref_rx & en loads the
*     fine staging register (6 flops). While ref_rx is low every entry gate
*     of the coarse line outputs 1 and no chain node depends on sel: F(n)
*     has already entered at the old tap, R(n+1) enters at the new one. The
*     decoder settles before ref_rx rises again: T/2 after its fall.
*  3. The fine register (6 pulsed latches, no preset) is opened for about
*     170 ps after every rising edge of the fine line's output, i.e. each time
*     a falling clock edge leaves the fine line, and copies the staging
*     register. The first such edge after a load is F(n) (it entered the
*     coarse line with the old tap just before the tap load), so the new fine
*     code reaches the fine line after F(n) has left it and before R(n+1),
*     which entered with the new tap, reaches it: a window of T/2 less the
*     fine line's delay (less or plus one coarse step on a carry down or up),
*     which must hold the pulse, the latch and the fine line's bit drivers.
*  The staging register changes 0.3-0.4 ns after a receiver falling edge,
*  and the fine register samples it at the line's output, which at lock
*  (path = N periods) rises rx + outbuf + spine (0.33-0.57 ns) before a
*  receiver falling edge: 0.3 ns or more of setup at 800 MHz and 0.6 ns or
*  more after the pulse opens, against a pulse of 0.14-0.22 ns, so no mixed
*  fine code is captured (DR2). All six fine bits come from identical latches
*  on one pulse into identical bit inputs of the fine line (RV4).
*
* Preset (DR3): tap 1 (the latches' set / clr inputs) and staging fine 32
* asynchronously; the fine register
* copies 32 at the line's next edge (the line runs at every fine code).
.subckt harnix_codereg ref_rx fout td4 td3 td2 td1 td0 fd5 fd4 fd3 fd2 fd1 fd0
+ strobe pre rst t4 t3 t2 t1 t0 tn4 tn3 tn2 tn1 tn0 f5 f4 f3 f2 f1 f0 vdd vss

* --- strobe retiming on the receiver's rising edge (1 above) ---
* clkinv_buf: 4.4 fF on ref_rx instead of two flop clocks (11 fF)
Xrb ref_rx rclk vdd vss clkinv_buf
Xsa strobe rclk rst sa vdd vss tspc_dffr
Xsb sa rclk rst en vdd vss tspc_dffr
* --- tap and staging clock (2 above): 2.2 fF on ref_rx, the same whatever en ---
Xtg ref_rx en tclk vdd vss clkinv_en
* the tclk net spans the 6 staging flops
Cwt tclk vss '8e-15*wire'

* --- tap register: five set-reset latches written while ref_rx is low (nmos
* stacks on p = !ref_rx) with m = en ? td : q: the tap bits move as soon as
* ref_rx falls, with no gated clock, flop or pass gate in the way (first cut:
* tclk and five flops, 568-581 ps from ref_rx falling to the last bit at ss,
* which with the decoder overran T/2 at 800 MHz). en changes 0.1-0.2 ns after
* ref_rx rises (rclk and a flop), after p has fallen (one inverter): the
* latches never see it change. td changes with the strobe, while en = 0, and
* is stable while en = 1.
* p = !ref_rx: 8.8 fF more on ref_rx, an inverter that always switches
Xtc ref_rx en tp ten vdd vss clkinv_tl
* tap 1 on preset: bit 0 set, bits 1-4 cleared (the unused preset input tied off)
Xt0 td0 en ten tp pre vss tq0 tqb0 vdd vss tspc_dff_tl
Xt1 td1 en ten tp vss pre tq1 tqb1 vdd vss tspc_dff_tl
Xt2 td2 en ten tp vss pre tq2 tqb2 vdd vss tspc_dff_tl
Xt3 td3 en ten tp vss pre tq3 tqb3 vdd vss tspc_dff_tl
Xt4 td4 en ten tp vss pre tq4 tqb4 vdd vss tspc_dff_tl
* bit drivers: one inverter from each latch node into the decoder's inputs of
* one polarity (2 NAND2 or 4 NAND3 inputs, 30-45 fF): t = !qb, tn = !q. A
* latch writes q or qb low through a stack (fast) and the other node rises
* one cross-coupled inverter later, so the decoder input that rises (the one
* that selects the new tap) follows the fast edge, and the one that falls
* (releasing the old tap) the slow one, where the decoder's own edges are
* fast (NAND2/NAND3 pull-up, NOR2 pull-down). Release 2 part 3 had a
* two-stage driver from q only and an inverter level in the decoder: every
* new select waited for the slow edge and three decoder levels.
Xtb0 tqb0 t0 vdd vss clkinv_drv
Xtb1 tqb1 t1 vdd vss clkinv_drv
Xtb2 tqb2 t2 vdd vss clkinv_drv
Xtb3 tqb3 t3 vdd vss clkinv_drv
Xtb4 tqb4 t4 vdd vss clkinv_drv
Xtn0 tq0 tn0 vdd vss clkinv_drv
Xtn1 tq1 tn1 vdd vss clkinv_drv
Xtn2 tq2 tn2 vdd vss clkinv_drv
Xtn3 tq3 tn3 vdd vss clkinv_drv
Xtn4 tq4 tn4 vdd vss clkinv_drv

* --- fine staging register: 32 on preset (bit 5 the flop with a preset) ---
Xs0 fd0 tclk pre s0 vdd vss tspc_dffr
Xs1 fd1 tclk pre s1 vdd vss tspc_dffr
Xs2 fd2 tclk pre s2 vdd vss tspc_dffr
Xs3 fd3 tclk pre s3 vdd vss tspc_dffr
Xs4 fd4 tclk pre s4 vdd vss tspc_dffr
Xs5 fd5 tclk pre s5 vdd vss tspc_dff

* --- fine register on the fine line's output (3 above): six pulsed latches
* opened by a pulse that starts when the fine line's output rises (a falling
* clock edge has left the fine line). The staging register is stable for
* 0.38 ns or more on either side of that pulse at lock, so the latches act as
* flops clocked by that edge: a clocked inverter writes each bit as soon as
* the pulse opens (a rising bit one pmos stack after pb falls, one NAND after
* fout), and a clocked minimum keeper, off during the pulse, is the only load
* besides the fine line's bit input. The carry-down window (T/2 - one coarse
* step - the fine line's delay) must hold this and the fine line's own bit
* drivers.
* clkinv_pulse: 10.8 um of gate on the fine line's output (its delay chain
* and two NANDs; register notes, part 5) ---
Xfp fout fp fpb vdd vss clkinv_pulse
* six identical latches on one pulse, no asynchronous input (RV4)
Xf0 s0 fp fpb f0 vdd vss tspc_dff_pl
Xf1 s1 fp fpb f1 vdd vss tspc_dff_pl
Xf2 s2 fp fpb f2 vdd vss tspc_dff_pl
Xf3 s3 fp fpb f3 vdd vss tspc_dff_pl
Xf4 s4 fp fpb f4 vdd vss tspc_dff_pl
Xf5 s5 fp fpb f5 vdd vss tspc_dff_pl
* equal routes from the register to the fine line's bit inputs
Cwb0 f0 vss '2e-15*wire'
Cwb1 f1 vss '2e-15*wire'
Cwb2 f2 vss '2e-15*wire'
Cwb3 f3 vss '2e-15*wire'
Cwb4 f4 vss '2e-15*wire'
Cwb5 f5 vss '2e-15*wire'

.ends harnix_codereg
