clkinv: delay, edges, input capacitance and power driving 40 flop clocks
* cells: clkinv
* in: 100 MHz square (one code-register load per 800 MHz update) with 100 ps
* 10-90 % edges (a flop output); out loaded by 280 fF = 40 x 5.5 fF measured
* flop clock inputs (tspc_dffr_c2q) + 60 fF of clock wiring. Figures from the
* second period; power over two whole periods.
.param tck=10n
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} {tck} 125p 125p {tck/2-125p} {tck})
X1 in out vdd 0 clkinv
Cl out 0 280f
.option method=trap
.tran 2p {4*tck} 0 5p
.control
run
let vs = v(vdd)[0]
meas tran tpd_hl trig v(in) val=0.9 rise=2 targ v(out) val=0.9 fall=2
meas tran tpd_lh trig v(in) val=0.9 fall=2 targ v(out) val=0.9 rise=2
meas tran tf trig v(out) val=1.62 fall=2 targ v(out) val=0.18 fall=2
meas tran tr trig v(out) val=0.18 rise=2 targ v(out) val=1.62 rise=2
meas tran i_avg avg i(Vdd) from=10n to=30n
meas tran q_in integ i(Vin) from=19.95n to=20.4n
let tpd_hl_ps = tpd_hl*1e12
let tpd_lh_ps = tpd_lh*1e12
let fall_ps = tf*1e12
let rise_ps = tr*1e12
let p_uw = -i_avg*vs*1e6
let c_in_ff = -q_in/vs*1e15
foreach v tpd_hl_ps tpd_lh_ps fall_ps rise_ps p_uw c_in_ff
  print $v
end
.endc
.end
