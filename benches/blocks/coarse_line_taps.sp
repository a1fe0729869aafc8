coarse_line: rising-edge delay in -> out at taps 0, 1, 2, 7, 8, 15, 16, 31; steps of every stage
* cells: coarse_line
* One transient, one 12 ns slot per selected tap: `in` rises at 1 ns and falls
* at 6 ns into the slot (60 ps 10-90 % edges); the one-hot select code moves at
* the slot boundary, when the whole line has settled low, so each slot gives
* one rising and one falling edge at out. The out steps 0-1, 1-2, 7-8 and 15-16
* cross the input position of tree level 2, 3, 5 and the output NAND2; the
* tap-node steps of all 31 stages come from the rising edge of slot 0.
.param tslot=12n
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 1n 75p 75p {5n-75p} {tslot})
* slot j selects tap(j): high from j*tslot to (j+1)*tslot
Vs0 s0 0 pulse(0 {vdd} {0*tslot} 10p 10p {tslot-20p} {100*tslot})
Vs1 s1 0 pulse(0 {vdd} {1*tslot} 10p 10p {tslot-20p} {100*tslot})
Vs2 s2 0 pulse(0 {vdd} {2*tslot} 10p 10p {tslot-20p} {100*tslot})
Vs7 s7 0 pulse(0 {vdd} {3*tslot} 10p 10p {tslot-20p} {100*tslot})
Vs8 s8 0 pulse(0 {vdd} {4*tslot} 10p 10p {tslot-20p} {100*tslot})
Vs15 s15 0 pulse(0 {vdd} {5*tslot} 10p 10p {tslot-20p} {100*tslot})
Vs16 s16 0 pulse(0 {vdd} {6*tslot} 10p 10p {tslot-20p} {100*tslot})
Vs31 s31 0 pulse(0 {vdd} {7*tslot} 10p 10p {tslot-20p} {100*tslot})
*  in  sel[31] .............................................................. sel[0]  out
X1 in s31 0 0 0 0 0 0 0 0 0 0 0 0 0 0 s16 s15 0 0 0 0 0 0 s8 s7 0 0 0 0 s2 s1 s0 out vdd 0 coarse_line
* out drives the fine line's input and the code register's clock inverter
Cl out 0 10f
.option method=trap
.tran 1p {8*tslot}
.control
run
let vh = v(vdd)[0]/2
let ns = 8
* in -> out in slot j, rising and falling; the sentinel -1 catches a failed meas
let dr = vector(ns) * 0 - 1
let df = vector(ns) * 0 - 1
let j = 0
while j < ns
  let n = j + 1
  let t1 = -1
  let t2 = -1
  meas tran t1 trig v(in) val=$&vh rise=$&n targ v(out) val=$&vh rise=$&n
  meas tran t2 trig v(in) val=$&vh fall=$&n targ v(out) val=$&vh fall=$&n
  let dr[j] = t1
  let df[j] = t2
  let j = j + 1
end
* rising edge in -> tap k in slot 0, every stage
let ta = vector(32) * 0 - 1
let k = 0
while k < 32
  let t3 = -1
  meas tran t3 when v(x1.tap[$&k])=$&vh rise=1
  let ta[k] = t3
  let k = k + 1
end
let st = (ta[1,31] - ta[0,30]) * 1e12
let fails = 0
let j = 0
while j < ns
  if dr[j] < 0 | df[j] < 0
    let fails = fails + 1
  end
  let j = j + 1
end
let k = 0
while k < 32
  if ta[k] < 0
    let fails = fails + 1
  end
  let k = k + 1
end
let tap0_ps = dr[0] * 1e12
let tap15_ps = dr[5] * 1e12
let tap31_ps = dr[7] * 1e12
let range_ns = (dr[7] - dr[0]) * 1e9
let step_mean_ps = (dr[7] - dr[0]) / 31 * 1e12
* out steps across each tree level's input position, relative to the mean step
let step_0_1_pct = ((dr[1] - dr[0]) * 1e12 / step_mean_ps - 1) * 100
let step_1_2_pct = ((dr[2] - dr[1]) * 1e12 / step_mean_ps - 1) * 100
let step_7_8_pct = ((dr[4] - dr[3]) * 1e12 / step_mean_ps - 1) * 100
let step_15_16_pct = ((dr[6] - dr[5]) * 1e12 / step_mean_ps - 1) * 100
* stage steps at the tap nodes
let stage_max_pct = (maximum(st) / step_mean_ps - 1) * 100
let stage_min_pct = (minimum(st) / step_mean_ps - 1) * 100
* fall minus rise delay (duty shift of out) at taps 0 and 31
let duty_shift_tap0_ps = (df[0] - dr[0]) * 1e12
let duty_shift_tap31_ps = (df[7] - dr[7]) * 1e12
echo "stage steps (ps): $&st"
print fails
print tap0_ps
print tap15_ps
print tap31_ps
print range_ns
print step_mean_ps
print step_0_1_pct
print step_1_2_pct
print step_7_8_pct
print step_15_16_pct
print stage_max_pct
print stage_min_pct
print duty_shift_tap0_ps
print duty_shift_tap31_ps
.endc
.end
