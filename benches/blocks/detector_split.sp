detector: falling trim against falling lock, rising trim against rising lock (the phase splitters, RV7)
* cells: rx detector_front detector_core
.include ../../../../spice/detector.sp
.include ../../../../spice/refdrv.sp
* pol = 0: fb rising edge = ref_in rising edge + skew; pol = 1: fb rising edge = ref_in falling edge + skew.
* For each polarity: the hold edge (gn falling, xd.xfront.gn) and V_hold in normal mode at skew 0 and +10 ps
* (K), and in trim mode. trim_err_ps is the hold edge in trim mode less the one in normal mode at skew 0:
* the path difference that trim cannot see; trim_err_v_ps is the same read from V_hold / K.
* p_mw: the detector's supply power in normal mode at skew 0 (last 2 periods).
* ref_in comes from the board's driver (spice/refdrv.sp); fb is an ideal source with 60 ps 10-90 % edges
* (75 ps 0-100 %). Edges are timed at vdd/2 at the ports: the skew is fb rising less ref_in rising (pol = 0)
* or falling (pol = 1), read in every run, so that the driver's corner shift of ref_in is taken out of K,
* off_ps and both trim errors (trim mode times its hold edge from the ref_in edge). Length: 5 periods, the
* last read.
.param f=800e6 per='1/f' skew=0 trimv=0 polv=0 vthv='vdd/2' vmonv='vdd/2' tr=75p
vsup vdd 0 {vdd}
vdut vddd 0 {vdd}
vfq fq 0 {f}
* reference driver, crossing mid-supply at per at tt, where fb crosses at skew 0
xref ref_in refdrv period={per} vsup={vdd} cross={per}
vfb fb 0 pulse(0 {vdd} {per+skew+polv*per/2-tr/2} {tr} {tr} {per/2-tr} {per})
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
let p0 = 1 / v(fq)
set per0 = "$&p0"
let x0 = v(vddd) / 2
set vhalf = "$&x0"
foreach pv 0 1
  alterparam polv = $pv
  * 5 periods (5.5 with pol = 1, so that the last hold edge is followed by its SA clock)
  let x0 = (5 + 0.5 * $pv) * $per0
  set tstop = "$&x0"
  * normal mode, skew 0 and +10 ps; then trim mode (skew does not matter there)
  * md = 0: normal, skew 0; 1: normal, skew +10 ps; 2: trim mode
  foreach md 0 1 2
    if $md = 1
      alterparam skew = 10e-12
    else
      alterparam skew = 0
    end
    if $md = 2
      alterparam trimv = 1
    else
      alterparam trimv = 0
    end
    reset
    tran 1p $tstop 0 1p
    meas tran tg when v(xd.xfront.gn)=$vhalf fall=last
    meas tran tsa when v(xd.saclk)=$vhalf rise=last
    let tx = tsa - 5e-12
    meas tran vh find v(xd.xcore.hold) at=$&tx
    * the port edges of the last hold edge (fb's edge at tstop has none)
    let x0 = $tstop - 1.5 * $per0
    set tw = "$&x0"
    if $pv = 1
      meas tran tin when v(ref_in)=$vhalf fall=1 td=$tw
    else
      meas tran tin when v(ref_in)=$vhalf rise=1 td=$tw
    end
    meas tran tfb when v(fb)=$vhalf rise=1 td=$tw
    set tg_$md = "$&tg"
    set tin_$md = "$&tin"
    set tfb_$md = "$&tfb"
    * supply power of the detector in normal mode at skew 0: mean over the last 2 periods
    if $md = 0
      let x0 = $tstop - 2 * $per0
      set tp1 = "$&x0"
      meas tran iavg avg i(vdut) from=$tp1 to=$tstop
      let x0 = -iavg * 2 * $vhalf * 1e3
      set pw_mw = "$&x0"
    end
    set vh_$md = "$&vh"
  end
  alterparam trimv = 0
  alterparam skew = 0
  * port skews of the two normal-mode runs
  let sk0 = $tfb_0 - $tin_0
  let sk1 = $tfb_1 - $tin_1
  let k_mvps = ($vh_1 - $vh_0) / (sk1 - sk0) * 1e-9
  let trim_err_ps = (($tg_2 - $tin_2) - ($tg_0 - $tfb_0)) * 1e12
  let trim_err_v_ps = ($vh_2 - $vh_0) / k_mvps * 1e3 + sk0 * 1e12
  let skew0_port_ps = sk0 * 1e12
  let vhold_lock = $vh_0
  let vhold_trim = $vh_2
  * path offset: skew of the flip at vth = vdd/2 (positive: the sampler is early)
  let off_ps = sk0 * 1e12 + ($vhalf - $vh_0) / k_mvps * 1e3
  let p_mw = $pw_mw
  echo pol $pv
  print k_mvps vhold_lock vhold_trim off_ps trim_err_ps trim_err_v_ps skew0_port_ps p_mw
end
.endc
.end
