detector: V_hold and sign against fb skew; K at the threshold, path offset, power
* cells: rx detector_front detector_core
.include ../../../../spice/detector.sp
.include ../../../../spice/refdrv.sp
* fb is ref_in delayed by skew (fb rising edge = next ref_in rising edge + skew); ref_in comes from the
* board's driver (spice/refdrv.sp) and goes through an rx instance as in the chip. Every skew that K and
* the path offset use is read at the ports (fb rising less ref_in rising at vdd/2, the sampled edge), so the
* driver's corner shift of the ref_in edge is taken out. vth and vmon are DAC-like: 100 kohm source.
* Runs at 800 MHz and at 500 MHz (alterparam f). Sweep: skew -60..60 ps, 10 ps steps near 0.
.param f=800e6 per='1/f' skew=0 trimv=0 polv=0 vthv='vdd/2' vmonv='vdd/2'
vsup vdd 0 {vdd}
vdut vddd 0 {vdd}
* f as a voltage, so the control block can read the period
vfq fq 0 {f}
* reference driver, crossing mid-supply at per + 37.5 ps at tt, where fb crosses at skew 0
xref ref_in refdrv period={per} vsup={vdd} cross={per+37.5p}
vfb fb 0 pulse(0 {vdd} {per+skew} 75p 75p {per/2-75p} {per})
xrx ref_in ref_rx vdd 0 rx
* load of the chip's ref_rx net beyond the detector (coarse line input, div8): estimated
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
let x0 = v(vth_s)
set vt = "$&x0"
let x0 = v(vddd)
set vddv = "$&x0"
foreach fr 800e6 500e6
  alterparam f = $fr
  * 6 periods, the last one measured
  let x0 = 7 / $fr
  set tstop = "$&x0"
  let x0 = 5 / $fr
  set t1 = "$&x0"
  let x0 = 7 / $fr - 20e-12
  set tsg = "$&x0"
  let x0 = 5.75 / $fr
  set tsk = "$&x0"
  let x0 = v(vddd) / 2
  set vhv = "$&x0"
  set vlist = ( )
  set slist = ( )
  foreach s -60e-12 -40e-12 -20e-12 -10e-12 0 10e-12 20e-12 40e-12 60e-12
    alterparam skew = $s
    reset
    tran 2p $tstop 0 2p
    meas tran tsa when v(xd.saclk)=0.9 rise=last
    let tx = tsa - 5e-12
    meas tran vhx find v(xd.xcore.hold) at=$&tx
    meas tran sgx find v(sign) at=$tsg
    meas tran dport trig v(ref_in) val=$vhv rise=1 td=$tsk targ v(fb) val=$vhv rise=1 td=$tsk
    echo skew $s skew_port $&dport vhold $&vhx sign $&sgx f $fr
    set vlist = ( $vlist "$&vhx" )
    set slist = ( $slist "$&dport" )
  end
  * power at zero skew (the lock point): mean over the last two periods
  alterparam skew = 0
  reset
  tran 2p $tstop 0 2p
  meas tran iavg avg i(vdut) from=$t1 to=$tstop
  let p_mw = -iavg * $vddv * 1e3
  * flip point (V_hold = vth) and K there, by linear interpolation
  let sk = vector(9)
  let vh = vector(9)
  let i = 0
  foreach v $slist
    let sk[i] = $v
    let i = i + 1
  end
  let i = 0
  foreach v $vlist
    let vh[i] = $v
    let i = i + 1
  end
  let vtv = $vt
  let j = 0
  let k_mvps = 0
  let off_ps = 999
  while j < 8
    if (vh[j] - vtv) * (vh[j+1] - vtv) <= 0
      let k_mvps = (vh[j+1] - vh[j]) / (sk[j+1] - sk[j]) * 1e-9
      let off_ps = (sk[j] + (vtv - vh[j]) / (vh[j+1] - vh[j]) * (sk[j+1] - sk[j])) * 1e12
    end
    let j = j + 1
  end
  echo f $fr
  print k_mvps off_ps p_mw
end
.endc
.end
