detector: successive-approximation trim on dac8, then the static offset after trim (DR4, case 5, RV17)
* cells: rx dac8 detector_front detector_core
.include ../../../../spice/detector.sp
.include ../../../../spice/refdrv.sp
* rx (the chip's receiver) + detector + dac8 driving vth (SA1's threshold). ref_in comes from the board's
* driver (spice/refdrv.sp; 60 ps 10-90 % at tt), the spine end (fb) from an ideal source with its own
* 10-90 % edge (efb; 0-100 % is efb / 0.8). Edges are timed at vdd/2 at the ports.
* 1. Trim (trim = 1, pol = polv) at temperature ttr: 8 steps of successive approximation on dac8's code,
*    MSB first; a step keeps its bit when sign = 1 (V_hold above vth: raise vth). Each step is a fresh
*    run of nper periods from the operating point at that code (vth starts at its static value), sign read after the
*    last SA decision. nper = 8: one step is one update of the logic (8 periods). Fewer periods give
*    another code: SA kickback shifts vth by tens of mV and settles through dac8's ladder over about
*    5 periods (design-time drift run at tt, 2026-12-20 23:14: code 124 read 1 after 3 periods, 0 after
*    8). chk = 1 also reads codes c and c + 1 over 2 nper periods and prints the sign after decisions
*    nper and 2 nper. Maximum step 2 ps.
* 2. Offset (trim = 0, code held) at temperature trd: bisection on the fb skew over -bspan..+bspan
*    (32 ps), 8 steps (0.25 ps); offset_ps is the skew at the ports at which sign flips (sign = 1: the
*    spine end is late). The span is set on fb's source, so the ports' skew is the source's less the
*    ref_in port's shift from its nominal crossing (ref_shift_ps, read in every bisection run). An
*    offset within one step of +-bspan is outside the span: run again with a wider bspan.
* pskew delays the ramp path (the rx input, ref_d) against the port: a path skew that trim must remove
* (DR4). ref_d has a driver of its own, its square pskew later; pskew_port_ps is ref_d less ref_in.
* rsref is the drivers' series resistance: above 25 ohm it slows ref_in's edge (ref_edge_ps, 10-90 %
* at the port, read in the last bisection run).
* vos is a forced comparator offset in series with SA1's threshold (DR4). ttr, trd = -999: the corner's
* own temperature.
.param f=800e6 per='1/f' skew=0 trimv=0 polv=0 code=128 efb=60p pskew=0 vos=0 nper=8
.param ttr=-999 trd=-999 chk=0 bspan=32p rsref=25
.param tfb='efb/0.8'
vsup vdd 0 {vdd}
vdut vddd 0 {vdd}
* parameters as voltages, read by the control block
vfq fq 0 {f}
vpq pq 0 {polv}
vnq nq 0 {nper}
vt1 tq1 0 {ttr}
vt2 tq2 0 {trd}
vck ckq 0 {chk}
vbs bsq 0 {bspan}
* reference drivers, crossing mid-supply at per and per + pskew at tt
xref ref_in refdrv period={per} vsup={vdd} cross={per} rs={rsref}
xrefd ref_d refdrv period={per} vsup={vdd} cross={per+pskew} rs={rsref}
vfb fb 0 pulse(0 {vdd} {per+skew+polv*per/2-tfb/2} {tfb} {tfb} {per/2-tfb} {per})
xrx ref_d ref_rx vdd 0 rx
* load of the chip's ref_rx net beyond the detector (coarse line input, div8): estimated
cref ref_rx 0 10f
vtr trim 0 {trimv*vdd}
vpo pol 0 {polv*vdd}
* dac8 code bits, MSB first, as static CMOS levels
vc7 c7 0 {vdd*(floor(code/128)-2*floor(code/256))}
vc6 c6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vdd*(code-2*floor(code/2))}
xdac c7 c6 c5 c4 c3 c2 c1 c0 vdac vdd 0 dac8
* forced comparator offset: vth = vdac + vos
vos vth vdac {vos}
vvm vmon_s 0 {vdd/2}
rvm vmon_s vmon 100k
xd ref_rx ref_in fb trim pol vth vmon sign mon_sign vddd 0 detector
.option method=trap
.control
set noaskquit
op
let x0 = 1 / v(fq)
set per0 = "$&x0"
let x0 = v(vddd) / 2
set vhalf = "$&x0"
let x0 = v(pq)
set pv = "$&x0"
let x0 = v(nq)
set np = "$&x0"
let x0 = v(tq1)
set ttr = "$&x0"
let x0 = v(tq2)
set trd = "$&x0"
let x0 = v(ckq)
set chk = "$&x0"
let x0 = v(bsq)
set bsp = "$&x0"
let x0 = -v(bsq)
set bsn = "$&x0"
* stop nper periods after the first edge, 0.95 period after the last sampled edge (its SA decision done)
let x0 = ($np + 0.5 * $pv + 0.95) * $per0
set tstop = "$&x0"
let x0 = ($np + 0.5 * $pv + 0.95) * $per0 - 5e-12
set tsg = "$&x0"
* ---- 1. trim: successive approximation, MSB first
alterparam trimv = 1
alterparam skew = 0
set code = 0
foreach w 128 64 32 16 8 4 2 1
  let x0 = $code + $w
  set trial = "$&x0"
  alterparam code = $trial
  reset
  if $ttr > -900
    option temp = $ttr
  end
  tran 2p $tstop 0 2p
  meas tran sg find v(sign) at=$tsg
  if sg > $vhalf
    set code = "$trial"
  end
  echo sar step w $w trial $trial sign $&sg
