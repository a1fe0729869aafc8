dac8: DC transfer over all 256 codes (range, LSB, DNL, INL, monotonicity, power)
* cells: dac8
* Each code is one operating point: the code bits are static CMOS levels
* (0 or {vdd}), so the DC solution is the settled output. 256 points by count.
Vdd vdd 0 {vdd}
Vc7 c7 0 0
Vc6 c6 0 0
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Xdut c7 c6 c5 c4 c3 c2 c1 c0 vout vdd 0 dac8
.option method=trap
.control
let vd = @vdd[dc]
let vo = vector(256)
let pw = vector(256)
let k = 0
while k < 256
  let r = k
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
  let vo[k] = v(vout)
  let pw[k] = -i(vdd)*vd
  destroy all
  let k = k + 1
end
let vmin = vo[0]
let vmax = vo[255]
let lsb = (vmax - vmin)/255
let kk = vector(256)
let dv = vo[1,255] - vo[0,254]
let dnl = dv/lsb - 1
let inl = (vo - vmin - kk*lsb)/lsb
let dnl_max = vecmax(abs(dnl))
let inl_max = vecmax(abs(inl))
let step_min = vecmin(dv)
let mono = step_min gt 0
let vout_code0 = vmin
let vout_code255 = vmax
let vout_mid = vo[128]
let lsb_mv = 1000*lsb
let span_mv = 1000*(vmax - vmin + lsb)
let center_over_vdd = (vmin + vmax + lsb)/2/vd
let power_uw = 1e6*vecmax(pw)
let step_min_mv = 1000*step_min
print vout_code0 vout_code255 vout_mid lsb_mv span_mv center_over_vdd
print dnl_max inl_max step_min_mv mono power_uw
wrdata dac8_dc.txt vo
.endc
.end
