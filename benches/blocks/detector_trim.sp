detector: trim mode (trim = 1) against normal mode, both polarities; SA1 flip by successive approximation on vth
* cells: rx detector
* pol = 0: fb rising edge = ref_in rising edge + skew; pol = 1: fb rising edge = ref_in falling edge + skew.
* For each polarity: V_hold in normal mode at skew -10, 0, +10 ps (K), V_hold in trim mode, and the vth
* at which sign flips in trim mode (8 steps of successive approximation from VDD/2, as the trim search).
.param f=800e6 per='1/f' skew=0 trimv=0 polv=0 vthv='vdd/2' vmonv='vdd/2'
vsup vdd 0 {vdd}
vdut vddd 0 {vdd}
vfq fq 0 {f}
vref ref_in 0 pulse(0 {vdd} {per} 75p 75p {per/2-75p} {per})
vfb fb 0 pulse(0 {vdd} {per+skew+polv*per/2} 75p 75p {per/2-75p} {per})
xrx ref_in ref_rx vdd 0 rx
cref ref_rx 0 10f
vtr trim 0 {trimv*vdd}
vpo pol 0 {polv*vdd}
vvt vth_s 0 {vthv}
rvt vth_s vth 100k
vvm vmon_s 0 {vmonv}
rvm vmon_s vmon 100k
xd ref_rx ref_in fb trim pol vth vmon sign mon_sign vddd 0 detector
.option method=trap
.control
set noaskquit
op
let p0 = 1 / v(fq)
let x0 = v(vddd)
set vddv = "$&x0"
let x0 = v(vddd) / 2
set vhalf = "$&x0"
let x0 = 7 * p0
set tstop = "$&x0"
let x0 = 7 * p0 - 20e-12
set tsg = "$&x0"
foreach pv 0 1
  alterparam polv = $pv
  alterparam vthv = $vhalf
  set vl = ( )
  foreach s -10e-12 0 10e-12
    alterparam trimv = 0
    alterparam skew = $s
    reset
    tran 2p $tstop 0 2p
    meas tran tsa when v(xd.saclk)=0.9 rise=last
    let tx = tsa - 5e-12
    meas tran vhx find v(xd.hold) at=$&tx
    set vl = ( $vl "$&vhx" )
  end
  alterparam skew = 0
  alterparam trimv = 1
  reset
  tran 2p $tstop 0 2p
  meas tran tsa when v(xd.saclk)=0.9 rise=last
  let tx = tsa - 5e-12
  meas tran vht find v(xd.hold) at=$&tx
  set vtr = "$&vht"
  * successive approximation on vth, trim mode: sign = 1 means V_hold > vth, so raise vth
  let vlo = $vddv / 2 - 0.3
  let vhi = $vddv / 2 + 0.3
  set vlow = "$&vlo"
  set vhigh = "$&vhi"
  foreach n 1 2 3 4 5 6 7 8
    let vm = ($vlow + $vhigh) / 2
    set vmid = "$&vm"
    alterparam vthv = $vmid
    reset
    tran 2p $tstop 0 2p
    meas tran sgx find v(sign) at=$tsg
    if sgx > $vhalf
      set vlow = "$vmid"
    else
      set vhigh = "$vmid"
    end
  end
  let vflip = ($vlow + $vhigh) / 2
  * figures
  let vv = vector(3)
  let i = 0
  foreach v $vl
    let vv[i] = $v
    let i = i + 1
  end
  let k = (vv[2] - vv[0]) / 20e-12 * 1e-9
  let trim_err_ps = ($vtr - vv[1]) / k * 1e3
  let vth_flip = vflip
  let sa_off_mv = (vflip - $vtr) * 1e3
  let vhold0 = vv[1]
  let vhold_trim = $vtr
  echo pol $pv
  print k vhold0 vhold_trim trim_err_ps vth_flip sa_off_mv
end
.endc
.end
