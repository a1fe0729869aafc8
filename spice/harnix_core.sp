* harnix_core: the analog top of the Harnix deskew DLL (hand-written level
* above the leaf cells). Receiver; the clock path with its code register
* (harnix_path: coarse line and tap decoder, fine line, output buffer into the
* converter's spine driver and the spine replica, strobe retiming, alive);
* sampling detector with its two threshold DACs; the sign retiming and the
* divide-by-8 that clocks the logic.
*
* Ports
*   ref_in        reference clock input (500-800 MHz)
*   clk_out       output buffer's output: the converter's spine driver input
*   spine_end     the spine replica's output (the edge the loop aligns)
*   clk_lgc       logic clock, ref/8
*   sign_q        detector sign retimed once an update (1 = late)
*   mon_sign_q    monitor comparator's sign, retimed with it
*   alive         the line's output divided by 16, for the logic's watchdog
*   td4..0        tap code from the logic (binary; decoded beside the line)
*   fd5..0        fine code from the logic
*   strobe        the logic's load request (high for the first half of an
*                 update, with the new codes)
*   pre           asynchronous preset of the code register: tap 1, fine 32
*   trim pol      detector mode: trim = 1 feeds ref_in to the sampler clock path
*   tc7..0 mc7..0 trim and monitor DAC codes
*   rst           reset of div8, the retiming flops and the alive divider
* Update timing of the code register: spice/harnix_path.sp.
.subckt harnix_core ref_in clk_out spine_end clk_lgc sign_q mon_sign_q alive
+ td4 td3 td2 td1 td0 fd5 fd4 fd3 fd2 fd1 fd0 strobe pre trim pol
+ tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0 mc7 mc6 mc5 mc4 mc3 mc2 mc1 mc0 rst vdd vss

* --- receiver, and the clock path with its code register ---
Xrx ref_in ref_rx vdd vss rx
Xpath ref_rx clk_out spine_end alive td4 td3 td2 td1 td0 fd5 fd4 fd3 fd2 fd1 fd0
+ strobe pre rst vdd vss harnix_path

* --- detector (spice/detector.sp, which a deck includes after the cells)
* and its threshold DACs ---
Xdet ref_rx ref_in spine_end trim pol vth vmon sign mon_sign vdd vss detector
Xdt tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0 vth vdd vss dac8
Xdm mc7 mc6 mc5 mc4 mc3 mc2 mc1 mc0 vmon vdd vss dac8

* --- sign retiming, once an update ---
* Retime both signs only on the receiver's falling edge in div8's phase5,
* 5.5 periods after the rising edge that raises clk_lgc. That edge reads the
* decision on the second spine-end edge through the codes loaded in this
* update (the first can sit off its settled delay, design review RV3), and
* sign_q changes only 5.2-5.5 T after a clk_lgc edge, 2.5-2.8 T before the
* next, which leaves room for the routed logic's clock insertion delay
* (design review RV34). Retimed every period, sign_q moved 0.36 T after the
* edge at ss, 800 MHz.
* clkinv_en: phase5 changes one gate after div8's first stage, while ref_rx
* is high, so the gated clock cannot glitch; 2.2 fF on ref_rx, where the
* clkinv it replaces put 2.4
Xsg ref_rx phase5 sclk vdd vss clkinv_en
Xsq sign sclk rst sign_q vdd vss tspc_dffr
Xmq mon_sign sclk rst mon_sign_q vdd vss tspc_dffr
* wire from the drawn core to each retiming flop (estimate)
Cws sign vss '2e-15*wire'
Cwm mon_sign vss '2e-15*wire'

* --- logic clock: ref/8 from the receiver, never from the line (DR3), and
* the retiming's phase ---
Xd8 ref_rx rst clk_lgc phase5 vdd vss div8
.ends harnix_core
