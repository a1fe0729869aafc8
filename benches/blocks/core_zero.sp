core_zero: the detector's zero in trim mode and in lock mode, inside the real harnix_core
* cells: rx coarse_line tapdec fine_line outbuf spine detector_front detector_core dac8 tspc_dff tspc_dffr tspc_dff_pl tspc_dff_tl clkinv clkinv_buf clkinv_en clkinv_pulse clkinv_tl clkinv_drv div8
* The core of the lock bench (spice/harnix_core.sp with its register and path) with the logic replaced by
* sources: tap and fine codes held (loaded once by a strobe after the preset), trim code tc and monitor
* code mc held, pol = 0. trim = 1 from the start to 9 + ntr periods (the held codes reach the spine
* end by period 8), then trim = 0 for nlk periods with the same codes. The waveforms of the detector's
* internal nodes go to core_zero.dat (run folder); the driver benches/blocks/core_zero.tcl reads the
* last two periods of each mode (hold edge, gn falling, against ref_in in trim mode and against the
* spine end in lock mode; V_hold, vth and sign at SA1's clock; the skew, spine_end rising less ref_in
* rising at vdd/2 like the lock bench, every ref_in edge at the port) and prints the figures. ref_in
* (the board's driver, spice/refdrv.sp) and the time step as in the lock bench. Cost: about 13 s of
* ngspice a period at tt (3.5 minutes for ntr = nlk = 3).
.param f=500e6 per='1/f' tap=10 fine=4 tc=30 mc=128 ntr=8 nlk=8 tmax='per/50'
vsup vddc 0 {vdd}
* reference driver, crossing mid-supply at per/2 + 37.5 ps at tt
xref ref_in refdrv period={per} vsup={vdd} cross={per/2+37.5p}
* reset released after 2.3 periods, preset (tap 1, fine 32) for two more, then a strobe for 2 periods
vrst rst 0 pwl(0 {vdd} {2.3*per} {vdd} {2.3*per+50p} 0)
vpre pre 0 pwl(0 {vdd} {4.3*per} {vdd} {4.3*per+50p} 0)
vstb strobe 0 pwl(0 0 {5*per} 0 {5*per+50p} {vdd} {7*per} {vdd} {7*per+50p} 0)
* trim = 1 until 9 + ntr periods (the codes reach the spine end by about period 9), then 0
vtrm trim 0 pwl(0 {vdd} {(9+ntr)*per} {vdd} {(9+ntr)*per+50p} 0)
vpol pol 0 0
vt4 td4 0 {vdd*(floor(tap/16)-2*floor(tap/32))}
vt3 td3 0 {vdd*(floor(tap/8)-2*floor(tap/16))}
vt2 td2 0 {vdd*(floor(tap/4)-2*floor(tap/8))}
vt1 td1 0 {vdd*(floor(tap/2)-2*floor(tap/4))}
vt0 td0 0 {vdd*(tap-2*floor(tap/2))}
vf5 fd5 0 {vdd*(floor(fine/32)-2*floor(fine/64))}
vf4 fd4 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
vf3 fd3 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
vf2 fd2 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
vf1 fd1 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
vf0 fd0 0 {vdd*(fine-2*floor(fine/2))}
vc7 tc7 0 {vdd*(floor(tc/128)-2*floor(tc/256))}
vc6 tc6 0 {vdd*(floor(tc/64)-2*floor(tc/128))}
vc5 tc5 0 {vdd*(floor(tc/32)-2*floor(tc/64))}
vc4 tc4 0 {vdd*(floor(tc/16)-2*floor(tc/32))}
vc3 tc3 0 {vdd*(floor(tc/8)-2*floor(tc/16))}
vc2 tc2 0 {vdd*(floor(tc/4)-2*floor(tc/8))}
vc1 tc1 0 {vdd*(floor(tc/2)-2*floor(tc/4))}
vc0 tc0 0 {vdd*(tc-2*floor(tc/2))}
vm7 mc7 0 {vdd*(floor(mc/128)-2*floor(mc/256))}
vm6 mc6 0 {vdd*(floor(mc/64)-2*floor(mc/128))}
vm5 mc5 0 {vdd*(floor(mc/32)-2*floor(mc/64))}
vm4 mc4 0 {vdd*(floor(mc/16)-2*floor(mc/32))}
vm3 mc3 0 {vdd*(floor(mc/8)-2*floor(mc/16))}
vm2 mc2 0 {vdd*(floor(mc/4)-2*floor(mc/8))}
vm1 mc1 0 {vdd*(floor(mc/2)-2*floor(mc/4))}
vm0 mc0 0 {vdd*(mc-2*floor(mc/2))}
.include ../../../../spice/harnix_codereg.sp
.include ../../../../spice/harnix_path.sp
.include ../../../../spice/harnix_core.sp
.include ../../../../spice/detector.sp
.include ../../../../spice/refdrv.sp
xcore ref_in clk_out spine_end clk_lgc sign_q mon_sign_q alive td4 td3 td2 td1 td0 fd5 fd4 fd3 fd2 fd1 fd0
+ strobe pre trim pol tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0 mc7 mc6 mc5 mc4 mc3 mc2 mc1 mc0 rst vddc 0 harnix_core
.save v(fq) v(nq) v(tmq) v(ref_in) v(spine_end) v(trim) v(sign_q) v(xcore.ref_rx) v(xcore.vth) v(xcore.sign)
+ v(xcore.xdet.xcore.hold) v(xcore.xdet.xfront.gn) v(xcore.xdet.xfront.gp) v(xcore.xdet.saclk) v(xcore.xdet.xfront.rx4) v(xcore.xdet.rst)
+ v(xcore.xdet.xfront.sx) v(xcore.xdet.xfront.sx1) v(xcore.xdet.xfront.sx2) v(xcore.xdet.xfront.sclk) v(xcore.xdet.qdrv) v(xcore.xdet.qramp)
+ v(xcore.xdet.xfront.fbs) v(xcore.xdet.xfront.ref_ins) v(xcore.xdet.chg_b) v(xcore.xdet.xfront.ra) v(xcore.xdet.xfront.ref_rxs) v(xcore.xdet.xfront.fbq) v(xcore.xdet.xfront.riq)
vfq fq 0 {f}
vnq nq 0 {9+ntr+nlk}
vtq tmq 0 {tmax}
.option method=trap trtol=1 klu
.control
set noaskquit
op
let x0 = v(nq) / v(fq) + 0.7 / v(fq)
set tstop = "$&x0"
let x0 = v(tmq)
set tm = "$&x0"
tran $tm $tstop 0 $tm
rusage all
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata core_zero.dat v(ref_in) v(spine_end) v(trim) v(sign_q) v(xcore.ref_rx) v(xcore.vth) v(xcore.sign) v(xcore.xdet.xcore.hold) v(xcore.xdet.xfront.gn) v(xcore.xdet.xfront.gp) v(xcore.xdet.saclk) v(xcore.xdet.xfront.rx4) v(xcore.xdet.rst) v(xcore.xdet.xfront.sx) v(xcore.xdet.xfront.sx1) v(xcore.xdet.xfront.sx2) v(xcore.xdet.xfront.sclk) v(xcore.xdet.qdrv) v(xcore.xdet.qramp) v(xcore.xdet.xfront.fbs) v(xcore.xdet.xfront.ref_ins) v(xcore.xdet.chg_b) v(xcore.xdet.xfront.ra) v(xcore.xdet.xfront.ref_rxs) v(xcore.xdet.xfront.fbq) v(xcore.xdet.xfront.riq)
.endc
.end
