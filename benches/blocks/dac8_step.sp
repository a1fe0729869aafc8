dac8: settling within one update (10 ns at 800 MHz) after full-scale and mid-scale code steps, 20 fF load
* cells: dac8
* Code sequence, one update (10 ns) each: 0, 255, 0, 128, 127, 128, 0.
* Steps: full scale up and down, half scale up, major carry down and up
* (the path moves between the nfet and pfet halves of the tree), half scale down.
* Code bits are static CMOS levels with 100 ps edges (logic outputs).
* Figures: error 10 ns after each step, in LSB (limit 0.5), against the DC
* value of the same code; settling time to 1/2 LSB for each step.
Vdd vdd 0 {vdd}
Vc7 c7 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0)
Vc6 c6 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0)
Vc5 c5 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0)
Vc4 c4 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0)
Vc3 c3 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0)
Vc2 c2 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0)
Vc1 c1 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0)
Vc0 c0 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0)
Xdut c7 c6 c5 c4 c3 c2 c1 c0 vout vdd 0 dac8
* the StrongARM input gate and its wire
Cload vout 0 20f
.option method=trap
.control
let vd = @vdd[dc]
* DC references first (the const plot keeps them): codes 0, 255, 128, 127
let ref = vector(4)
let k = 0
while k < 4
  let b = vd*((k eq 1) + (k eq 3))
  let m7 = vd*((k eq 1) + (k eq 2))
  let m6 = b
  alter vc7 dc = $&m7
  alter vc6 dc = $&m6
  alter vc5 dc = $&m6
  alter vc4 dc = $&m6
  alter vc3 dc = $&m6
  alter vc2 dc = $&m6
  alter vc1 dc = $&m6
  alter vc0 dc = $&m6
  op
  let ref[k] = v(vout)
  destroy all
  let k = k + 1
end
tran 10p 70n 0 20p
let tv = time
let vv = v(vout)
* window w runs from 10n*w to 10n*(w+1); its code's reference index:
*   w = 1: 255 (1), 2: 0 (0), 3: 128 (2), 4: 127 (3), 5: 128 (2), 6: 0 (0)
let widx = vector(7)
let widx[1] = 1
let widx[2] = 0
let widx[3] = 2
let widx[4] = 3
let widx[5] = 2
let widx[6] = 0
let lsb = (ref[1] - ref[0])/255
let err = vector(7)
let tset = vector(7)
let w = 1
while w < 7
  let t0 = 10e-9*w
  let t1 = t0 + 10e-9
  let ri = widx[w]
  let vf = ref[ri]
  let e = abs(vv - vf)/lsb
  let inw = (tv gt t0) * (tv le t1)
  let bad = inw * (e gt 0.5)
  let tset[w] = 1e9*max(vecmax(bad*tv) - t0, 0)
  meas tran vw find v(vout) at=$&t1
  let err[w] = abs(vw - vf)/lsb
  let w = w + 1
end
let err_fs_up_lsb = err[1]
let err_fs_down_lsb = err[2]
let err_half_up_lsb = err[3]
let err_carry_down_lsb = err[4]
let err_carry_up_lsb = err[5]
let err_half_down_lsb = err[6]
let tset_fs_up_ns = tset[1]
let tset_fs_down_ns = tset[2]
let tset_half_up_ns = tset[3]
let tset_carry_down_ns = tset[4]
let tset_carry_up_ns = tset[5]
let tset_half_down_ns = tset[6]
let err_max_lsb = vecmax(err)
let tset_max_ns = vecmax(tset)
let lsb_mv = 1000*lsb
print lsb_mv err_fs_up_lsb err_fs_down_lsb err_half_up_lsb err_carry_down_lsb err_carry_up_lsb err_half_down_lsb
print tset_fs_up_ns tset_fs_down_ns tset_half_up_ns tset_carry_down_ns tset_carry_up_ns tset_half_down_ns
print err_max_lsb tset_max_ns
.endc
.end