end
let trim_code = $code
print trim_code
* ---- settled sign: codes c and c + 1 over 2 nper periods, sign after decisions nper and 2 nper
if $chk > 0.5
  let x0 = ($np + 0.5 * $pv + 0.95) * $per0 - 5e-12
  set t4 = "$&x0"
  let x0 = (2 * $np + 0.5 * $pv + 0.95) * $per0
  set t8s = "$&x0"
  let x0 = (2 * $np + 0.5 * $pv + 0.95) * $per0 - 5e-12
  set t8 = "$&x0"
  foreach dc 0 1
    let x0 = $code + $dc
    set cc = "$&x0"
    alterparam code = $cc
    reset
    if $ttr > -900
      option temp = $ttr
    end
    tran 2p $t8s 0 2p
    meas tran s4 find v(sign) at=$t4
    meas tran s8 find v(sign) at=$t8
    echo settle code $cc sign_after_nper $&s4 sign_after_2nper $&s8
  end
end
* ---- 2. offset: normal mode, code held, bisection on skew
alterparam code = $code
alterparam trimv = 0
set lo = $bsn
set hi = $bsp
foreach n 1 2 3 4 5 6 7 8
  let x0 = ($lo + $hi) / 2
  set mid = "$&x0"
  alterparam skew = $mid
  reset
  if $trd > -900
    option temp = $trd
  end
  tran 2p $tstop 0 2p
  meas tran sg find v(sign) at=$tsg
  if $pv > 0.5
    meas tran tin when v(ref_in)=$vhalf fall=last
  else
    meas tran tin when v(ref_in)=$vhalf rise=last
  end
  meas tran tfb when v(fb)=$vhalf rise=last
  meas tran tind when v(ref_d)=$vhalf rise=last
  meas tran tinr when v(ref_in)=$vhalf rise=last
  meas tran tr10 when v(ref_in)=$v10 rise=last
  meas tran tr90 when v(ref_in)=$v90 rise=last
  let skp = tfb - tin
  let dref = ($mid) - skp
  if sg > $vhalf
    set hi = "$mid"
  else
    set lo = "$mid"
  end
  echo bisect skew $mid skew_port $&skp sign $&sg
end
let ref_shift_ps = dref * 1e12
let pskew_port_ps = (tind - tinr) * 1e12
let ref_edge_ps = (tr90 - tr10) * 1e12
let offset_ps = (($lo + $hi) / 2 - dref) * 1e12
let offset_lo_ps = ($lo - dref) * 1e12
let offset_hi_ps = ($hi - dref) * 1e12
print offset_ps offset_lo_ps offset_hi_ps ref_shift_ps pskew_port_ps ref_edge_ps
.endc
.end
