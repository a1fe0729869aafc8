detector: memory of the decision, skew stepped one LSB an update up and down
* cells: rx dac8 detector_front detector_core
.include ../../../../spice/detector.sp
.include ../../../../spice/refdrv.sp
* rx + detector + dac8 on vth, as in the core: ref_rx carries cload, set so that the trim code
* lands near the one of the ss lock runs (about 120). The spine end is a second rx fed by a behavioural copy of ref_in delayed by one
* period plus skew(m), so that the detector sees a CMOS edge. skew(m) steps by lsb every update m
* (8 periods): sequence dirv = +1 starts at -lev lsb, climbs to +lev and comes back; dirv = -1 is its
* mirror, so every level is approached from both sides. Before the staircase the rising trim runs as
* in the loop (successive approximation on dac8, 8 periods a step), so the zero sits near skew 0.
* The copy's own delay (two rx stages) is measured first and taken out of skew; centre moves
* the staircase. ref_in comes from the board's driver (spice/refdrv.sp). The copy's delay is read from
* the ref_in port, so the driver's corner shift goes into s0 and every skew is at the ports.
* A warm-up update at the first level precedes the staircase. SA1's on and op carry the extracted core's flat
* names (xsa1_on); with BLK_SCH=1 they are xsa1.on. The waveforms (with SA1's on and op) go to mem.txt for
* tools/detector_memory.py.
.param f=800e6 per='1/f' trimv=0 code=128 eref=60p lsb=4.5p lev=4 dirv=1 centre=0 s0=0 cal=0 cload=33f
.param tref='eref/0.8'
vsup vdd 0 {vdd}
vdut vddd 0 {vdd}
vfq fq 0 {f}
vlq lq 0 {lev}
* reference driver, crossing mid-supply at per at tt
xref ref_in refdrv period={per} vsup={vdd} cross={per}
xrx ref_in ref_rx vdd 0 rx
cref ref_rx 0 {cload}

* spine end: period k of the copy holds rising edge k per + skew(m), m = floor(k / 8) less the warm-up
* update, clamped at 0; the index changes a quarter period before the edge, while the copy is low
.param rl='lev'
.func kper(x) {floor((x - per + per/4) / per)}
.func skw(x) {s0 + (1 - cal) * (centre + lsb * dirv * (rl - abs(max(floor(kper(x) / 8) - 1, 0) - 2*lev)))}
.func ph(x) {x - per - kper(x) * per - skw(x)}
bfbi fbi 0 v = {vdd} * (max(0, min(1, (ph(time) + tref/2) / tref)) - max(0, min(1, (ph(time) - per/2 + tref/2) / tref)))
xbf1 fbi fbm vdd 0 rx
xbf2 fbm fb vdd 0 rx

vtr trim 0 {trimv*vdd}
vpo pol 0 0
vc7 c7 0 {vdd*(floor(code/128)-2*floor(code/256))}
vc6 c6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vdd*(code-2*floor(code/2))}
xdac c7 c6 c5 c4 c3 c2 c1 c0 vth vdd 0 dac8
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
let x0 = v(lq)
set lv = "$&x0"
let x0 = 8.95 * $per0
set tstop = "$&x0"
let x0 = 8.95 * $per0 - 5e-12
set tsg = "$&x0"

* rising trim, MSB first, one update a step
alterparam trimv = 1
set code = 0
foreach w 128 64 32 16 8 4 2 1
  let x0 = $code + $w
  set trial = "$&x0"
  alterparam code = $trial
  reset
  tran 2p $tstop 0 2p
  meas tran sg find v(sign) at=$tsg
  if sg > $vhalf
    set code = "$trial"
  end
  echo sar step w $w trial $trial sign $&sg
end
let trim_code = $code
print trim_code

* staircase in normal mode, code held; s0 takes out the two rx stages of the copy
alterparam code = $code
alterparam trimv = 0
alterparam s0 = 0
alterparam cal = 1
reset
let x0 = 4 * $per0
set tcal = "$&x0"
tran 2p $tcal 0 2p
let x0 = 2.75 * $per0
set tcw = "$&x0"
meas tran dcopy trig v(ref_in) val=$vhalf td=$tcw rise=1 targ v(fb) val=$vhalf td=$tcw rise=1
let x0 = -dcopy
set s0v = "$&x0"
alterparam s0 = $s0v
alterparam cal = 0
echo copy delay $&dcopy
let x0 = (8 * (4 * $lv + 2) + 1.95) * $per0
set tlong = "$&x0"
reset
tran 2p $tlong 0 2p
wrdata mem.txt v(ref_in) v(fbi) v(fb) v(xd.xcore.hold) v(vth) v(xd.saclk) v(xd.xfront.gn) v(sign) v(xd.xcore.xsa1_on) v(xd.xcore.xsa1_op)
.endc
.end
