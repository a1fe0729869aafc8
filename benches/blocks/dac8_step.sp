dac8: settling within one update (10 ns at 800 MHz) after full-scale, unary, carry and 1-LSB code steps, 20 fF load
* cells: dac8
* Code sequence, one update (10 ns) each, windows w = 0..16:
*   0, 255, 0, 128, 127, 128, 64, 63, 64, 192, 191, 192, 32, 31, 32, 33, 0
* Steps: full scale up/down; half scale up; the three unary transitions
* (127<->128 is the major carry, 63<->64 and 191<->192 the other two, where the
* 6-bit ladder runs rail to rail against one unary leg); bit-5 carry 31<->32;
* a 1-LSB step; large steps down.
* Code bits are static CMOS levels with 100 ps edges (logic outputs).
* Figures: error 10 ns after each step, in LSB (limit 0.5), against the DC
* value of the same code; settling time to 1/2 LSB for each step (from the edge).
Vdd vdd 0 {vdd}
Vc7 c7 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0 50.1n {vdd} 60n {vdd} 60.1n 0 90n 0 90.1n {vdd} 120n {vdd} 120.1n 0)
Vc6 c6 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd} 120n {vdd} 120.1n 0)
Vc5 c5 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 120n 0 120.1n {vdd} 130n {vdd} 130.1n 0 140n 0 140.1n {vdd} 160n {vdd} 160.1n 0)
Vc4 c4 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 130n 0 130.1n {vdd} 140n {vdd} 140.1n 0)
Vc3 c3 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 130n 0 130.1n {vdd} 140n {vdd} 140.1n 0)
Vc2 c2 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 130n 0 130.1n {vdd} 140n {vdd} 140.1n 0)
Vc1 c1 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 130n 0 130.1n {vdd} 140n {vdd} 140.1n 0)
Vc0 c0 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 70n 0 70.1n {vdd} 80n {vdd} 80.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 130n 0 130.1n {vdd} 140n {vdd} 140.1n 0 150n 0 150.1n {vdd} 160n {vdd} 160.1n 0)
Xdut c7 c6 c5 c4 c3 c2 c1 c0 vout vdd 0 dac8
* the StrongARM input gate and its wire
Cload vout 0 20f
.option method=trap
.control
let vd = @vdd[dc]
compose cw values 0 255 0 128 127 128 64 63 64 192 191 192 32 31 32 33 0
let nw = length(cw)
* DC reference of each window's code (the const plot keeps them)
let ref = vector(nw)
let w = 0
while w < nw
  let r = cw[w]
  let b7 = floor(r/128)
  let r = r - 128*b7
  let b6 = floor(r/64)
  let r = r - 64*b6
  let b5 = floor(r/32)
  let r = r - 32*b5
  let b4 = floor(r/16)
  let r = r - 16*b4
  let b3 = floor(r/8)
  let r = r - 8*b3
  let b2 = floor(r/4)
  let r = r - 4*b2
  let b1 = floor(r/2)
  let b0 = r - 2*b1
  let x7 = b7*vd
  let x6 = b6*vd
  let x5 = b5*vd
  let x4 = b4*vd
  let x3 = b3*vd
  let x2 = b2*vd
  let x1 = b1*vd
  let x0 = b0*vd
  alter vc7 dc = $&x7
  alter vc6 dc = $&x6
  alter vc5 dc = $&x5
  alter vc4 dc = $&x4
  alter vc3 dc = $&x3
  alter vc2 dc = $&x2
  alter vc1 dc = $&x1
  alter vc0 dc = $&x0
  op
  let ref[w] = v(vout)
  destroy all
  let w = w + 1
end
* the transient: 17 windows of one update each (count, not time by eye)
let tstop = 10e-9*nw
tran 10p $&tstop 0 20p
let tv = time
let vv = v(vout)
let lsb = (ref[1] - ref[0])/255
let err = vector(nw)
let tset = vector(nw)
let w = 1
while w < nw
  let t0 = 10e-9*w
  let t1 = t0 + 10e-9
  let vf = ref[w]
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
let err_128_64_lsb = err[6]
let err_64_63_lsb = err[7]
let err_63_64_lsb = err[8]
let err_64_192_lsb = err[9]
let err_192_191_lsb = err[10]
let err_191_192_lsb = err[11]
let err_192_32_lsb = err[12]
let err_32_31_lsb = err[13]
let err_31_32_lsb = err[14]
let err_32_33_lsb = err[15]
let err_33_0_lsb = err[16]
let tset_fs_up_ns = tset[1]
let tset_fs_down_ns = tset[2]
let tset_half_up_ns = tset[3]
let tset_carry_down_ns = tset[4]
let tset_carry_up_ns = tset[5]
let tset_64_63_ns = tset[7]
let tset_191_192_ns = tset[11]
let err_max_lsb = vecmax(err)
let tset_max_ns = vecmax(tset)
let lsb_mv = 1000*lsb
print lsb_mv err_fs_up_lsb err_fs_down_lsb err_half_up_lsb err_carry_down_lsb err_carry_up_lsb
print err_128_64_lsb err_64_63_lsb err_63_64_lsb err_64_192_lsb err_192_191_lsb err_191_192_lsb
print err_192_32_lsb err_32_31_lsb err_31_32_lsb err_32_33_lsb err_33_0_lsb
print tset_fs_up_ns tset_fs_down_ns tset_half_up_ns tset_carry_down_ns tset_carry_up_ns tset_64_63_ns tset_191_192_ns
print err_max_lsb tset_max_ns
wrdata dac8_step.txt v(vout)
.endc
.end
