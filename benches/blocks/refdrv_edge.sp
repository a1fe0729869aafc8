* refdrv_edge: the reference driver's edge and duty at ref_in under the core's input load
* cells: rx detector
.include ../../../../spice/refdrv.sp
.param T=1.25n
Vdd vdd 0 {vdd}

* reference driver into the port
Xsrc ref_in refdrv period={T} vsup={vdd} cross={T/2+37.5p}

* the core's input load: receiver, its other loads, the detector in lock mode
Xrx ref_in ref_rx vdd 0 rx
Crx ref_rx 0 43f
Vfb fb 0 pulse(0 {vdd} {T/2} 75p 75p {T/2-75p} {T})
Vtrim trim 0 0
Vpol pol 0 0
Vth vth 0 {vdd/2}
Vmon vmon 0 {vdd/2}
Xdet ref_rx ref_in fb trim pol vth vmon sign msign vdd 0 detector

.option method=trap
.tran 1p {6*T} 0 1p
.control
run
let vh = v(vdd)[0]/2
let v10 = v(vdd)[0]*0.1
let v90 = v(vdd)[0]*0.9
let tm = 3.75n
meas tran edge_rise trig v(ref_in) val=$&v10 rise=1 td=$&tm targ v(ref_in) val=$&v90 rise=1 td=$&tm
meas tran edge_fall trig v(ref_in) val=$&v90 fall=1 td=$&tm targ v(ref_in) val=$&v10 fall=1 td=$&tm
meas tran high trig v(ref_in) val=$&vh rise=1 td=$&tm targ v(ref_in) val=$&vh fall=1 td=4.5n
meas tran cross4 when v(ref_in)=$&vh rise=4
let edge_rise_ps = edge_rise*1e12
let edge_fall_ps = edge_fall*1e12
let duty_pct = 100*high/1.25n
let cross_offset_ps = (cross4 - 4.375n - 37.5p)*1e12
print edge_rise_ps edge_fall_ps duty_pct cross_offset_ps
.endc
.end
