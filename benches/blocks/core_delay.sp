* core_delay: ref_in -> spine_end delay of the real harnix_core with the codes held
* cells: rx coarse_line tapdec fine_line outbuf spine detector_front detector_core dac8 tspc_dff tspc_dffr tspc_dff_pl tspc_dff_tl clkinv clkinv_buf clkinv_en clkinv_pulse clkinv_tl clkinv_drv div8
* The whole core as the lock bench instantiates it, the logic replaced by
* sources: td/fd held at tap {tap}, fine {fine} (default 10, 5: the tt 500 MHz
* preset of the CI test run of 7cd6485), loaded by the code register (preset
* for 4.3 periods, rst released at 2.3 periods, strobe high for the first
* half of every 8-period update from 5.5 periods), trim = pol = 0, DAC codes
* 128, ref_in from the board's driver (spice/refdrv.sp). Figure: ref_in
* rising at the port -> spine_end rising at VDD/2, mean over the last 3
* periods, as delay modulo T (delay_ps) and as skew from the nearest ref_in
* edge (skew_ps, the lock bench's skew). Probe comparison: doc/notes/probe.md;
* the substitution driver is benches/blocks/core_delay.tcl.
.include ../../../../spice/harnix_codereg.sp
.include ../../../../spice/harnix_path.sp
.include ../../../../spice/harnix_core.sp
.include ../../../../spice/detector.sp
.include ../../../../spice/refdrv.sp
.param fref=500e6 tap=10 fine=5 per=16
.param T='1/fref'
* tap and fine bits (0 or vdd)
.param t0='vdd*(floor(tap/1)-2*floor(tap/2))'  t1='vdd*(floor(tap/2)-2*floor(tap/4))'
.param t2='vdd*(floor(tap/4)-2*floor(tap/8))'  t3='vdd*(floor(tap/8)-2*floor(tap/16))'
.param t4='vdd*(floor(tap/16)-2*floor(tap/32))'
.param f0='vdd*(floor(fine/1)-2*floor(fine/2))'  f1='vdd*(floor(fine/2)-2*floor(fine/4))'
.param f2='vdd*(floor(fine/4)-2*floor(fine/8))'  f3='vdd*(floor(fine/8)-2*floor(fine/16))'
.param f4='vdd*(floor(fine/16)-2*floor(fine/32))' f5='vdd*(floor(fine/32)-2*floor(fine/64))'
Vdd vdd 0 {vdd}
* reference driver, crossing mid-supply at T/2 + 37.5 ps at tt
Xref ref_in refdrv period={T} vsup={vdd} cross={T/2+37.5p}
Vrst rst 0 pwl(0 {vdd} {2.3*T} {vdd} {2.3*T+50p} 0)
Vpre pre 0 pwl(0 {vdd} {4.3*T} {vdd} {4.3*T+50p} 0)
Vstb strobe 0 pulse(0 {vdd} {5.5*T} 20p 20p {4*T-20p} {8*T})
Vtd0 td0 0 {t0}
Vtd1 td1 0 {t1}
Vtd2 td2 0 {t2}
Vtd3 td3 0 {t3}
Vtd4 td4 0 {t4}
Vfd0 fd0 0 {f0}
Vfd1 fd1 0 {f1}
Vfd2 fd2 0 {f2}
Vfd3 fd3 0 {f3}
Vfd4 fd4 0 {f4}
Vfd5 fd5 0 {f5}
Vtrim trim 0 0
Vpol pol 0 0
* DAC codes 128 (bit 7 high)
Vtc7 tc7 0 {vdd}
Vtc6 tc6 0 0
Vtc5 tc5 0 0
Vtc4 tc4 0 0
Vtc3 tc3 0 0
Vtc2 tc2 0 0
Vtc1 tc1 0 0
Vtc0 tc0 0 0
Vmc7 mc7 0 {vdd}
Vmc6 mc6 0 0
Vmc5 mc5 0 0
Vmc4 mc4 0 0
Vmc3 mc3 0 0
Vmc2 mc2 0 0
Vmc1 mc1 0 0
Vmc0 mc0 0 0
Xcore ref_in clk_out spine_end clk_lgc sign_q mon_sign_q alive td4 td3 td2 td1 td0
+ fd5 fd4 fd3 fd2 fd1 fd0 strobe pre trim pol tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0
+ mc7 mc6 mc5 mc4 mc3 mc2 mc1 mc0 rst vdd 0 harnix_core
* as the lock bench: trap, trtol=1, KLU, T/50
.option method=trap trtol=1 klu
.tran {T/50} {(per+0.5)*T} 0 {T/50}
* three edges from per-4 periods on: the ref edge after each window start and
* the first spine edge after it (the delay, modulo T; a skew past the edge
* reads as a delay just above 0 and is wrapped below). Measured in the
* control block (a .meas result is not a vector there).
.csparam tper={T}
.csparam vh={vdd/2}
.csparam ta1={(per-4)*T}
.csparam tb1={(per-3.5)*T+40p}
.csparam ta2={(per-3)*T}
.csparam tb2={(per-2.5)*T+40p}
.csparam ta3={(per-2)*T}
.csparam tb3={(per-1.5)*T+40p}
.control
run
meas tran d1 trig v(ref_in) val=$&vh rise=1 td=$&ta1 targ v(spine_end) val=$&vh rise=1 td=$&tb1
meas tran d2 trig v(ref_in) val=$&vh rise=1 td=$&ta2 targ v(spine_end) val=$&vh rise=1 td=$&tb2
meas tran d3 trig v(ref_in) val=$&vh rise=1 td=$&ta3 targ v(spine_end) val=$&vh rise=1 td=$&tb3
let d = (d1 + d2 + d3) / 3
let sk = d
if d > tper / 2
  let sk = d - tper
end
let delay_ps = d * 1e12
let skew_ps = sk * 1e12
echo delay_ps = $&delay_ps
echo skew_ps = $&skew_ps
.endc
.end
