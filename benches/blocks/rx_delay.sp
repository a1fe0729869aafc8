* rx: delay (rise, fall) against input edge 30/60/200/300 ps, duty, slew sensitivity, power at 800 MHz
* cells: rx
* Four receivers, each on its own supply, each driven by a 0..vdd square of
* period T = 1.25 ns with 50 % duty at vdd/2; 10-90 % edge e -> 0-100 % ramp e/0.8.
* Load 20 fF x wire (coarse line input, div8, detector). Measured in cycle 4 (of 6).
.param T=1.25n td0=100p
.param r30=37.5p r60=75p r200=250p r300=375p
Vd30 vd30 0 {vdd}
Vd60 vd60 0 {vdd}
Vd200 vd200 0 {vdd}
Vd300 vd300 0 {vdd}
Vi30 in30 0 pulse(0 {vdd} {td0} {r30} {r30} {T/2-r30} {T})
Vi60 in60 0 pulse(0 {vdd} {td0} {r60} {r60} {T/2-r60} {T})
Vi200 in200 0 pulse(0 {vdd} {td0} {r200} {r200} {T/2-r200} {T})
Vi300 in300 0 pulse(0 {vdd} {td0} {r300} {r300} {T/2-r300} {T})
X30 in30 out30 vd30 0 rx
X60 in60 out60 vd60 0 rx
X200 in200 out200 vd200 0 rx
X300 in300 out300 vd300 0 rx
CL30 out30 0 {20f*wire}
CL60 out60 0 {20f*wire}
CL200 out200 0 {20f*wire}
CL300 out300 0 {20f*wire}
.option method=trap
.tran 1p {6*T}
.control
run
let vh = v(vd60)[0]/2
let v10 = v(vd60)[0]*0.1
let v90 = v(vd60)[0]*0.9
meas tran tr30  trig v(in30)  val=$&vh rise=1 td=3.75n targ v(out30)  val=$&vh rise=1 td=3.75n
meas tran tf30  trig v(in30)  val=$&vh fall=1 td=3.75n targ v(out30)  val=$&vh fall=1 td=3.75n
meas tran tr60  trig v(in60)  val=$&vh rise=1 td=3.75n targ v(out60)  val=$&vh rise=1 td=3.75n
meas tran tf60  trig v(in60)  val=$&vh fall=1 td=3.75n targ v(out60)  val=$&vh fall=1 td=3.75n
meas tran tr200 trig v(in200) val=$&vh rise=1 td=3.75n targ v(out200) val=$&vh rise=1 td=3.75n
meas tran tf200 trig v(in200) val=$&vh fall=1 td=3.75n targ v(out200) val=$&vh fall=1 td=3.75n
meas tran tr300 trig v(in300) val=$&vh rise=1 td=3.75n targ v(out300) val=$&vh rise=1 td=3.75n
meas tran tf300 trig v(in300) val=$&vh fall=1 td=3.75n targ v(out300) val=$&vh fall=1 td=3.75n
meas tran hi60  trig v(out60) val=$&vh rise=1 td=3.75n targ v(out60)  val=$&vh fall=1 td=3.75n
meas tran er60  trig v(out60) val=$&v10 rise=1 td=3.75n targ v(out60) val=$&v90 rise=1 td=3.75n
meas tran i60   avg i(Vd60) from=3.75n to=6.25n
let tr30_ps = tr30*1e12
let tf30_ps = tf30*1e12
let tr60_ps = tr60*1e12
let tf60_ps = tf60*1e12
let tr200_ps = tr200*1e12
let tf200_ps = tf200*1e12
let tr300_ps = tr300*1e12
let tf300_ps = tf300*1e12
let rx_delay_60_ps = max(tr60_ps, tf60_ps)
let rx_delay_max_ps = max(max(tr60_ps, tf60_ps), max(max(tr30_ps, tf30_ps), max(max(tr200_ps, tf200_ps), max(tr300_ps, tf300_ps))))
let rx_slew_sens_rise = (tr300 - tr30)/270e-12
let rx_slew_sens_fall = (tf300 - tf30)/270e-12
let rx_duty_pct = hi60/1.25e-9*100
let rx_duty_err_pct = abs(hi60/1.25e-9*100 - 50)

let rx_edge_ps = er60*1e12
let rx_power_mw = -i60*v(vd60)[0]*1e3
print tr30_ps tf30_ps tr60_ps tf60_ps tr200_ps tf200_ps tr300_ps tf300_ps
print rx_delay_60_ps rx_delay_max_ps rx_slew_sens_rise rx_slew_sens_fall rx_duty_pct rx_duty_err_pct rx_edge_ps rx_power_mw
.endc
.end
