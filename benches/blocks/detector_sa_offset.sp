detector_sa: input offset of the StrongARM comparator, 30 instances with device mismatch
* cells: detector_sa
* Run with the kit's mismatch on: tclsh benches/blk.tcl benches/blocks/detector_sa_offset.sp tt MC_MM_SWITCH=1
* inn = VDD/2; inp ramps from VDD/2 - 60 mV to VDD/2 + 60 mV over 120 clock cycles (1 mV per cycle) at
* 800 MHz; each instance's offset is inp - inn at its first decision of 1. Prints mean and sigma (mV).
.param f=800e6 per='1/f' ncyc=120 span=60m
vd vdd 0 {vdd}
vfq fq 0 {f}
vclk clk 0 pulse(0 {vdd} {per/2} 50p 50p {per/2-50p} {per})
vinn inn 0 {vdd/2}
vinp inp 0 pwl(0 {vdd/2-span} {ncyc*per} {vdd/2+span})
xs0 inp inn clk o0 vdd 0 detector_sa
xs1 inp inn clk o1 vdd 0 detector_sa
xs2 inp inn clk o2 vdd 0 detector_sa
xs3 inp inn clk o3 vdd 0 detector_sa
xs4 inp inn clk o4 vdd 0 detector_sa
xs5 inp inn clk o5 vdd 0 detector_sa
xs6 inp inn clk o6 vdd 0 detector_sa
xs7 inp inn clk o7 vdd 0 detector_sa
xs8 inp inn clk o8 vdd 0 detector_sa
xs9 inp inn clk o9 vdd 0 detector_sa
xs10 inp inn clk o10 vdd 0 detector_sa
xs11 inp inn clk o11 vdd 0 detector_sa
xs12 inp inn clk o12 vdd 0 detector_sa
xs13 inp inn clk o13 vdd 0 detector_sa
xs14 inp inn clk o14 vdd 0 detector_sa
xs15 inp inn clk o15 vdd 0 detector_sa
xs16 inp inn clk o16 vdd 0 detector_sa
xs17 inp inn clk o17 vdd 0 detector_sa
xs18 inp inn clk o18 vdd 0 detector_sa
xs19 inp inn clk o19 vdd 0 detector_sa
xs20 inp inn clk o20 vdd 0 detector_sa
xs21 inp inn clk o21 vdd 0 detector_sa
xs22 inp inn clk o22 vdd 0 detector_sa
xs23 inp inn clk o23 vdd 0 detector_sa
xs24 inp inn clk o24 vdd 0 detector_sa
xs25 inp inn clk o25 vdd 0 detector_sa
xs26 inp inn clk o26 vdd 0 detector_sa
xs27 inp inn clk o27 vdd 0 detector_sa
xs28 inp inn clk o28 vdd 0 detector_sa
xs29 inp inn clk o29 vdd 0 detector_sa
.option method=trap
.control
set noaskquit
op
let p0 = 1 / v(fq)
set per = "$&p0"
let x0 = 120 * p0
set tstop = "$&x0"
let x0 = v(vdd) / 2
set vh = "$&x0"
* skip the first decisions: the latch can leave the operating point on either side
let x0 = 4 * p0
set tskip = "$&x0"
tran 5p $tstop 0 10p
let offs = vector(30)
let i = 0
foreach o o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 o16 o17 o18 o19 o20 o21 o22 o23 o24 o25 o26 o27 o28 o29
  * preset tr: a failed measure keeps its old value
  let tr = -1
  meas tran tr when v($o)=$vh rise=1 td=$tskip
  if tr < 0
    echo error: $o never decided 1
  end
  * the decision that set the output was on the clock edge before tr: inp at that edge
  let ncy = floor((tr - $per / 2) / $per)
  let te = ncy * $per + $per / 2
  let offs[i] = (-0.06 + 0.12 * te / $tstop) * 1e3
  let i = i + 1
end
print offs
let sa_off_mean_mv = mean(offs)
let sa_off_sigma_mv = sqrt(mean((offs - mean(offs))^2) * 30 / 29)
print sa_off_mean_mv sa_off_sigma_mv
.endc
.end
