tspc_dff: asynchronous preset, and hold of q with the clock stopped 1 us high and 1 us low
* cells: tspc_dff
* Clock at 800 MHz for 4 edges, then stopped: high 5..1005 ns (q = 0 captured),
* low to 2005 ns, high to 3005 ns (q = 1 captured), low to 4005 ns; d toggles
* while the clock is stopped. Then pre pulses with clk = 1 (4010-4015 ns) and
* with clk = 0 (4070-4075 ns); q must stay 1 after each release until the next
* rising edge. q is read at fixed times (a find never fails); q load 5 fF.
Vdd vdd 0 {vdd}
Vclk clk 0 pwl(0n 0 1.25n 0 1.325n {vdd} 1.875n {vdd} 1.95n 0 2.5n 0 2.575n {vdd} 3.125n {vdd} 3.2n 0
+ 3.75n 0 3.825n {vdd} 4.375n {vdd} 4.45n 0 5n 0 5.075n {vdd} 1005n {vdd} 1005.075n 0 2005n 0 2005.075n {vdd}
+ 3005n {vdd} 3005.075n 0 4005n 0 4005.075n {vdd} 4060n {vdd} 4060.075n 0 4065n 0 4065.075n {vdd}
+ 4066n {vdd} 4066.075n 0 4105n 0 4105.075n {vdd})
* d: 0 until 5.6 ns; toggles while the clock is stopped; 1 at the 2005 ns edge, 0 at 4005, 4065, 4105 ns
Vd d 0 pwl(0n 0 5.6n 0 5.675n {vdd} 300n {vdd} 300.075n 0 600n 0 600.075n {vdd}
+ 1300n {vdd} 1300.075n 0 1600n 0 1600.075n {vdd} 2300n {vdd} 2300.075n 0 2600n 0 2600.075n {vdd}
+ 2900n {vdd} 2900.075n 0)
Vpre pre 0 pwl(0n 0 4010n 0 4010.075n {vdd} 4015n {vdd} 4015.075n 0 4070n 0 4070.075n {vdd} 4075n {vdd} 4075.075n 0)
X1 d clk pre q vdd 0 tspc_dff
Cl q 0 5f
.option method=trap
.tran 10p 4115n 0 2n
.control
run
let vs = v(vdd)[0]
* expected: 0 0 1 1 | 1 1 | 0 1 1 | 0
meas tran q_hi_stop find v(q) at=1004n
meas tran q_lo_stop find v(q) at=2004n
meas tran q_hi_stop0 find v(q) at=3004n
meas tran q_lo_stop0 find v(q) at=4004n
meas tran q_pre_hi find v(q) at=4014n
meas tran q_rel_hi find v(q) at=4058n
meas tran q_before find v(q) at=4069n
meas tran q_pre_lo find v(q) at=4074n
meas tran q_rel_lo find v(q) at=4104n
meas tran q_after find v(q) at=4114n
meas tran t_pre_hi trig v(pre) val=0.9 rise=1 targ v(q) val=0.9 rise=1 td=4009n
meas tran t_pre_lo trig v(pre) val=0.9 rise=2 targ v(q) val=0.9 rise=1 td=4069n
let ok = (q_hi_stop lt 0.1*vs) and (q_lo_stop lt 0.1*vs) and (q_hi_stop0 gt 0.9*vs) and (q_lo_stop0 gt 0.9*vs)
let ok = ok and (q_pre_hi gt 0.9*vs) and (q_rel_hi gt 0.9*vs) and (q_before lt 0.1*vs) and (q_pre_lo gt 0.9*vs)
let ok = ok and (q_rel_lo gt 0.9*vs) and (q_after lt 0.1*vs)
let t_pre_hi_ps = t_pre_hi*1e12
let t_pre_lo_ps = t_pre_lo*1e12
foreach v q_hi_stop q_lo_stop q_hi_stop0 q_lo_stop0 q_pre_hi q_rel_hi q_before q_pre_lo q_rel_lo q_after t_pre_hi_ps t_pre_lo_ps ok
  print $v
end
.endc
.end
