logic_cosim_smoke: harnix_ctrl through d_cosim (Verilator): port order, test modes, trim, tracking
* Behavioural only: clock, reset, sign and alive from sources, harnix_cosim.so
* in one d_cosim instance (port order: rtl/harnix_cosim.v). Configuration on
* the input vector: test mode a (preset tap 5, fine 59), C = 30, test mode b
* (trim offset +5 units: +20 codes), fast (settle of 1 update); sign = 0 (early, UP)
* throughout; alive toggles once an update, halfway between clk edges, until
* 280 ns (its last toggle).
* Expected, by clk edge n after the reset release (edge 1 at 25 ns):
*   edges 1-3   the wrapper's register writes (preset, then CTRL start; C and
*               the trim offset follow at edges 4 and 5): tap 1, fine 32 (reset codes)
*   edge 4      settle starts, the preset codes load: tap 5, fine 59
*   edge 5      rising trim: trim = 1, pol = 0, trim_code 128, then one bit an
*               update, MSB first; sign 0 clears every bit: 64 32 16 8 4 2 1
*   edge 13     trim done: trim = 0, trim_code 0 + 20 = 20; tracking from 5/59
*   edges 14-17 fine 60 61 62 63; edge 18 carry in one load: tap 6, fine
*               63 - 30 = 33; then 34 ... 45 up to edge 30
*   edge 31     watchdog: alive's last change (280 ns) was seen at edge 29
*               through the two-flop synchroniser; wd_pre = 1 for one update
*               with tap 1, fine 32; edge 32 a new search from tap 0, fine
*               32; edges 33, 34 taps 1, 2 (no new preset for three edges)
*   mon_code 128, lock, lol and pol 0 throughout; strobe = clk.
* Needs `make logic-model` first. Fails (prints an error line, exits 1) if a
* code differs: a library that did not load leaves every output at 0.

.param tclk=10n
vvd  vd   0 {vdd}
vclk clk  0 pulse(0 {vdd} 5n 75p 75p {tclk/2-75p} {tclk})
vrst rstn 0 pwl(0 0 22n 0 22.075n {vdd})
valp alvp 0 pulse(0 {vdd} 10n 75p 75p {tclk-75p} {2*tclk})
balv alv  0 V = v(alvp) * (time < 290n ? 1 : 0)
vsgn sgn  0 0
vlo  lo   0 0
vhi  hi   0 {vdd}

* analog to digital: edges at vdd/2, 10 ps
abin [clk rstn sgn lo hi alv] [dclk drst dsgn dlo dhi dalv] adcin
.model adcin adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* din[31:0] = clk rst_n sign mon_sign alive mon_req t_preset t_offset
*             preset_tap[4:0]=00101 preset_fine[5:0]=111011 carry_c[5:0]=011110
*             trim_ofs[5:0]=000101 fast=1
* d_out     = strobe trim pol lock lol wd_pre tap[4:0] fine[5:0] trim_code[7:0] mon_code[7:0]
actl [dclk drst dsgn dlo dalv dlo dhi dhi
+     dlo dlo dhi dlo dhi  dhi dhi dhi dlo dhi dhi  dlo dhi dhi dhi dhi dlo  dlo dlo dlo dhi dlo dhi  dhi]
+ [stb trm pol lck lol wdp t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0
+  tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0 mc7 mc6 mc5 mc4 mc3 mc2 mc1 mc0] cosim
* delay: the logic's clock-to-output (a sky130_fd_sc_hd flop, tt)
.model cosim d_cosim simulation="../../../cosim/harnix_cosim.so" delay=500p

* digital to analog: 0/vdd, 15 ps ramps (dac_bridge's only delay), 1 fF load
adac [stb trm pol lck lol wdp t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0
+     tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0 mc7 mc6 mc5 mc4 mc3 mc2 mc1 mc0]
+    [vstb vtrm vpol vlck vlol vwdp vt4 vt3 vt2 vt1 vt0 vf5 vf4 vf3 vf2 vf1 vf0
+     vtc7 vtc6 vtc5 vtc4 vtc3 vtc2 vtc1 vtc0 vmc7 vmc6 vmc5 vmc4 vmc3 vmc2 vmc1 vmc0] dacout
.model dacout dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p input_load=1f)

.option method=trap
* 36 updates
.tran 50p {36*tclk}

.control
run
linearize
let v1 = v(vd)[0]
let tapc = (16*v(vt4) + 8*v(vt3) + 4*v(vt2) + 2*v(vt1) + v(vt0)) / v1
let finec = (32*v(vf5) + 16*v(vf4) + 8*v(vf3) + 4*v(vf2) + 2*v(vf1) + v(vf0)) / v1
let tcc = (128*v(vtc7) + 64*v(vtc6) + 32*v(vtc5) + 16*v(vtc4) + 8*v(vtc3) + 4*v(vtc2) + 2*v(vtc1) + v(vtc0)) / v1
let mcc = (128*v(vmc7) + 64*v(vmc6) + 32*v(vmc5) + 16*v(vmc4) + 8*v(vmc3) + 4*v(vmc2) + 2*v(vmc1) + v(vmc0)) / v1
let flags = (16*v(vtrm) + 8*v(vpol) + 4*v(vlck) + 2*v(vlol) + v(vwdp)) / v1
* expected per edge n = 1..34 (edge n at 15 ns + n*10 ns; sampled 2 ns before edge n+1)
compose expt values 1 1 1 5 5 5 5 5 5 5 5 5 5 5 5 5 5 6 6 6 6 6 6 6 6 6 6 6 6 6 1 0 1 2
compose expf values 32 32 32 59 59 59 59 59 59 59 59 59 59 60 61 62 63 33 34 35 36 37 38 39 40 41 42 43 44 45 32 32 32 32
compose expc values 128 128 128 128 128 64 32 16 8 4 2 1 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20 20
compose expg values 0 0 0 0 16 16 16 16 16 16 16 16 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0
let bad = 0
let n = 1
let dt = time[1] - time[0]
while n < 35
  let k = floor((23e-9 + n*10e-9 - time[0]) / dt + 0.5)
  let tc = floor(tapc[k] + 0.5)
  let fc = floor(finec[k] + 0.5)
  let cc = floor(tcc[k] + 0.5)
  let mc = floor(mcc[k] + 0.5)
  let fg = floor(flags[k] + 0.5)
  echo edge $&n tap $&tc fine $&fc trim_code $&cc mon_code $&mc flags(trim pol lock lol wd) $&fg
  if tc <> expt[n-1]
    let bad = bad + 1
  end
  if fc <> expf[n-1]
    let bad = bad + 1
  end
  if cc <> expc[n-1]
    let bad = bad + 1
  end
  if mc <> 128
    let bad = bad + 1
  end
  if fg <> expg[n-1]
    let bad = bad + 1
  end
  let n = n + 1
end
* strobe runs with the clock: high 2 ns after a rising edge, low 2 ns after a falling one
let ks = floor((7e-9 - time[0]) / dt + 0.5)
if v(vstb)[ks] < v1/2
  let bad = bad + 1
end
let ks = floor((12e-9 - time[0]) / dt + 0.5)
if v(vstb)[ks] > v1/2
  let bad = bad + 1
end
echo smoke_failures = $&bad
if bad > 0
  echo error: harnix_cosim outputs differ from the expected sequence (or the library did not load)
  quit 1
end
quit 0
.endc
.end
