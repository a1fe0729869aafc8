* harnix_core: the analog top of the Harnix deskew DLL (hand-written level
* above the leaf cells). Receiver, coarse and fine lines, output buffer into
* the converter's spine driver and the spine replica, sampling detector with
* its two threshold DACs, the code register with its strobe retiming, the
* sign retiming and the divide-by-8 that clocks the logic.
*
* Ports
*   ref_in        reference clock input (500-800 MHz)
*   clk_out       output buffer's output: the converter's spine driver input
*   spine_end     the spine replica's output (the edge the loop aligns)
*   clk_lgc       logic clock, ref/8
*   sign_q        detector sign retimed on the receiver's falling edge (1 = late)
*   mon_sign_q    monitor comparator's sign, retimed likewise
*   seld31..0     coarse code from the logic (one-hot, two bits in a make)
*   fd5..0        fine code from the logic
*   strobe        the logic's load request (high with new codes)
*   pre           asynchronous preset of the code register: tap 1, fine 32
*   trim pol      detector mode: trim = 1 feeds ref_in to the sampler clock path
*   tc7..0 mc7..0 trim and monitor DAC codes
*   rst           reset of div8 and the retiming flops
.subckt harnix_core ref_in clk_out spine_end clk_lgc sign_q mon_sign_q
+ seld31 seld30 seld29 seld28 seld27 seld26 seld25 seld24 seld23 seld22 seld21 seld20 seld19 seld18 seld17 seld16 seld15 seld14 seld13 seld12 seld11 seld10 seld9 seld8 seld7 seld6 seld5 seld4 seld3 seld2 seld1 seld0
+ fd5 fd4 fd3 fd2 fd1 fd0
+ strobe pre trim pol
+ tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0
+ mc7 mc6 mc5 mc4 mc3 mc2 mc1 mc0
+ rst vdd vss

* --- clock path: ref_in to the spine end ---
Xrx ref_in ref_rx vdd vss rx
Xcl ref_rx sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 cout vdd vss coarse_line
Xfl cout f5 f4 f3 f2 f1 f0 fout vdd vss fine_line
Xob fout clk_out vdd vss outbuf
* The converter's spine driver input, an estimated load beside the replica.
Cconv clk_out vss '50e-15*wire'
Xsp clk_out spine_end vdd vss spine

* --- detector and its threshold DACs ---
Xdet ref_rx ref_in spine_end trim pol vth vmon sign mon_sign vdd vss detector
Xdt tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0 vth vdd vss dac8
Xdm mc7 mc6 mc5 mc4 mc3 mc2 mc1 mc0 vmon vdd vss dac8

* --- strobe retiming (DR2): two stages clocked on the coarse line output's
* rising edge; the code register loads on the second stage's rising edge,
* through two clock inverters (38 flop clocks). The load lands a fixed delay d
* after a rising edge at cout (about 0.70 ns tt, 0.89 ss, 0.58 ff, from the
* cells' notes): after that edge has left the fine line (so a rising edge never
* sees a fine code change) and, at 500 and 800 MHz, while taps k and k+1 of a
* make-before-break pair are at the same level (the tree puts cout 0.2-0.35 ns
* after the taps). A fixed d cannot do this at every frequency: the second
* review's case 2 (pending).
Xst1 strobe cout rst st1 vdd vss tspc_dffr
Xst2 st1 cout rst ld vdd vss tspc_dffr
Xldb1 ld ldb vdd vss clkinv
Xldb2 ldb ldc vdd vss clkinv

