detector_sa: input offset of the StrongARM comparator, 10 instances with device mismatch
* cells: detector_sa
* Run with the kit's mismatch on: tclsh benches/blk.tcl benches/blocks/detector_sa_offset.sp tt MC_MM_SWITCH=1
* inn = VDD/2; inp ramps from VDD/2 - 40 mV to VDD/2 + 40 mV over 80 clock cycles (1 mV per cycle) at
* 800 MHz; each instance's offset is inp - inn at its first decision of 1. Prints mean and sigma (mV).
.param f=800e6 per='1/f' ncyc=80
vd vdd 0 {vdd}
vfq fq 0 {f}
vclk clk 0 pulse(0 {vdd} {per/2} 50p 50p {per/2-50p} {per})
vinn inn 0 {vdd/2}
vinp inp 0 pwl(0 {vdd/2-0.04} {ncyc*per} {vdd/2+0.04})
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
.option method=trap
.control
set noaskquit
op
let p0 = 1 / v(fq)
set per = "$&p0"
let x0 = 80 * p0
set tstop = "$&x0"
let x0 = v(vdd) / 2
set vh = "$&x0"
tran 5p $tstop 0 10p
let offs = vector(10)
let i = 0
foreach o o0 o1 o2 o3 o4 o5 o6 o7 o8 o9
  meas tran tr when v($o)=$vh rise=1
  * the decision that set the output was on the clock edge before tr: inp at that edge
  let ncy = floor((tr - $per / 2) / $per)
  let te = ncy * $per + $per / 2
  let offs[i] = (-0.04 + 0.08 * te / $tstop) * 1e3
  let i = i + 1
end
print offs
let sa_off_mean_mv = mean(offs)
let sa_off_sigma_mv = sqrt(mean((offs - mean(offs))^2) * 10 / 9)
print sa_off_mean_mv sa_off_sigma_mv
.endc
.end
