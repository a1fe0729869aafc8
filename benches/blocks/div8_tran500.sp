div8: frequency, duty, reset and power with a 500 MHz input
* cells: div8
* in: 0 to vdd square, 60 ps 10-90 % edges (75 ps 0-100 %). rst = 1 for the
* first 8 input periods (in toggling), released mid-way through a low phase;
* then 4 output periods; rst again at 35 periods, out high (out_rst2 = out
* from one input period after that to the end). out loaded by 20 fF (the logic's
* clock pin and wiring). Period and duty from out edges 3..4, power over out
* rising edges 2..4 (16 input periods); start = first in rising edge after
* release to the first out rise; c_in = charge drawn from in over its 20th rising
* edge (250 ps) / vdd.
.param tck=2n
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} {tck} 75p 75p {tck/2-75p} {tck})
Vrst rst 0 pwl(0 {vdd} {8.75*tck} {vdd} {8.75*tck+75p} 0 {35*tck} 0 {35*tck+75p} {vdd})
X1 in rst out phase5 vdd 0 div8
Cl out 0 20f
.option method=trap
.tran {tck/100} {48*tck}
.control
run
let vs = v(vdd)[0]
meas tran out_max_rst max v(out) from=0.5n to=10.9n
meas tran t_r1 when v(out)=0.9 rise=1
meas tran t_r2 when v(out)=0.9 rise=2
meas tran t_r3 when v(out)=0.9 rise=3
meas tran t_r4 when v(out)=0.9 rise=4
meas tran t_f3 when v(out)=0.9 fall=3
meas tran t_in_first when v(in)=0.9 rise=9
meas tran i_avg avg i(Vdd) from=t_r2 to=t_r4
meas tran t_in9 when v(in)=0.05 rise=20
meas tran q_in integ i(Vin) from=t_in9 to='t_in9+250p'
let period_ns = (t_r4 - t_r3)*1e9
let duty_pct = (t_f3 - t_r3)/(t_r4 - t_r3)*100
let out_rst_mv = out_max_rst*1e3
meas tran t_rst2 when v(rst)=0.9 rise=1
let t_a = t_rst2 + (t_r4 - t_r3)/8
let t_end = time[length(time)-1]
meas tran out_max_rst2 max v(out) from=t_a to=t_end
let out_rst2_mv = out_max_rst2*1e3
let start_ps = (t_r1 - t_in_first)*1e12
let c_in_ff = -q_in/vs*1e15
let p_uw = -i_avg*vs*1e6
foreach v period_ns duty_pct out_rst_mv out_rst2_mv start_ps p_uw c_in_ff
  print $v
end
.endc
.end
