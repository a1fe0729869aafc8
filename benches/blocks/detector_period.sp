detector: sign over the whole period (the loop must lock to rising edges only)
* cells: rx detector_front detector_core
.include ../../../../spice/detector.sp
.include ../../../../spice/refdrv.sp
* fb rising edge placed at 16 points over one period after the ref_in rising edge (skew = n T/16);
* expected sign: 1 for fb in the ref high phase (late), 0 in the ref low phase (early); steps 0 and 8
* are the transitions and are not judged. Also the peak-to-peak of sign over the last period: the latch holds it, no glitch.
* ref_in comes from the board's driver (spice/refdrv.sp); each step also prints its skew at the ports
* (fb rising less ref_in rising at vdd/2, last period), which differs from n T/16 by the driver's corner shift.
.param f=800e6 per='1/f' skew=0 trimv=0 polv=0 vthv='vdd/2' vmonv='vdd/2'
vsup vdd 0 {vdd}
vdut vddd 0 {vdd}
vfq fq 0 {f}
* reference driver, crossing mid-supply at per + 37.5 ps at tt, where fb crosses at skew 0
xref ref_in refdrv period={per} vsup={vdd} cross={per+37.5p}
vfb fb 0 pulse(0 {vdd} {per+skew} 75p 75p {per/2-75p} {per})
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
set per = "$&p0"
let x0 = 7 * p0
set tstop = "$&x0"
let x0 = 6 * p0
set t1 = "$&x0"
let x0 = 7 * p0 - 20e-12
set tsg = "$&x0"
let x0 = v(vddd) / 2
set vh2 = "$&x0"
set nbad = 0
set gmax = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let sx = $n * $per / 16
  alterparam skew = $&sx
  reset
  tran 2p $tstop 0 2p
  meas tran sgx find v(sign) at=$tsg
  meas tran sgpp pp v(sign) from=$t1 to=$tstop
  meas tran dport trig v(ref_in) val=$vh2 rise=1 td=$t1 targ v(fb) val=$vh2 rise=1 td=$t1
  let skport = dport * 1e12
  * expected: late (1) for skew in (0, T/2) past the threshold region, early (0) in [T/2, T)
  let expect = 0
  if ($n > 0) & ($n < 8)
    let expect = 1
  end
  let got = 0
  if sgx > $vh2
    let got = 1
  end
  * steps 0 and 8 are the two transitions (lock point, falling edge): not judged
  if (got <> expect) & ($n <> 0) & ($n <> 8)
    let x1 = $nbad + 1
    set nbad = "$&x1"
  end
  if sgpp > $gmax
    set gmax = "$&sgpp"
  end
  echo step $n skew_port_ps $&skport sign $&got expected $&expect
end
let sign_errors = $nbad
let sign_pp_v = $gmax
print sign_errors sign_pp_v
.endc
.end
