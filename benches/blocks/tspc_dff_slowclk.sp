tspc_dff: clock-to-q and q disturbance with a slow clock (300 ps 10-90 % edges, 400 MHz)
* cells: tspc_dff
* The code register is clocked by clkinv (edges up to 230 ps at ss into 280 fF):
* the same figures as tspc_dff_c2q.sp with 375 ps 0-100 % clock edges; d = 1 1 0 0,
* edges 5 (q rises), 6 (q stays 1), 7 (q falls), 8 (q stays 0).
.param tck=2.5n
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {tck} 375p 375p {tck/2-375p} {tck})
Vd d 0 pulse(0 {vdd} {1.5*tck} 75p 75p {2*tck-75p} {4*tck})
Vpre pre 0 0
X1 d clk pre q vdd 0 tspc_dff
Cl q 0 5f
.option method=trap
.tran 2p {13*tck} 0 10p
.control
run
let vs = v(vdd)[0]
meas tran c2q_rise trig v(clk) val=0.9 rise=6 targ v(q) val=0.9 rise=1 td=14.8n
meas tran c2q_fall trig v(clk) val=0.9 rise=8 targ v(q) val=0.9 fall=1 td=19.8n
meas tran q1_min min v(q) from=17.4n to=19.5n
meas tran q0_max max v(q) from=22.4n to=24.5n
meas tran i_avg avg i(Vdd) from=10.1875n to=30.1875n
meas tran q_clk integ i(Vclk) from=20n to=20.6n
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
