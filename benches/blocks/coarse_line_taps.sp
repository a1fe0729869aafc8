coarse_line: delay of every tap in -> out, rising and falling, at 800 MHz; steps, fall - rise, first edge after a tap change
* cells: coarse_line
* One transient: `in` is the 800 MHz reference (60 ps 10-90 % edges). The one-hot
* select steps 0, 1, ..., 31, two periods a tap, after two warm-up periods at tap
* 0; each change lands a quarter period after in falls, while in is low (the
* quiet window: every entry gate outputs 1). Edges already in the line are not
* touched by a change (entry-selected line), so edge n of out belongs to edge n
* of in whatever the delay (up to 4.2 periods at ss; six periods of flush
* follow the last tap). For each tap the second edge is the settled delay; the
* first is the edge right after the change.
.param tper=1.25n np=2 nw=2
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} {tper/2} 75p 75p {tper/2-75p} {tper})
* tap k selected from (nw + np*k)*tper + tper/4 for np periods
Vs0 s0 0 pulse({vdd} 0 {(2+2)*tper+tper/4} 20p 20p {200*tper} {400*tper})
Vs1 s1 0 pulse(0 {vdd} {(2+2*1)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs2 s2 0 pulse(0 {vdd} {(2+2*2)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs3 s3 0 pulse(0 {vdd} {(2+2*3)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs4 s4 0 pulse(0 {vdd} {(2+2*4)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs5 s5 0 pulse(0 {vdd} {(2+2*5)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs6 s6 0 pulse(0 {vdd} {(2+2*6)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs7 s7 0 pulse(0 {vdd} {(2+2*7)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs8 s8 0 pulse(0 {vdd} {(2+2*8)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs9 s9 0 pulse(0 {vdd} {(2+2*9)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs10 s10 0 pulse(0 {vdd} {(2+2*10)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs11 s11 0 pulse(0 {vdd} {(2+2*11)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs12 s12 0 pulse(0 {vdd} {(2+2*12)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs13 s13 0 pulse(0 {vdd} {(2+2*13)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs14 s14 0 pulse(0 {vdd} {(2+2*14)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs15 s15 0 pulse(0 {vdd} {(2+2*15)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs16 s16 0 pulse(0 {vdd} {(2+2*16)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs17 s17 0 pulse(0 {vdd} {(2+2*17)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs18 s18 0 pulse(0 {vdd} {(2+2*18)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs19 s19 0 pulse(0 {vdd} {(2+2*19)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs20 s20 0 pulse(0 {vdd} {(2+2*20)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs21 s21 0 pulse(0 {vdd} {(2+2*21)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs22 s22 0 pulse(0 {vdd} {(2+2*22)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs23 s23 0 pulse(0 {vdd} {(2+2*23)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs24 s24 0 pulse(0 {vdd} {(2+2*24)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs25 s25 0 pulse(0 {vdd} {(2+2*25)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs26 s26 0 pulse(0 {vdd} {(2+2*26)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs27 s27 0 pulse(0 {vdd} {(2+2*27)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs28 s28 0 pulse(0 {vdd} {(2+2*28)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs29 s29 0 pulse(0 {vdd} {(2+2*29)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs30 s30 0 pulse(0 {vdd} {(2+2*30)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
Vs31 s31 0 pulse(0 {vdd} {(2+2*31)*tper+tper/4} 20p 20p {2*tper-20p} {400*tper})
X1 in s31 s30 s29 s28 s27 s26 s25 s24 s23 s22 s21 s20 s19 s18 s17 s16 s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 out vdd 0 coarse_line
* out drives the fine line's input inverter (3/6 um, about 14 fF); 3 fF more
* for the route to it and margin (release 1 also clocked the register here)
Cl out 0 17f
.option method=trap
.tran 10p {(nw+32*np+6)*tper}
.control
run
let vh = v(vdd)[0]/2
* edge n (1-based) of in and of out, rising and falling; -1 marks a failed meas
let nedg = 66
let dr = vector(nedg)*0 - 1
let df = vector(nedg)*0 - 1
let n = 1
while n <= nedg
  let t1 = -1
  let t2 = -1
  meas tran t1 trig v(in) val=$&vh rise=$&n targ v(out) val=$&vh rise=$&n
  meas tran t2 trig v(in) val=$&vh fall=$&n targ v(out) val=$&vh fall=$&n
  let dr[n-1] = t1*1e12
  let df[n-1] = t2*1e12
  let n = n + 1
end
* tap k: settled edge nw + np*k + 1 (0-based nw + np*k + 1), first edge nw + np*k
let tr = vector(32)
let tf = vector(32)
let tr1 = vector(32)
let k = 0
while k < 32
  let tr[k] = dr[2 + 2*k + 1]
  let tf[k] = df[2 + 2*k + 1]
  let tr1[k] = dr[2 + 2*k]
  let k = k + 1
end
let fails = 0
let k = 0
while k < nedg
  if dr[k] < 0 | df[k] < 0
    let fails = fails + 1
  end
  let k = k + 1
end
let st = tr[1,31] - tr[0,30]
let stf = tf[1,31] - tf[0,30]
let tap0_ps = tr[0]
let tap0_fall_ps = tf[0]
let tap31_ps = tr[31]
let range_ns = (tr[31] - tr[0])/1000
let step_mean_ps = (tr[31] - tr[0])/31
let step_min_pct = (minimum(st)/step_mean_ps - 1)*100
let step_max_pct = (maximum(st)/step_mean_ps - 1)*100
let step1_pct = (st[0]/step_mean_ps - 1)*100
let fstep_min_pct = (minimum(stf)/step_mean_ps - 1)*100
let fstep_max_pct = (maximum(stf)/step_mean_ps - 1)*100
let fr = tf - tr
let fr_min_ps = minimum(fr)
let fr_max_ps = maximum(fr)
let fr_tap0_ps = fr[0]
let fr_tap31_ps = fr[31]
let fe = tr1 - tr
let first_edge_min_ps = minimum(fe)
let first_edge_max_ps = maximum(fe)
echo "tap delays rising (ps): $&tr"
echo "fall - rise (ps): $&fr"
echo "steps (ps): $&st"
print fails
print tap0_ps tap0_fall_ps tap31_ps range_ns step_mean_ps step_min_pct step_max_pct step1_pct
print fstep_min_pct fstep_max_pct fr_min_ps fr_max_ps fr_tap0_ps fr_tap31_ps first_edge_min_ps first_edge_max_ps
.endc
.end
