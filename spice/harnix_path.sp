* harnix_path: the clock path of the Harnix deskew DLL with its code register
* (hand-written level above the leaf cells; used by harnix_core and by the
* carry bench). Receiver output -> coarse line (entry-selected, tap decoder
* beside it) -> fine line -> output buffer -> the converter's spine driver
* input and the spine replica.
*
* Ports
*   ref_rx        the receiver's output (the coarse line's input)
*   clk_out       output buffer's output: the converter's spine driver input
*   spine_end     the spine replica's output (the edge the loop aligns)
*   alive         the line's output divided by 16, for the logic's watchdog
*   td4..td0      tap code from the logic (binary, 0..31)
*   fd5..fd0      fine code from the logic (0 fastest)
*   strobe        the logic's load request: high for the first half of each
*                 update, with the new codes (both 0.5 ns after clk_lgc rises)
*   pre           asynchronous preset of the code register: tap 1, fine 32
*   rst           reset of the strobe retiming and of the alive divider
*
* Update timing of the code register: spice/harnix_codereg.sp.
.subckt harnix_path ref_rx clk_out spine_end alive
+ td4 td3 td2 td1 td0 fd5 fd4 fd3 fd2 fd1 fd0 strobe pre rst vdd vss

* --- clock path ---
Xcl ref_rx sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 cout vdd vss coarse_line
Xdec t4 t3 t2 t1 t0 tn4 tn3 tn2 tn1 tn0 sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 vdd vss tapdec
Xfl cout f5 f4 f3 f2 f1 f0 fout vdd vss fine_line
Xob fout clk_out vdd vss outbuf
* The converter's spine driver input, an estimated load beside the replica.
Cconv clk_out vss '50e-15*wire'
Xsp clk_out spine_end vdd vss spine

* --- the code register with its strobe retiming and alive
* (spice/harnix_codereg.sp) ---
Xreg ref_rx fout td4 td3 td2 td1 td0 fd5 fd4 fd3 fd2 fd1 fd0 strobe pre rst
+ t4 t3 t2 t1 t0 tn4 tn3 tn2 tn1 tn0 f5 f4 f3 f2 f1 f0 vdd vss harnix_codereg

* --- alive: the line's output / 16 (div8 on clk_out, a strong node, then a
* toggle). Sampled by the logic on clk_lgc (ref / 8) it changes at every
* sample while the line runs (a /2 or /8 toggle would alias to a constant at
* lock). ---
Xad clk_out rst a8 a8p vdd vss div8
Xat an a8 rst alive vdd vss tspc_dffr
Xai alive an vdd vss clkinv
.ends harnix_path
