tspc_dffr/tspc_dff/clkinv/div8: power of the whole set at 800 MHz (budget 0.4 mW at tt)
* cells: div8 tspc_dffr tspc_dff clkinv
* in (800 MHz, 60 ps edges) clocks div8 and the three fast flops: two retime a
* strobe (here the divided clock, one rise and one fall an update) and one
* retimes a sign that flips every period (worst case). The second strobe flop
* drives clkinv, which clocks the 38-flop code register (36 tspc_dffr, 2
* tspc_dff as for tap 1 and fine 32) once an update; the code register holds a
* one-hot sel and fine = 32 (4 inputs high). Loads: 5 fF on each flop output,
* 60 fF clock wiring, 20 fF on div8 out. Each part has its own supply; power
* over two whole updates (16 in periods) after one update of settling.
.param tck=1.25n
Vin in 0 pulse(0 {vdd} {tck} 75p 75p {tck/2-75p} {tck})
Vsg sg 0 pulse(0 {vdd} {1.5*tck} 75p 75p {tck-75p} {2*tck})
Vrst rst 0 0
Vhi hi 0 {vdd}
Vdd_div vdd_div 0 {vdd}
Vdd_rt vdd_rt 0 {vdd}
Vdd_ck vdd_ck 0 {vdd}
Vdd_cr vdd_cr 0 {vdd}
Xdiv in rst lgc lgcp vdd_div 0 div8
Cl_lgc lgc 0 20f
Xs1 lgc in rst s1 vdd_rt 0 tspc_dffr
Xs2 s1 in rst s2 vdd_rt 0 tspc_dffr
Xsg sg in rst sgq vdd_rt 0 tspc_dffr
Cs1 s1 0 5f
Cs2 s2 0 5f
Csg sgq 0 5f
Xck s2 ck vdd_ck 0 clkinv
Cw_ck ck 0 60f
* code register: 34 flops hold 0, two hold 1; output loads lumped (q stays put)
Xc0 rst ck rst c0 vdd_cr 0 tspc_dffr
Xc1 rst ck rst c1 vdd_cr 0 tspc_dffr
Xc2 rst ck rst c2 vdd_cr 0 tspc_dffr
Xc3 rst ck rst c3 vdd_cr 0 tspc_dffr
Xc4 rst ck rst c4 vdd_cr 0 tspc_dffr
Xc5 rst ck rst c5 vdd_cr 0 tspc_dffr
Xc6 rst ck rst c6 vdd_cr 0 tspc_dffr
Xc7 rst ck rst c7 vdd_cr 0 tspc_dffr
Xc8 rst ck rst c8 vdd_cr 0 tspc_dffr
Xc9 rst ck rst c9 vdd_cr 0 tspc_dffr
Xc10 rst ck rst c10 vdd_cr 0 tspc_dffr
Xc11 rst ck rst c11 vdd_cr 0 tspc_dffr
Xc12 rst ck rst c12 vdd_cr 0 tspc_dffr
Xc13 rst ck rst c13 vdd_cr 0 tspc_dffr
Xc14 rst ck rst c14 vdd_cr 0 tspc_dffr
Xc15 rst ck rst c15 vdd_cr 0 tspc_dffr
Xc16 rst ck rst c16 vdd_cr 0 tspc_dffr
Xc17 rst ck rst c17 vdd_cr 0 tspc_dffr
Xc18 rst ck rst c18 vdd_cr 0 tspc_dffr
Xc19 rst ck rst c19 vdd_cr 0 tspc_dffr
Xc20 rst ck rst c20 vdd_cr 0 tspc_dffr
Xc21 rst ck rst c21 vdd_cr 0 tspc_dffr
Xc22 rst ck rst c22 vdd_cr 0 tspc_dffr
Xc23 rst ck rst c23 vdd_cr 0 tspc_dffr
Xc24 rst ck rst c24 vdd_cr 0 tspc_dffr
Xc25 rst ck rst c25 vdd_cr 0 tspc_dffr
Xc26 rst ck rst c26 vdd_cr 0 tspc_dffr
Xc27 rst ck rst c27 vdd_cr 0 tspc_dffr
Xc28 rst ck rst c28 vdd_cr 0 tspc_dffr
Xc29 rst ck rst c29 vdd_cr 0 tspc_dffr
Xc30 rst ck rst c30 vdd_cr 0 tspc_dffr
Xc31 rst ck rst c31 vdd_cr 0 tspc_dffr
Xc32 rst ck rst c32 vdd_cr 0 tspc_dffr
Xc33 rst ck rst c33 vdd_cr 0 tspc_dffr
Xc34 hi ck rst c34 vdd_cr 0 tspc_dffr
Xc35 hi ck rst c35 vdd_cr 0 tspc_dffr
Cc c0 0 {36*5f}
Xp1 hi ck rst cp1 vdd_cr 0 tspc_dff
Xp2 hi ck rst cp2 vdd_cr 0 tspc_dff
.option method=trap
.tran 5p {25*tck} 0 10p
.control
run
let vs = v(vdd_div)[0]
meas tran i_div avg i(Vdd_div) from=10.0375n to=30.0375n
meas tran i_rt avg i(Vdd_rt) from=10.0375n to=30.0375n
meas tran i_ck avg i(Vdd_ck) from=10.0375n to=30.0375n
meas tran i_cr avg i(Vdd_cr) from=10.0375n to=30.0375n
let p_div_uw = -i_div*vs*1e6
let p_retime_uw = -i_rt*vs*1e6
let p_clkinv_uw = -i_ck*vs*1e6
let p_codereg_uw = -i_cr*vs*1e6
let p_total_uw = p_div_uw + p_retime_uw + p_clkinv_uw + p_codereg_uw
foreach v p_div_uw p_retime_uw p_clkinv_uw p_codereg_uw p_total_uw
  print $v
end
.endc
.end
