coarse_line: supply power at 800 MHz, tap 10 selected (near lock at tt)
* cells: coarse_line
* Only the broadcast driver, the entry gates' inputs and the stages from the
* entry to out toggle. Four periods to fill the line (tap 10 is about 1.4 ns at
* tt, 1.8 ns at ss), then the mean supply power over the next 8 periods.
.param tper=1.25n
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} {tper/2} 75p 75p {tper/2-75p} {tper})
Vs10 s10 0 {vdd}
X1 in 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 s10 0 0 0 0 0 0 0 0 0 0 out vdd 0 coarse_line
* out drives the fine line's input inverter (3/6 um, about 14 fF); 3 fF more
* for the route to it and margin (release 1 also clocked the register here)
Cl out 0 17f
.option method=trap
.tran 10p {12*tper}
.control
run
let ivdd = -1
meas tran ivdd avg i(vdd) from=5e-9 to=15e-9
let power_mw = -ivdd * v(vdd)[0] * 1e3
print power_mw
.endc
.end
