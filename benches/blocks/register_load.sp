register_load: the code register's two loads against their windows, fine-bit skew
* cells: tspc_dff tspc_dffr tspc_dff_pl tspc_dff_tl clkinv_buf clkinv_drv clkinv_en clkinv_pulse clkinv_tl tapdec
* The code register (spice/harnix_codereg.sp) alone, 800 MHz. ref_rx and fout
* are ideal 60 ps squares, fout rising 0.45 ns before each ref_rx falling edge
* (the phase at lock, where the path is whole periods and rx + outbuf + spine
* is 0.33-0.57 ns). The logic's codes and strobe change 5.3 ns, 15.3 ns and
* 25.3 ns (one update = 8 T apart; strobe high for 4 T):
*   preset (tap 1, fine 32) -> (21, 63) -> (10, 0) -> (21, 63)
* so every bit of both codes changes at the second and third loads. The tap
* and staging registers load at ref_rx's falling edges at 17.5 / 27.5 ns, the
* fine register at fout's next rising edge (18.3 / 28.3 ns).
* Loads: the tap bits and their complements drive the tap decoder itself
* (tapdec), each of its selects 3 fF (an entry gate's select input, as in
* benches/blocks/tapdec_settle.sp); each fine bit 9.7 fF (the fine line's bit
* input, I1 + I3 since release 2 part 5: 9.7 fF at ss in
* benches/blocks/fine_line_load.sp; 3 fF until then).
* fclk = fout rising to the fine register's pulse (xr.fp) rising; pulse_width
* its width at VDD/2.
* Figures (ps): tap_load = ref_rx falling -> last tap bit (t or tn) at VDD/2;
* sel = ref_rx falling -> the later of the new select rising and the old one
* falling through VDD/2 (the tap window: T/2 = 625 ps at 800 MHz, from which
* the carry bench's tap margin also takes the receiver's rise and the line);
* fine_load = fout rising -> last fine bit at VDD/2; fine_skew = last - first
* fine bit; early_* = a fine bit at its old level 40 ps before the fine edge
* (1 = held: the fine code waits for the fine edge); preset_tap = the tap
* code during the preset (1), preset_tn_ok = 1 when every complement is the
* inverse of its bit.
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
+ t4 t3 t2 t1 t0 tn4 tn3 tn2 tn1 tn0 f5 f4 f3 f2 f1 f0 vdd 0 harnix_codereg
Xdec t4 t3 t2 t1 t0 tn4 tn3 tn2 tn1 tn0 s31 s30 s29 s28 s27 s26 s25 s24 s23 s22 s21 s20 s19 s18 s17 s16 s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 vdd 0 tapdec
Cs0 s0 0 3f
Cs1 s1 0 3f
Cs2 s2 0 3f
Cs3 s3 0 3f
Cs4 s4 0 3f
Cs5 s5 0 3f
Cs6 s6 0 3f
Cs7 s7 0 3f
Cs8 s8 0 3f
Cs9 s9 0 3f
Cs10 s10 0 3f
Cs11 s11 0 3f
Cs12 s12 0 3f
Cs13 s13 0 3f
Cs14 s14 0 3f
Cs15 s15 0 3f
Cs16 s16 0 3f
Cs17 s17 0 3f
Cs18 s18 0 3f
Cs19 s19 0 3f
Cs20 s20 0 3f
Cs21 s21 0 3f
Cs22 s22 0 3f
Cs23 s23 0 3f
Cs24 s24 0 3f
Cs25 s25 0 3f
Cs26 s26 0 3f
Cs27 s27 0 3f
Cs28 s28 0 3f
Cs29 s29 0 3f
Cs30 s30 0 3f
Cs31 s31 0 3f
Cf0 f0 0 9.7f
Cf1 f1 0 9.7f
Cf2 f2 0 9.7f
Cf3 f3 0 9.7f
Cf4 f4 0 9.7f
Cf5 f5 0 9.7f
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
meas tran tn0_u2 trig v(ref_rx) val=$&h fall=1 td=17.3n targ v(tn0) val=$&h cross=1 td=17.3n
meas tran tn1_u2 trig v(ref_rx) val=$&h fall=1 td=17.3n targ v(tn1) val=$&h cross=1 td=17.3n
meas tran tn2_u2 trig v(ref_rx) val=$&h fall=1 td=17.3n targ v(tn2) val=$&h cross=1 td=17.3n
meas tran tn3_u2 trig v(ref_rx) val=$&h fall=1 td=17.3n targ v(tn3) val=$&h cross=1 td=17.3n
meas tran tn4_u2 trig v(ref_rx) val=$&h fall=1 td=17.3n targ v(tn4) val=$&h cross=1 td=17.3n
meas tran tn0_u3 trig v(ref_rx) val=$&h fall=1 td=27.3n targ v(tn0) val=$&h cross=1 td=27.3n
meas tran tn1_u3 trig v(ref_rx) val=$&h fall=1 td=27.3n targ v(tn1) val=$&h cross=1 td=27.3n
meas tran tn2_u3 trig v(ref_rx) val=$&h fall=1 td=27.3n targ v(tn2) val=$&h cross=1 td=27.3n
meas tran tn3_u3 trig v(ref_rx) val=$&h fall=1 td=27.3n targ v(tn3) val=$&h cross=1 td=27.3n
meas tran tn4_u3 trig v(ref_rx) val=$&h fall=1 td=27.3n targ v(tn4) val=$&h cross=1 td=27.3n
* selects: u2 21 -> 10, u3 10 -> 21
meas tran sr_u2 trig v(ref_rx) val=$&h fall=1 td=17.3n targ v(s10) val=$&h rise=1 td=17.3n
meas tran sf_u2 trig v(ref_rx) val=$&h fall=1 td=17.3n targ v(s21) val=$&h fall=1 td=17.3n
meas tran sr_u3 trig v(ref_rx) val=$&h fall=1 td=27.3n targ v(s21) val=$&h rise=1 td=27.3n
meas tran sf_u3 trig v(ref_rx) val=$&h fall=1 td=27.3n targ v(s10) val=$&h fall=1 td=27.3n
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
* preset (pre high, ref_rx low, from the operating point): tap 1, and each
* complement the inverse of its bit
meas tran pt0 find v(t0) at=0.25n
meas tran pt1 find v(t1) at=0.25n
meas tran pt2 find v(t2) at=0.25n
meas tran pt3 find v(t3) at=0.25n
meas tran pt4 find v(t4) at=0.25n
meas tran pn0 find v(tn0) at=0.25n
meas tran pn1 find v(tn1) at=0.25n
meas tran pn2 find v(tn2) at=0.25n
meas tran pn3 find v(tn3) at=0.25n
meas tran pn4 find v(tn4) at=0.25n
* old levels 40 ps before the fine edge (18.26 / 28.26 ns): u2 goes 63 -> 0, u3 0 -> 63
meas tran e5_u2 find v(f5) at=18.26n
meas tran e0_u2 find v(f0) at=18.26n
meas tran e5_u3 find v(f5) at=28.26n
meas tran e0_u3 find v(f0) at=28.26n
let tap_load_ps_u2 = 1e12*max(max(max(max(tb0_u2, tb1_u2), max(tb2_u2, tb3_u2)), tb4_u2), max(max(max(tn0_u2, tn1_u2), max(tn2_u2, tn3_u2)), tn4_u2))
let tap_load_ps_u3 = 1e12*max(max(max(max(tb0_u3, tb1_u3), max(tb2_u3, tb3_u3)), tb4_u3), max(max(max(tn0_u3, tn1_u3), max(tn2_u3, tn3_u3)), tn4_u3))
let tap_first_ps_u2 = 1e12*min(min(min(min(tb0_u2, tb1_u2), min(tb2_u2, tb3_u2)), tb4_u2), min(min(min(tn0_u2, tn1_u2), min(tn2_u2, tn3_u2)), tn4_u2))
let tap_first_ps_u3 = 1e12*min(min(min(min(tb0_u3, tb1_u3), min(tb2_u3, tb3_u3)), tb4_u3), min(min(min(tn0_u3, tn1_u3), min(tn2_u3, tn3_u3)), tn4_u3))
let sel_new_ps_u2 = sr_u2*1e12
let sel_old_ps_u2 = sf_u2*1e12
let sel_new_ps_u3 = sr_u3*1e12
let sel_old_ps_u3 = sf_u3*1e12
let sel_ps = 1e12*max(max(sr_u2, sf_u2), max(sr_u3, sf_u3))
let fine_load_ps_u2 = 1e12*max(max(max(fb0_u2, fb1_u2), max(fb2_u2, fb3_u2)), max(fb4_u2, fb5_u2))
let fine_load_ps_u3 = 1e12*max(max(max(fb0_u3, fb1_u3), max(fb2_u3, fb3_u3)), max(fb4_u3, fb5_u3))
let fine_first_ps_u2 = 1e12*min(min(min(fb0_u2, fb1_u2), min(fb2_u2, fb3_u2)), min(fb4_u2, fb5_u2))
let fine_first_ps_u3 = 1e12*min(min(min(fb0_u3, fb1_u3), min(fb2_u3, fb3_u3)), min(fb4_u3, fb5_u3))
let fine_skew_ps_u2 = fine_load_ps_u2 - fine_first_ps_u2
let fine_skew_ps_u3 = fine_load_ps_u3 - fine_first_ps_u3
let preset_tap = (pt0 gt h) + 2*(pt1 gt h) + 4*(pt2 gt h) + 8*(pt3 gt h) + 16*(pt4 gt h)
let preset_tn_ok = ((pn0 gt h) ne (pt0 gt h)) * ((pn1 gt h) ne (pt1 gt h)) * ((pn2 gt h) ne (pt2 gt h)) * ((pn3 gt h) ne (pt3 gt h)) * ((pn4 gt h) ne (pt4 gt h))
let tclk_ps_u2 = tclk_u2*1e12
let tclk_ps_u3 = tclk_u3*1e12
let fclk_ps_u2 = fclk_u2*1e12
let pulse_width_ps = pw_u2*1e12
let fclk_ps_u3 = fclk_u3*1e12
let early_held_u2 = (e5_u2 gt h) * (e0_u2 gt h)
let early_held_u3 = (e5_u3 lt h) * (e0_u3 lt h)
foreach v preset_tap preset_tn_ok tclk_ps_u2 tclk_ps_u3 tap_first_ps_u2 tap_load_ps_u2 tap_first_ps_u3 tap_load_ps_u3 sel_new_ps_u2 sel_old_ps_u2 sel_new_ps_u3 sel_old_ps_u3 sel_ps fclk_ps_u2 fclk_ps_u3 fine_load_ps_u2 fine_load_ps_u3 fine_skew_ps_u2 fine_skew_ps_u3 pulse_width_ps early_held_u2 early_held_u3
  print $v
end
.endc
.end
