* detector_beh: behavioural sampling detector (bench aid). A ramp of 4.5 mV/ps
* from the received reference's rising edge (reset while it is low); the hold
* node tracks it while the delayed fb is low and holds at its rising edge; the
* signs are latched comparisons made while fb is high. trim/pol are obeyed.
.subckt detector ref_rx ref_in fb trim pol vth vmon sign mon_sign vdd vss
Bsrc src vss V = v(trim,vss) > v(vdd,vss)/2 ? (v(pol,vss) > v(vdd,vss)/2 ? v(vdd,vss)-v(ref_in,vss) : v(ref_in,vss)) : v(fb,vss)
Xrep src srcd vdd vss rx
Xdly srcd sclk vdd vss bdel td=200p
Bedge e vss V = v(pol,vss) > v(vdd,vss)/2 ? v(vdd,vss)-v(ref_rx,vss) : v(ref_rx,vss)
Cr r vss 1
Rr r vss 1e15
Br vss r I = v(e,vss) > v(vdd,vss)/2 ? (v(r,vss) < v(vdd,vss) ? 4.5e9 : 0) : -v(r,vss)/20p
Ch h vss 1
Rh h vss 1e15
Bh vss h I = v(sclk,vss) < v(vdd,vss)/2 ? (v(r,vss) - v(h,vss))/20p : 0
Xcd sclk cclk vdd vss bdel td=80p
Cs sign vss 1
Rs sign vss 1e15
Bs vss sign I = v(cclk,vss) > v(vdd,vss)/2 ? ((v(h,vss) > v(vth,vss) ? v(vdd,vss) : 0) - v(sign,vss))/20p : 0
Cm mon_sign vss 1
Rm mon_sign vss 1e15
Bm vss mon_sign I = v(cclk,vss) > v(vdd,vss)/2 ? ((v(h,vss) > v(vmon,vss) ? v(vdd,vss) : 0) - v(mon_sign,vss))/20p : 0
.ends detector
