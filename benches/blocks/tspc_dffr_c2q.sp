tspc_dffr: clock-to-q, q disturbance on unchanged data, power, 800 MHz clock
* cells: tspc_dffr
* Clock 800 MHz, 60 ps 10-90 % edges; d = 1 1 0 0 (repeat), changing half a period
* before the sampling edge. q loaded by 5 fF (a flop input and wiring). Figures
* at edges 5 (q rises), 6 (q stays 1), 7 (q falls), 8 (q stays 0); power over
* edges 4..11 (two whole data patterns); clk input charge over one rising edge.
.param tck=1.25n
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {tck} 75p 75p {tck/2-75p} {tck})
Vd d 0 pulse(0 {vdd} {1.5*tck} 75p 75p {2*tck-75p} {4*tck})
Vclr clr 0 0
X1 d clk clr q vdd 0 tspc_dffr
Cl q 0 5f
.option method=trap
.tran 2p {13*tck}
.control
run
let vs = v(vdd)[0]
meas tran c2q_rise trig v(clk) val=0.9 rise=6 targ v(q) val=0.9 rise=1 td=7.4n
meas tran c2q_fall trig v(clk) val=0.9 rise=8 targ v(q) val=0.9 fall=1 td=9.4n
meas tran q1_min min v(q) from=8.7n to=9.45n
meas tran q0_max max v(q) from=11.2n to=11.95n
meas tran i_avg avg i(Vdd) from=5.0375n to=15.0375n
meas tran q_clk integ i(Vclk) from=10n to=10.3n
let c2q_rise_ps = c2q_rise*1e12
let c2q_fall_ps = c2q_fall*1e12
let q1_dip_mv = (vs - q1_min)*1e3
let q0_bump_mv = q0_max*1e3
let p_uw = -i_avg*vs*1e6
let c_clk_ff = -q_clk/vs*1e15
foreach v c2q_rise_ps c2q_fall_ps q1_dip_mv q0_bump_mv p_uw c_clk_ff
  print $v
end
.endc
.end
