register_load: the code register's two loads against their windows, fine-bit skew
* cells: tspc_dff tspc_dffr tspc_dff_pl tspc_dff_tl clkinv_buf clkinv_drv clkinv_en clkinv_pulse clkinv_tl
* The code register (spice/harnix_codereg.sp) alone, 800 MHz. ref_rx and fout
* are ideal 60 ps squares, fout rising 0.45 ns before each ref_rx falling edge
* (the phase at lock, where the path is whole periods and rx + outbuf + spine
* is 0.33-0.57 ns). The logic's codes and strobe change 5.3 ns, 15.3 ns and
* 25.3 ns (one update = 8 T apart; strobe high for 4 T):
*   preset (tap 1, fine 32) -> (21, 63) -> (10, 0) -> (21, 63)
* so every bit of both codes changes at the second and third loads. The tap
* and staging registers load at ref_rx's falling edges at 17.5 / 27.5 ns, the
* fine register at fout's next rising edge (18.3 / 28.3 ns).
* Loads: each tap bit 50 fF (the tap decoder's input: 6/2.5 um inverter and
* 16 um of predecoder gates, with wire), each fine bit
* 3 fF (the fine line's bit input, 2 fF, and its pin).
* fclk = fout rising to the fine register's pulse (xr.fp) rising; pulse_width
* its width at VDD/2.
* Figures (ps): tap_load = ref_rx falling -> last tap bit at VDD/2;
* fine_load = fout rising -> last fine bit at VDD/2; fine_skew = last - first
* fine bit; early_* = a fine bit at its old level 40 ps before the fine edge
* (1 = held: the fine code waits for the fine edge).
.include ../../../../spice/harnix_codereg.sp
.param tck=1.25n
Vdd vdd 0 {vdd}
Vref ref_rx 0 pulse(0 {vdd} {tck/2-37.5p} 75p 75p {tck/2-75p} {tck})
* fout rises 0.45 ns before ref_rx falls: at 0.8 ns + m T (50 %)
Vfo fout 0 pulse(0 {vdd} {0.8n-37.5p} 75p 75p {tck/2-75p} {tck})
Vpre pre 0 pwl(0 {vdd} 0.3n {vdd} 0.32n 0)
Vrst rst 0 pwl(0 {vdd} 2.8n {vdd} 2.82n 0)
Vstb strobe 0 pwl(0 0 5.3n 0 5.32n {vdd} 10.3n {vdd} 10.32n 0 15.3n 0 15.32n {vdd} 20.3n {vdd} 20.32n 0 25.3n 0 25.32n {vdd} 30.3n {vdd} 30.32n 0)
* tap 21 = 10101, 10 = 01010: td4 td2 td0 = 1 0 1 ; td3 td1 = 0 1 0
Vtd0 td0 0 pwl(0 {vdd} 15.3n {vdd} 15.32n 0 25.3n 0 25.32n {vdd})
Vtd2 td2 0 pwl(0 0 5.3n 0 5.32n {vdd} 15.3n {vdd} 15.32n 0 25.3n 0 25.32n {vdd})
Vtd4 td4 0 pwl(0 0 5.3n 0 5.32n {vdd} 15.3n {vdd} 15.32n 0 25.3n 0 25.32n {vdd})
Vtd1 td1 0 pwl(0 0 15.3n 0 15.32n {vdd} 25.3n {vdd} 25.32n 0)
Vtd3 td3 0 pwl(0 0 15.3n 0 15.32n {vdd} 25.3n {vdd} 25.32n 0)
* fine 32 -> 63 -> 0 -> 63
Vfd5 fd5 0 pwl(0 {vdd} 15.3n {vdd} 15.32n 0 25.3n 0 25.32n {vdd})
Vfd4 fd4 0 pwl(0 0 5.3n 0 5.32n {vdd} 15.3n {vdd} 15.32n 0 25.3n 0 25.32n {vdd})
Vfd3 fd3 0 pwl(0 0 5.3n 0 5.32n {vdd} 15.3n {vdd} 15.32n 0 25.3n 0 25.32n {vdd})
Vfd2 fd2 0 pwl(0 0 5.3n 0 5.32n {vdd} 15.3n {vdd} 15.32n 0 25.3n 0 25.32n {vdd})
Vfd1 fd1 0 pwl(0 0 5.3n 0 5.32n {vdd} 15.3n {vdd} 15.32n 0 25.3n 0 25.32n {vdd})
Vfd0 fd0 0 pwl(0 0 5.3n 0 5.32n {vdd} 15.3n {vdd} 15.32n 0 25.3n 0 25.32n {vdd})
Xr ref_rx fout td4 td3 td2 td1 td0 fd5 fd4 fd3 fd2 fd1 fd0 strobe pre rst
+ t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd 0 harnix_codereg
Ct0 t0 0 50f
Ct1 t1 0 50f
Ct2 t2 0 50f
Ct3 t3 0 50f
Ct4 t4 0 50f
Cf0 f0 0 3f
Cf1 f1 0 3f
Cf2 f2 0 3f
Cf3 f3 0 3f
Cf4 f4 0 3f
Cf5 f5 0 3f
.option method=trap
.tran 2p 32n 0 5p
.control
run
let h = v(vdd)[0]/2
meas tran pw_u2 trig v(xr.fp) val=$&h rise=1 td=18.1n targ v(xr.fp) val=$&h fall=1 td=18.1n
* the two checked loads: tap at 17.5 / 27.5 ns, fine at 18.3 / 28.3 ns
meas tran tclk_u2 trig v(ref_rx) val=$&h fall=1 td=17.3n targ v(xr.tclk) val=$&h rise=1 td=17.3n
meas tran fclk_u2 trig v(fout) val=$&h rise=1 td=18.1n targ v(xr.fp) val=$&h rise=1 td=18.1n
meas tran tb0_u2 trig v(ref_rx) val=$&h fall=1 td=17.3n targ v(t0) val=$&h cross=1 td=17.3n
meas tran tb1_u2 trig v(ref_rx) val=$&h fall=1 td=17.3n targ v(t1) val=$&h cross=1 td=17.3n
meas tran tb2_u2 trig v(ref_rx) val=$&h fall=1 td=17.3n targ v(t2) val=$&h cross=1 td=17.3n
meas tran tb3_u2 trig v(ref_rx) val=$&h fall=1 td=17.3n targ v(t3) val=$&h cross=1 td=17.3n
meas tran tb4_u2 trig v(ref_rx) val=$&h fall=1 td=17.3n targ v(t4) val=$&h cross=1 td=17.3n
meas tran fb0_u2 trig v(fout) val=$&h rise=1 td=18.1n targ v(f0) val=$&h cross=1 td=17.3n
meas tran fb1_u2 trig v(fout) val=$&h rise=1 td=18.1n targ v(f1) val=$&h cross=1 td=17.3n
meas tran fb2_u2 trig v(fout) val=$&h rise=1 td=18.1n targ v(f2) val=$&h cross=1 td=17.3n
meas tran fb3_u2 trig v(fout) val=$&h rise=1 td=18.1n targ v(f3) val=$&h cross=1 td=17.3n
meas tran fb4_u2 trig v(fout) val=$&h rise=1 td=18.1n targ v(f4) val=$&h cross=1 td=17.3n
meas tran fb5_u2 trig v(fout) val=$&h rise=1 td=18.1n targ v(f5) val=$&h cross=1 td=17.3n
meas tran tclk_u3 trig v(ref_rx) val=$&h fall=1 td=27.3n targ v(xr.tclk) val=$&h rise=1 td=27.3n
meas tran fclk_u3 trig v(fout) val=$&h rise=1 td=28.1n targ v(xr.fp) val=$&h rise=1 td=28.1n
meas tran tb0_u3 trig v(ref_rx) val=$&h fall=1 td=27.3n targ v(t0) val=$&h cross=1 td=27.3n
meas tran tb1_u3 trig v(ref_rx) val=$&h fall=1 td=27.3n targ v(t1) val=$&h cross=1 td=27.3n
meas tran tb2_u3 trig v(ref_rx) val=$&h fall=1 td=27.3n targ v(t2) val=$&h cross=1 td=27.3n
meas tran tb3_u3 trig v(ref_rx) val=$&h fall=1 td=27.3n targ v(t3) val=$&h cross=1 td=27.3n
meas tran tb4_u3 trig v(ref_rx) val=$&h fall=1 td=27.3n targ v(t4) val=$&h cross=1 td=27.3n
meas tran fb0_u3 trig v(fout) val=$&h rise=1 td=28.1n targ v(f0) val=$&h cross=1 td=27.3n
meas tran fb1_u3 trig v(fout) val=$&h rise=1 td=28.1n targ v(f1) val=$&h cross=1 td=27.3n
meas tran fb2_u3 trig v(fout) val=$&h rise=1 td=28.1n targ v(f2) val=$&h cross=1 td=27.3n
meas tran fb3_u3 trig v(fout) val=$&h rise=1 td=28.1n targ v(f3) val=$&h cross=1 td=27.3n
meas tran fb4_u3 trig v(fout) val=$&h rise=1 td=28.1n targ v(f4) val=$&h cross=1 td=27.3n
meas tran fb5_u3 trig v(fout) val=$&h rise=1 td=28.1n targ v(f5) val=$&h cross=1 td=27.3n
* old levels 40 ps before the fine edge (18.26 / 28.26 ns): u2 goes 63 -> 0, u3 0 -> 63
meas tran e5_u2 find v(f5) at=18.26n
meas tran e0_u2 find v(f0) at=18.26n
meas tran e5_u3 find v(f5) at=28.26n
meas tran e0_u3 find v(f0) at=28.26n
let tap_load_ps_u2 = 1e12*max(max(max(tb0_u2, tb1_u2), max(tb2_u2, tb3_u2)), tb4_u2)
let tap_load_ps_u3 = 1e12*max(max(max(tb0_u3, tb1_u3), max(tb2_u3, tb3_u3)), tb4_u3)
let fine_load_ps_u2 = 1e12*max(max(max(fb0_u2, fb1_u2), max(fb2_u2, fb3_u2)), max(fb4_u2, fb5_u2))
let fine_load_ps_u3 = 1e12*max(max(max(fb0_u3, fb1_u3), max(fb2_u3, fb3_u3)), max(fb4_u3, fb5_u3))
let fine_first_ps_u2 = 1e12*min(min(min(fb0_u2, fb1_u2), min(fb2_u2, fb3_u2)), min(fb4_u2, fb5_u2))
let fine_first_ps_u3 = 1e12*min(min(min(fb0_u3, fb1_u3), min(fb2_u3, fb3_u3)), min(fb4_u3, fb5_u3))
let fine_skew_ps_u2 = fine_load_ps_u2 - fine_first_ps_u2
let fine_skew_ps_u3 = fine_load_ps_u3 - fine_first_ps_u3
let tclk_ps_u2 = tclk_u2*1e12
let tclk_ps_u3 = tclk_u3*1e12
let fclk_ps_u2 = fclk_u2*1e12
let pulse_width_ps = pw_u2*1e12
let fclk_ps_u3 = fclk_u3*1e12
let early_held_u2 = (e5_u2 gt h) * (e0_u2 gt h)
let early_held_u3 = (e5_u3 lt h) * (e0_u3 lt h)
foreach v tclk_ps_u2 tclk_ps_u3 tap_load_ps_u2 tap_load_ps_u3 fclk_ps_u2 fclk_ps_u3 fine_load_ps_u2 fine_load_ps_u3 fine_skew_ps_u2 fine_skew_ps_u3 pulse_width_ps early_held_u2 early_held_u3
  print $v
end
.endc
.end
