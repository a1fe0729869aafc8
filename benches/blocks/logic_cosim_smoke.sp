logic_cosim_smoke: harnix_ctrl through d_cosim (Verilator), counting the fine code up
* (no leaf cells: behavioural only)
* Behavioural only: clock, reset and sign from sources, harnix_cosim.so in one
* d_cosim instance (port order: rtl/harnix_cosim.v). Presets: tap 5, fine 59,
* C = 30; sign = 0 (early, UP).
* Expected after release (two updates of reset synchroniser, then one step
* per update): 60 61 62 63, make {5,6} with fine 63, break to 6 with fine
* 63 - 30 = 33, then 34 35 ... Needs `make logic-model` first.
* Fails (prints an error line, exits 1) if a code differs: a library that did
* not load leaves every output at 0.

.param tclk=10n
vvd  vd   0 {vdd}
vclk clk  0 pulse(0 {vdd} 5n 75p 75p {tclk/2-75p} {tclk})
vrst rstn 0 pwl(0 0 22n 0 22.075n {vdd})
vsgn sgn  0 0
vlo  lo   0 0
vhi  hi   0 {vdd}

* analog to digital: edges at vdd/2, 10 ps
abin [clk rstn sgn lo hi] [dclk drst dsgn dlo dhi] adcin
.model adcin adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* din[19:0] = clk rst_n sign preset_tap[4:0]=00101 preset_fine[5:0]=111011 carry_c[5:0]=011110
* d_out = strobe rail fine[5:0] sel[31:0]
actl [dclk drst dsgn dlo dlo dhi dlo dhi dhi dhi dhi dlo dhi dhi dlo dhi dhi dhi dhi dlo]
+ [stb rail f5 f4 f3 f2 f1 f0
+  s31 s30 s29 s28 s27 s26 s25 s24 s23 s22 s21 s20 s19 s18 s17 s16
+  s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0] cosim
* delay: the logic's clock-to-output (sky130_fd_sc_hd flop and tap decode, tt)
.model cosim d_cosim simulation="../../../cosim/harnix_cosim.so" delay=500p

* digital to analog: 0/vdd, 15 ps ramps (dac_bridge's only delay), 1 fF load
adac [s7 s6 s5 s4 stb rail f5 f4 f3 f2 f1 f0] [vs7 vs6 vs5 vs4 vstb vrail vf5 vf4 vf3 vf2 vf1 vf0] dacout
.model dacout dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p input_load=1f)

.option method=trap
* 16 updates
.tran 50p {16*tclk}

.control
run
linearize
let v1 = v(vd)[0]
let fine = (32*v(vf5) + 16*v(vf4) + 8*v(vf3) + 4*v(vf2) + 2*v(vf1) + v(vf0)) / v1
let tap4 = v(vs4) / v1
let tap5 = v(vs5) / v1
let tap6 = v(vs6) / v1
let tap7 = v(vs7) / v1
* expected codes late in each update (update u sampled at 13n + u*tclk, 2 ns before the next edge)
compose expf values 59 59 59 59 60 61 62 63 63 33 34 35 36 37 38
compose exps values 5 5 5 5 5 5 5 5 56 6 6 6 6 6 6
let bad = 0
let u = 0
let dt = time[1] - time[0]
while u < 15
  let k = floor((13e-9 + u*10e-9 - time[0]) / dt + 0.5)
  let fc = floor(fine[k] + 0.5)
  let sc = 4*floor(tap4[k]+0.5) + 5*floor(tap5[k]+0.5) + 6*floor(tap6[k]+0.5) + 7*floor(tap7[k]+0.5)
  if tap5[k] > 0.5
    if tap6[k] > 0.5
      let sc = 56
    end
  end
* taps: the selected tap, or 56 for the make {5,6}
  echo update $&u fine $&fc taps $&sc
  if fc <> expf[u]
    let bad = bad + 1
  end
  if sc <> exps[u]
    let bad = bad + 1
  end
  let u = u + 1
end
* strobe runs with the clock: high at 13n less than a half period after the edge? sample mid-high
let ks = floor((7e-9 - time[0]) / dt + 0.5)
if v(vstb)[ks] < v1/2
  let bad = bad + 1
end
echo smoke_failures = $&bad
if bad > 0
  echo error: harnix_cosim codes differ from the expected count (or the library did not load)
  quit 1
end
quit 0
.endc
.end
