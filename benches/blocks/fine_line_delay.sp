fine_line delay bench: all 64 codes up then down, both edges, 800 MHz, with power
* cells: fine_line
*
* The code counts 0..63 (slots 0..63) and then 63..0 (slots 64..127), one
* code per slot of two periods. A code changes 0.88 T after a src rising
* edge: after the output falling edge that the src falling edge at 0.5 T
* launched has left the line (about 0.85 T at ss, code 63), 0.12 T before
* the next edge, as the code register loads (the first-edge figures are
* fine_line_load.sp's). In each slot the out-falling edge at 1.5 T and the
* out-rising edge at 2 T are the settled delays. Delays run from in
* (v(din)) to out at vdd/2. Figures: step max/min, span, code-0 and code-63
* delay (both edges), the rise-fall span difference, history (same code
* reached from below and from above), power (fine_line supply only) at
* 800 MHz.
*
* Driver: an inverter of the coarse line's output-stage size (1.0/2.0,
* din = !src); load: the outbuf's first inverter as 10 fF.

.param tper=1.25n t0={tper} tslot={2*tper} tc={0.88*tper} tre=40p
.param nslot=128

Vdd vdd 0 {vdd}
Vdut vddf 0 {vdd}
Vsrc src 0 pulse(0 {vdd} {t0} 75p 75p {tper/2-75p} {tper})

* driver: the coarse line's output-stage inverter, 1.0/2.0 (about 16 fF load
* with the fine line's input and 2 fF of route)
XD1 din src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2 din src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwin din 0 '2e-15*wire'

* code: a binary up-counter (bits u0..u5, one slot per count) and a
* direction bit dn that inverts it from slot 64 on: 0..63, then 63..0
Vu0 u0 0 pulse(0 {vdd} {t0+1*tslot+tc-tre/2} {tre} {tre} {1*tslot-tre} {2*tslot})
Vu1 u1 0 pulse(0 {vdd} {t0+2*tslot+tc-tre/2} {tre} {tre} {2*tslot-tre} {4*tslot})
Vu2 u2 0 pulse(0 {vdd} {t0+4*tslot+tc-tre/2} {tre} {tre} {4*tslot-tre} {8*tslot})
Vu3 u3 0 pulse(0 {vdd} {t0+8*tslot+tc-tre/2} {tre} {tre} {8*tslot-tre} {16*tslot})
Vu4 u4 0 pulse(0 {vdd} {t0+16*tslot+tc-tre/2} {tre} {tre} {16*tslot-tre} {32*tslot})
Vu5 u5 0 pulse(0 {vdd} {t0+32*tslot+tc-tre/2} {tre} {tre} {32*tslot-tre} {64*tslot})
Vdn dn 0 pulse(0 {vdd} {t0+64*tslot+tc-tre/2} {tre} {tre} {200*tslot} {400*tslot})
Bf0 f0 0 v = v(u0) + v(dn) - 2*v(u0)*v(dn)/{vdd}
Bf1 f1 0 v = v(u1) + v(dn) - 2*v(u1)*v(dn)/{vdd}
Bf2 f2 0 v = v(u2) + v(dn) - 2*v(u2)*v(dn)/{vdd}
Bf3 f3 0 v = v(u3) + v(dn) - 2*v(u3)*v(dn)/{vdd}
Bf4 f4 0 v = v(u4) + v(dn) - 2*v(u4)*v(dn)/{vdd}
Bf5 f5 0 v = v(u5) + v(dn) - 2*v(u5)*v(dn)/{vdd}

Xdut din f5 f4 f3 f2 f1 f0 out vddf 0 fine_line
Cload out 0 10f

.option method=trap
.tran 2p {t0+nslot*tslot+tper} 0 5p
.control
set noaskquit
run
let vh = v(vdd)[0]/2
let tper = 1.25e-9
let t0 = tper
let tslot = 2*tper
let ns = 128
let dr = vector(ns)
let df = vector(ns)
let pw = vector(ns)
let nfail = 0
let n = 0
while n < ns
  let ta = t0 + n*tslot
  * settled out-rising: src rises at ta + 2 T (din falls, out rises)
  let tx = ta + 2*tper
  let m1 = -1
  meas tran m1 trig v(din) val=$&vh fall=1 td=$&tx targ v(out) val=$&vh rise=1 td=$&tx
  * settled out-falling: src falls at ta + 1.5 T
  let tx = ta + 1.5*tper
  let m2 = -1
  meas tran m2 trig v(din) val=$&vh rise=1 td=$&tx targ v(out) val=$&vh fall=1 td=$&tx
  * supply current over one whole settled period (one rising and one falling edge)
  let tx = ta + tper
  let ty = ta + 2*tper
  let m4 = 0
  meas tran m4 avg i(vdut) from=$&tx to=$&ty
  if m1 <= 0
    let nfail = nfail + 1
  end
  if m2 <= 0
    let nfail = nfail + 1
  end
  let dr[n] = m1
  let df[n] = m2
  let pw[n] = -m4*2*vh
  let n = n + 1
end
* up sweep: slot c holds code c; down sweep: slot 127 - c holds code c
let rup = dr[0,63]
let fup = df[0,63]
let rdn = vector(64)
let fdn = vector(64)
let c = 0
while c < 64
  let rdn[c] = dr[127-c]
  let fdn[c] = df[127-c]
  let c = c + 1
end
let sr = vector(63)
let sf = vector(63)
let c = 0
while c < 63
  let sr[c] = rup[c+1] - rup[c]
  let sf[c] = fup[c+1] - fup[c]
  let c = c + 1
end
let step_max_rise_ps = vecmax(sr)*1e12
let step_min_rise_ps = vecmin(sr)*1e12
let step_max_fall_ps = vecmax(sf)*1e12
let step_min_fall_ps = vecmin(sf)*1e12
let two = vector(2)
let two[0] = step_max_rise_ps
let two[1] = step_max_fall_ps
let fine_step_ps = vecmax(two)
let two[0] = step_min_rise_ps
let two[1] = step_min_fall_ps
let fine_min_step_ps = vecmin(two)
let span_rise_ps = (rup[63] - rup[0])*1e12
let span_fall_ps = (fup[63] - fup[0])*1e12
let delay0_rise_ps = rup[0]*1e12
let delay0_fall_ps = fup[0]*1e12
let delay63_rise_ps = rup[63]*1e12
let delay63_fall_ps = fup[63]*1e12
let two[0] = vecmax(abs(rup - rdn))
let two[1] = vecmax(abs(fup - fdn))
let hist_updown_ps = vecmax(two)*1e12
let duty_shift_ps = vecmax(abs((rup - fup) - (rup[0] - fup[0])))*1e12
let power0_uw = pw[0]*1e6
let power63_uw = pw[63]*1e6
let power_max_uw = vecmax(pw)*1e6
let meas_failures = nfail
print step_max_rise_ps step_min_rise_ps step_max_fall_ps step_min_fall_ps
print fine_step_ps fine_min_step_ps span_rise_ps span_fall_ps
print delay0_rise_ps delay0_fall_ps delay63_rise_ps delay63_fall_ps
let span_diff_ps = span_rise_ps - span_fall_ps
let lsb_ps = (span_rise_ps + span_fall_ps)/126
print hist_updown_ps duty_shift_ps span_diff_ps lsb_ps
print power0_uw power63_uw power_max_uw meas_failures
let code = vector(64)
wrdata fine_line_delay.txt code rup fup rdn fdn
.endc
.end