* --- code register: sel 32 one-hot, fine 6 bits; asynchronous preset (DR3).
* The fine line's bits 3 to 5 load it with 23, 45 and 90 fF (its notes): each
* is buffered by two clock inverters so that it settles within the half
* period after the load. ---
Xrs0 seld0 ldc pre sel0 vdd vss tspc_dffr
* tap 1 is the preset tap (DR3): the flop with a preset
Xrs1 seld1 ldc pre sel1 vdd vss tspc_dff
Xrs2 seld2 ldc pre sel2 vdd vss tspc_dffr
Xrs3 seld3 ldc pre sel3 vdd vss tspc_dffr
Xrs4 seld4 ldc pre sel4 vdd vss tspc_dffr
Xrs5 seld5 ldc pre sel5 vdd vss tspc_dffr
Xrs6 seld6 ldc pre sel6 vdd vss tspc_dffr
Xrs7 seld7 ldc pre sel7 vdd vss tspc_dffr
Xrs8 seld8 ldc pre sel8 vdd vss tspc_dffr
Xrs9 seld9 ldc pre sel9 vdd vss tspc_dffr
Xrs10 seld10 ldc pre sel10 vdd vss tspc_dffr
Xrs11 seld11 ldc pre sel11 vdd vss tspc_dffr
Xrs12 seld12 ldc pre sel12 vdd vss tspc_dffr
Xrs13 seld13 ldc pre sel13 vdd vss tspc_dffr
Xrs14 seld14 ldc pre sel14 vdd vss tspc_dffr
Xrs15 seld15 ldc pre sel15 vdd vss tspc_dffr
Xrs16 seld16 ldc pre sel16 vdd vss tspc_dffr
Xrs17 seld17 ldc pre sel17 vdd vss tspc_dffr
Xrs18 seld18 ldc pre sel18 vdd vss tspc_dffr
Xrs19 seld19 ldc pre sel19 vdd vss tspc_dffr
Xrs20 seld20 ldc pre sel20 vdd vss tspc_dffr
Xrs21 seld21 ldc pre sel21 vdd vss tspc_dffr
Xrs22 seld22 ldc pre sel22 vdd vss tspc_dffr
Xrs23 seld23 ldc pre sel23 vdd vss tspc_dffr
Xrs24 seld24 ldc pre sel24 vdd vss tspc_dffr
Xrs25 seld25 ldc pre sel25 vdd vss tspc_dffr
Xrs26 seld26 ldc pre sel26 vdd vss tspc_dffr
Xrs27 seld27 ldc pre sel27 vdd vss tspc_dffr
Xrs28 seld28 ldc pre sel28 vdd vss tspc_dffr
Xrs29 seld29 ldc pre sel29 vdd vss tspc_dffr
Xrs30 seld30 ldc pre sel30 vdd vss tspc_dffr
Xrs31 seld31 ldc pre sel31 vdd vss tspc_dffr
Xrf0 fd0 ldc pre f0 vdd vss tspc_dffr
Xrf1 fd1 ldc pre f1 vdd vss tspc_dffr
Xrf2 fd2 ldc pre f2 vdd vss tspc_dffr
Xrf3 fd3 ldc pre fq3 vdd vss tspc_dffr
Xfb3a fq3 fb3 vdd vss clkinv
Xfb3b fb3 f3 vdd vss clkinv
Xrf4 fd4 ldc pre fq4 vdd vss tspc_dffr
Xfb4a fq4 fb4 vdd vss clkinv
Xfb4b fb4 f4 vdd vss clkinv
* fine 32 is the preset code (DR3): bit 5 has the flop with a preset
Xrf5 fd5 ldc pre fq5 vdd vss tspc_dff
Xfb5a fq5 fb5 vdd vss clkinv
Xfb5b fb5 f5 vdd vss clkinv

* --- sign retiming on the receiver's falling edge, half a period before the
* logic's clock edge (which follows a rising edge through div8) ---
Xrxi ref_rx ref_rxb vdd vss clkinv
Xsq sign ref_rxb rst sign_q vdd vss tspc_dffr
Xmq mon_sign ref_rxb rst mon_sign_q vdd vss tspc_dffr

* --- logic clock: ref/8 from the receiver, never from the line (DR3) ---
Xd8 ref_rx rst clk_lgc vdd vss div8
.ends harnix_core
