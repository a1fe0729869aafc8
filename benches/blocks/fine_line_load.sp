fine_line load bench: first edge after a code load and drift over the update that follows
* cells: fine_line
*
* The code steps 31 -> 32 -> 31 -> 0 -> 63 -> 0 -> 1 -> 0, holding each code
* nhold periods after nwarm periods at 31. Each load comes where the code
* register loads: while no edge is in the line, `lead` before the source edge
* that launches the next edge into the line (pol = 0: just after an output
* falling edge, the next edge is an output rising one; pol = 1: just after
* an output rising edge). The bits are ramps of tre (0-100 %), as from the
* register's flops. Per load: the first edge's delay less its settled delay
* (the mean of periods 10 to 13 of the hold, clear of the next load), and
* the drift: the largest distance of any other edge of the next eight
* periods (one update) from its settled delay. Delays from in (v(din)) to
* out at vdd/2. Also the charge each bit input takes in its first
* transition, as a capacitance (the load the register's flop drives).
*
* The register that loads on the output falling edge gives
*   lead = T/2 - (src to din) - d(old code) - (clock to bits at the pins),
* at ss, 800 MHz about 625 - 40 - 345 - 115 = 125 ps from code 63 and over
* 200 ps from codes up to 32; lead = 120p is the default, and a lead larger
* than T/2 - (src to din) - d(old code) loads while the old edge is still in
* the line (not a legal load).
*
* Driver: an inverter of the coarse line's output-stage size; load: 10 fF.

.param tper=1.25n t0={tper} lead=120p pol=0 tre=40p
.param nwarm=8 nhold=16
.param tl1={t0+(nwarm+0*nhold)*tper-lead-pol*tper/2-tre/2}
.param tl2={t0+(nwarm+1*nhold)*tper-lead-pol*tper/2-tre/2}
.param tl3={t0+(nwarm+2*nhold)*tper-lead-pol*tper/2-tre/2}
.param tl4={t0+(nwarm+3*nhold)*tper-lead-pol*tper/2-tre/2}
.param tl5={t0+(nwarm+4*nhold)*tper-lead-pol*tper/2-tre/2}
.param tl6={t0+(nwarm+5*nhold)*tper-lead-pol*tper/2-tre/2}
.param tl7={t0+(nwarm+6*nhold)*tper-lead-pol*tper/2-tre/2}

Vdd vdd 0 {vdd}
Vdut vddf 0 {vdd}
* the load parameters as voltages, for the .control block (lead in ns)
Vplead plead 0 {lead*1e9}
Vppol ppol 0 {pol}
Vsrc src 0 pulse(0 {vdd} {t0} 75p 75p {tper/2-75p} {tper})

* driver: the coarse line's output-stage inverter, 1.0/2.0 (din = !src)
XD1 din src 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2 din src vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwin din 0 '2e-15*wire'

* code 31, 32, 31, 0, 63, 0, 1, 0 (loads 1..7 at tl1..tl7)
Vf0 f0 0 pwl(0 {vdd} {tl1} {vdd} {tl1+tre} 0 {tl2} 0 {tl2+tre} {vdd} {tl3} {vdd} {tl3+tre} 0 {tl4} 0 {tl4+tre} {vdd} {tl5} {vdd} {tl5+tre} 0 {tl6} 0 {tl6+tre} {vdd} {tl7} {vdd} {tl7+tre} 0)
Vf1 f1 0 pwl(0 {vdd} {tl1} {vdd} {tl1+tre} 0 {tl2} 0 {tl2+tre} {vdd} {tl3} {vdd} {tl3+tre} 0 {tl4} 0 {tl4+tre} {vdd} {tl5} {vdd} {tl5+tre} 0 {tl6} 0 {tl6+tre} 0 {tl7} 0 {tl7+tre} 0)
Vf2 f2 0 pwl(0 {vdd} {tl1} {vdd} {tl1+tre} 0 {tl2} 0 {tl2+tre} {vdd} {tl3} {vdd} {tl3+tre} 0 {tl4} 0 {tl4+tre} {vdd} {tl5} {vdd} {tl5+tre} 0 {tl6} 0 {tl6+tre} 0 {tl7} 0 {tl7+tre} 0)
Vf3 f3 0 pwl(0 {vdd} {tl1} {vdd} {tl1+tre} 0 {tl2} 0 {tl2+tre} {vdd} {tl3} {vdd} {tl3+tre} 0 {tl4} 0 {tl4+tre} {vdd} {tl5} {vdd} {tl5+tre} 0 {tl6} 0 {tl6+tre} 0 {tl7} 0 {tl7+tre} 0)
Vf4 f4 0 pwl(0 {vdd} {tl1} {vdd} {tl1+tre} 0 {tl2} 0 {tl2+tre} {vdd} {tl3} {vdd} {tl3+tre} 0 {tl4} 0 {tl4+tre} {vdd} {tl5} {vdd} {tl5+tre} 0 {tl6} 0 {tl6+tre} 0 {tl7} 0 {tl7+tre} 0)
Vf5 f5 0 pwl(0 0 {tl1} 0 {tl1+tre} {vdd} {tl2} {vdd} {tl2+tre} 0 {tl3} 0 {tl3+tre} 0 {tl4} 0 {tl4+tre} {vdd} {tl5} {vdd} {tl5+tre} 0 {tl6} 0 {tl6+tre} 0 {tl7} 0 {tl7+tre} 0)

Xdut din f5 f4 f3 f2 f1 f0 out vddf 0 fine_line
Cload out 0 10f

.option method=trap
.tran 1p {t0+(nwarm+7*nhold)*tper+tper/2} 0 4p
.control
set noaskquit
run
let vh = v(vdd)[0]/2
* timing repeated from the .param lines (keep them equal); lead and pol
* come from their sources, so that blk.tcl's key=value reaches them
let lead = v(plead)[0]*1e-9
let tper = 1.25e-9
let t0 = tper
let nwarm = 8
let nhold = 16
let pol = v(ppol)[0]
let nfail = 0
let first = vector(7)
let drift = vector(7)
let rset = vector(7)
let fset = vector(7)
let r = vector(16)
let f = vector(16)
let j = 0
while j < 7
  let ta = t0 + (nwarm + j*nhold)*tper
  let tf = ta + tper/2 - pol*tper
  let i = 0
  while i < 16
    let tx = ta + i*tper
    let m1 = -1
    meas tran m1 trig v(din) val=$&vh fall=1 td=$&tx targ v(out) val=$&vh rise=1 td=$&tx
    let tx = tf + i*tper
    let m2 = -1
    meas tran m2 trig v(din) val=$&vh rise=1 td=$&tx targ v(out) val=$&vh fall=1 td=$&tx
    if m1 <= 0
      let nfail = nfail + 1
    end
    if m2 <= 0
      let nfail = nfail + 1
    end
    let r[i] = m1
    let f[i] = m2
    let i = i + 1
  end
  let rs = (r[10] + r[11] + r[12] + r[13])/4
  let fs = (f[10] + f[11] + f[12] + f[13])/4
  let rset[j] = rs
  let fset[j] = fs
  let dr = abs(r[0,7] - rs)
  let df = abs(f[0,7] - fs)
  if pol eq 0
    let first[j] = r[0] - rs
    let dr[0] = 0
  else
    let first[j] = f[0] - fs
    let df[0] = 0
  end
  let two = vector(2)
  let two[0] = vecmax(dr)
  let two[1] = vecmax(df)
  let drift[j] = vecmax(two)
  let j = j + 1
end
let first_ps = first*1e12
let drift_ps = drift*1e12
let first_31_32_ps = first_ps[0]
let first_32_31_ps = first_ps[1]
let first_31_0_ps = first_ps[2]
let first_0_63_ps = first_ps[3]
let first_63_0_ps = first_ps[4]
let first_0_1_ps = first_ps[5]
let first_1_0_ps = first_ps[6]
let drift_31_32_ps = drift_ps[0]
let drift_32_31_ps = drift_ps[1]
let drift_31_0_ps = drift_ps[2]
let drift_0_63_ps = drift_ps[3]
let drift_63_0_ps = drift_ps[4]
let drift_0_1_ps = drift_ps[5]
let drift_1_0_ps = drift_ps[6]
let first_err_max_ps = vecmax(abs(first_ps))
let drift_max_ps = vecmax(drift_ps)
* settled delays (rise = out rising) at codes 32, 31, 0, 63, 0, 1, 0
let d32_rise_ps = rset[0]*1e12
let d32_fall_ps = fset[0]*1e12
let d31_rise_ps = rset[1]*1e12
let d31_fall_ps = fset[1]*1e12
let d0_rise_ps = rset[2]*1e12
let d0_fall_ps = fset[2]*1e12
let d63_rise_ps = rset[3]*1e12
let d63_fall_ps = fset[3]*1e12
let d1_rise_ps = rset[5]*1e12
let d1_fall_ps = fset[5]*1e12
let same0_ps = (rset[6] - rset[2])*1e12
* bit input capacitance: charge into each bit in its first change (load 1)
let tq1 = t0 + nwarm*tper - lead - pol*tper/2 - 40e-12
let tq2 = tq1 + 200e-12
let cin = vector(6)
meas tran q0 integ i(vf0) from=$&tq1 to=$&tq2
meas tran q1 integ i(vf1) from=$&tq1 to=$&tq2
meas tran q2 integ i(vf2) from=$&tq1 to=$&tq2
meas tran q3 integ i(vf3) from=$&tq1 to=$&tq2
meas tran q4 integ i(vf4) from=$&tq1 to=$&tq2
meas tran q5 integ i(vf5) from=$&tq1 to=$&tq2
let cin_f0_ff = abs(q0)/(2*vh)*1e15
let cin_f1_ff = abs(q1)/(2*vh)*1e15
let cin_f2_ff = abs(q2)/(2*vh)*1e15
let cin_f3_ff = abs(q3)/(2*vh)*1e15
let cin_f4_ff = abs(q4)/(2*vh)*1e15
let cin_f5_ff = abs(q5)/(2*vh)*1e15
let meas_failures = nfail
print first_31_32_ps first_32_31_ps first_31_0_ps first_0_63_ps first_63_0_ps first_0_1_ps first_1_0_ps
print drift_31_32_ps drift_32_31_ps drift_31_0_ps drift_0_63_ps drift_63_0_ps drift_0_1_ps drift_1_0_ps
print first_err_max_ps drift_max_ps
print d0_rise_ps d0_fall_ps d1_rise_ps d1_fall_ps d31_rise_ps d31_fall_ps d32_rise_ps d32_fall_ps d63_rise_ps d63_fall_ps same0_ps
print cin_f0_ff cin_f1_ff cin_f2_ff cin_f3_ff cin_f4_ff cin_f5_ff
print meas_failures
.endc
.end
