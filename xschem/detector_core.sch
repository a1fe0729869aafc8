v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {detector_core: ramp, hold capacitor and comparators} -400 -440 0 0 0.25 0.25 {}
T {The ramp is C_hold itself (CH), charged through RR by the PMOS switch MP while chg_b is low and reset by MN while rst is high. MP sits at the supply end, so the hold edge (chg_b rising) opens it with full overdrive whatever V_hold is, and V_hold is the ramp value at the hold edge. The replica ramp (MQP, RQ, MQN, CQ) is charged from qdrv; the front turns qramp into the hold edge. SA1 and SA2 (StrongARM with its SR latch) compare V_hold with vth and vmon on saclk. The cell is drawn in Magic (layout/detector_core.tcl), and the benches simulate its extracted netlist, so this schematic carries no wire estimates.} -400 -400 0 0 0.2 0.2 {}
C {devices/ipin.sym} -800 -400 0 0 {name=p_chg_b lab=chg_b}
C {devices/ipin.sym} -800 -360 0 0 {name=p_rst lab=rst}
C {devices/ipin.sym} -800 -320 0 0 {name=p_qdrv lab=qdrv}
C {devices/opin.sym} -800 -280 0 0 {name=p_qramp lab=qramp}
C {devices/ipin.sym} -800 -240 0 0 {name=p_saclk lab=saclk}
C {devices/ipin.sym} -800 -200 0 0 {name=p_vth lab=vth}
C {devices/ipin.sym} -800 -160 0 0 {name=p_vmon lab=vmon}
C {devices/opin.sym} -800 -120 0 0 {name=p_sign lab=sign}
C {devices/opin.sym} -800 -80 0 0 {name=p_mon_sign lab=mon_sign}
C {devices/iopin.sym} -800 -40 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -800 0 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l163 lab=rtop}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l164 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l165 lab=chg_b}
C {devices/lab_pin.sym} 20 0 0 0 {name=l166 lab=vdd}
T {MP W=12 L=0.15 m=1: ramp and sampler switch at the supply end: full overdrive whatever V_hold is; Ron about 450 ohm, 1/5 of the ramp R; W=16 cost 50 uW more} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 0 0 0 {name=RR L=2.9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l167 lab=rtop}
C {devices/lab_pin.sym} 400 30 0 0 {name=l168 lab=hold}
C {devices/lab_pin.sym} 380 0 0 0 {name=l169 lab=vss}
T {RR res_high_po_0p69 L=2.9: ramp resistor 1.9 kohm: K = (VDD - V)/(R C) about 5 mV/ps at the lock point at tt, hold node about 95 fF} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l186 lab=hold}
C {devices/lab_pin.sym} 820 30 0 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l188 lab=rst}
C {devices/lab_pin.sym} 820 0 0 0 {name=l189 lab=vss}
T {MN W=4 L=0.15 m=1: reset: C_hold to 0 within 60 ps time constant, no memory of the last sample} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CH model=cap_mim_m3_1 W=5.7 L=5.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l190 lab=hold}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l191 lab=vss}
T {CH cap_mim_m3_1 5.7x5.7: C_hold MIM about 68 fF (6.1x6.1 before the layout): the drawn hold node carries 10.6 fF of wiring where the schematic estimated 2, so the plate is smaller by that much and the hold node stays near the 95 fF that K and the replica ramp were set for; kT/C 0.2 mV} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MQP W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 230 0 0 {name=l262 lab=qtop}
C {devices/lab_pin.sym} 20 170 0 0 {name=l263 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l264 lab=qdrv}
C {devices/lab_pin.sym} 20 200 0 0 {name=l265 lab=vdd}
T {MQP W=3 L=0.15 m=1: replica switch, MP at 1/4 size} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 200 0 0 {name=RQ L=9 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=l266 lab=qtop}
C {devices/lab_pin.sym} 400 230 0 0 {name=l267 lab=qramp}
C {devices/lab_pin.sym} 380 200 0 0 {name=l268 lab=vss}
T {RQ res_high_po_0p69 L=9 (10 until the lvt NRFP1 and NDFP1 of failure 15 slowed fbq and riq and moved the path offset -12.5 ps at tt (8.6 gave -27.2 ps against -31.5 before, detector_split, tt); was 15.1 before the input buffers put about 70 ps more into the sampler path; before that, with the regular NRFP1 at 8, L 8.6 left the trimmed V_hold at 0.73 V at ff, about 25 codes above the rail, core_zero): replica resistor about 5.2 kohm: replica R.C about 0.65 of the ramp, the rest is IG1 (slow input) and the CHG rise; sets the path offset (about 10 ps per um of L): centred so that ff (K about 8, trim range +-39 ps) keeps room for DR4's 20 ps and 45 mV} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MQN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 0 {name=l269 lab=qramp}
C {devices/lab_pin.sym} 820 230 0 0 {name=l270 lab=vss}
C {devices/lab_pin.sym} 780 200 0 0 {name=l271 lab=qdrv}
C {devices/lab_pin.sym} 820 200 0 0 {name=l272 lab=vss}
T {MQN W=2 L=0.15 m=1: replica reset} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CQ model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l273 lab=qramp}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l274 lab=vss}
T {CQ cap_mim_m3_1 2.6x2.6: replica C 17.5 fF, about 1/6 of the hold node: MIM, so R.C follows the ramp over corners} 1240 140 0 0 0.2 0.2 {}
C {detector_sa.sym} 0 400 0 0 {name=XSA1}
C {devices/lab_pin.sym} -80 380 0 0 {name=l315 lab=hold}
C {devices/lab_pin.sym} -80 400 0 0 {name=l316 lab=vth}
C {devices/lab_pin.sym} -80 420 0 0 {name=l317 lab=saclk}
C {devices/lab_pin.sym} 80 380 0 0 {name=l318 lab=sign}
C {devices/lab_pin.sym} 0 340 0 0 {name=l319 lab=vdd}
C {devices/lab_pin.sym} 0 460 0 0 {name=l320 lab=vss}
T {XSA1: SA1: sign = 1 when V_hold > vth (fb late)} 40 300 0 0 0.2 0.2 {}
C {detector_sa.sym} 400 400 0 0 {name=XSA2}
C {devices/lab_pin.sym} 320 380 0 0 {name=l321 lab=hold}
C {devices/lab_pin.sym} 320 400 0 0 {name=l322 lab=vmon}
C {devices/lab_pin.sym} 320 420 0 0 {name=l323 lab=saclk}
C {devices/lab_pin.sym} 480 380 0 0 {name=l324 lab=mon_sign}
C {devices/lab_pin.sym} 400 340 0 0 {name=l325 lab=vdd}
C {devices/lab_pin.sym} 400 460 0 0 {name=l326 lab=vss}
T {XSA2: SA2: monitor comparator, the same cell} 440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CVT model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=l311 lab=vth}
C {devices/lab_pin.sym} 800 430 0 0 {name=l312 lab=vss}
T {CVT cap_mim_m3_1 5x5: 54 fF: holds vth against SA1 kickback (half of C_hold, which two SAs share)} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=CVM model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l313 lab=vmon}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l314 lab=vss}
T {CVM cap_mim_m3_1 5x5: 54 fF: the same for vmon} 1240 340 0 0 0.2 0.2 {}
