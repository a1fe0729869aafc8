coarse_line: supply power at 800 MHz, tap 15 selected
* cells: coarse_line
* The whole line toggles whatever tap is selected; the tree toggles on the
* selected path only. 4 periods to fill the line (3 ns deep), then the mean
* supply power over the next 8 periods.
.param tper=1.25n
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 0.2n 75p 75p {tper/2-75p} {tper})
Vs15 s15 0 {vdd}
X1 in 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 s15 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 out vdd 0 coarse_line
* out drives the fine line's input and the code register's clock inverter
Cl out 0 10f
.option method=trap
.tran 1p {12*tper+0.2n}
.control
run
let ivdd = -1
meas tran ivdd avg i(vdd) from=4.2e-9 to=14.2e-9
let power_mw = -ivdd * v(vdd)[0] * 1e3
print power_mw
.endc
.end
