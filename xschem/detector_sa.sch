v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {detector_sa: StrongARM comparator (precharged while clk low, decides on clk rising), buffered NOR SR latch holds the decision through the precharge; out = 1 when inp > inn} -400 -400 0 0 0.2 0.2 {}
C {devices/ipin.sym} -800 -400 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} -800 -360 0 0 {name=p_inn lab=inn}
C {devices/ipin.sym} -800 -320 0 0 {name=p_clk lab=clk}
C {devices/opin.sym} -800 -280 0 0 {name=p_out lab=out}
C {devices/iopin.sym} -800 -240 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -800 -200 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {MT W=8 L=0.15 m=1: tail switch; the drawn core puts about 7 fF of wire on on and op, which lengthens the evaluation by about 100 ps, and at 4 um a 10 mV decision at ss ended after the sign was read (W 2 to 4 before for the 450 ps evaluation at ss)} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M1 W=4 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=x}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 lab=tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=inp}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {M1 W=4 L=0.35 m=1: input pair, lvt: at ss the regular pair did not resolve 0.65 V against 0.83 V within 340 ps; W 4 rather than 3 for speed at ss, as MT; WL = 1.4 um2, kit A_VT 5.46 mV.um per device gives 6.5 mV sigma of the pair} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M2 W=4 L=0.35 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=y}
C {devices/lab_pin.sym} 820 30 0 0 {name=l10 lab=tail}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=inn}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {M2 W=4 L=0.35 m=1: input pair, equal to M1} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=on}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 lab=x}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=op}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
T {M3 W=1 L=0.15 m=1: latch NMOS: its offset is divided by the pair gain at regeneration} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=op}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l18 lab=y}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l19 lab=on}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {M4 W=1 L=0.15 m=1: latch NMOS, equal to M3} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l21 lab=on}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l23 lab=op}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {M5 W=1 L=0.15 m=1: latch PMOS: min area that keeps its offset share near 4 mV} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=op}
C {devices/lab_pin.sym} 20 170 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l27 lab=on}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
T {M6 W=1 L=0.15 m=1: latch PMOS, equal to M5} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MR1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 230 0 0 {name=l29 lab=on}
C {devices/lab_pin.sym} 420 170 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 380 200 0 0 {name=l31 lab=clk}
C {devices/lab_pin.sym} 420 200 0 0 {name=l32 lab=vdd}
T {MR1 W=0.42 L=0.15 m=1: precharge of on, within a few mV of VDD in the track half period at ss (ME1 takes out the difference)} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MR2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 230 0 0 {name=l33 lab=op}
C {devices/lab_pin.sym} 820 170 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l35 lab=clk}
C {devices/lab_pin.sym} 820 200 0 0 {name=l36 lab=vdd}
T {MR2 W=0.42 L=0.15 m=1: precharge, equal to MR1} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MR3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l37 lab=x}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l39 lab=clk}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l40 lab=vdd}
T {MR3 W=1 L=0.15 m=1: precharge of x: x must reach VDD before the next ramp, because M1 couples its last volts into the hold node (at 0.42 um x was still 0.1-0.2 V low at ss and V_hold followed the last decision)} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MR4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l41 lab=y}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l43 lab=clk}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l44 lab=vdd}
T {MR4 W=1 L=0.15 m=1: precharge of y, equal to MR3} 1640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=IBN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l91 lab=latch_set}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l93 lab=on}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l94 lab=vss}
T {IBN1 W=0.42 L=0.15 m=1: minimum inverter between on and the latch: the latch's input load depends on its state and gave 9 mV of hysteresis at ss when on drove it} 2040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=IBP1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 20 430 0 0 {name=l96 lab=latch_set}
C {devices/lab_pin.sym} -20 400 0 0 {name=l97 lab=on}
C {devices/lab_pin.sym} 20 400 0 0 {name=l98 lab=vdd}
T {IBP1 W=0.84 L=0.15 m=1: raises latch_set through its wire and the NOR inputs before saclk falls at ss; 0.42 left a late decision unwritten} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=IBN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 0 0 {name=l99 lab=latch_reset}
C {devices/lab_pin.sym} 420 430 0 0 {name=l100 lab=vss}
C {devices/lab_pin.sym} 380 400 0 0 {name=l101 lab=op}
C {devices/lab_pin.sym} 420 400 0 0 {name=l102 lab=vss}
T {IBN2 W=0.42 L=0.15 m=1: buffer on op, equal to IBN1} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=IBP2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 820 430 0 0 {name=l104 lab=latch_reset}
C {devices/lab_pin.sym} 780 400 0 0 {name=l105 lab=op}
C {devices/lab_pin.sym} 820 400 0 0 {name=l106 lab=vdd}
T {IBP2 W=0.42 L=0.15 m=1: equal to IBP1} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=NL1N1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l107 lab=qb}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l108 lab=vss}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l109 lab=latch_set}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l110 lab=vss}
T {NL1N1 W=0.84 L=0.15 m=1: NOR SR latch set device, twice NL1N2 so that a late latch_set still pulls qb down before the precharge} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=NL1N2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l111 lab=qb}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l113 lab=q}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l114 lab=vss}
T {NL1N2 W=0.42 L=0.15 m=1: feedback, equal to NL1N1} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=NL1P1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l116 lab=nl1_1}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l117 lab=latch_set}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l118 lab=vdd}
T {NL1P1 W=0.84 L=0.15 m=1: series pull-up, twice the NMOS: qb must be high before latch_reset falls at the precharge} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=NL1P2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l119 lab=nl1_1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l120 lab=qb}
C {devices/lab_pin.sym} -20 600 0 0 {name=l121 lab=q}
C {devices/lab_pin.sym} 20 600 0 0 {name=l122 lab=vdd}
T {NL1P2 W=0.84 L=0.15 m=1: series pull-up} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=NL2N1 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 0 {name=l123 lab=q}
C {devices/lab_pin.sym} 20 830 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} -20 800 0 0 {name=l125 lab=latch_reset}
C {devices/lab_pin.sym} 20 800 0 0 {name=l126 lab=vss}
T {NL2N1 W=0.84 L=0.15 m=1: reset device, equal to NL1N1} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=NL2N2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 770 0 0 {name=l127 lab=q}
C {devices/lab_pin.sym} 420 830 0 0 {name=l128 lab=vss}
C {devices/lab_pin.sym} 380 800 0 0 {name=l129 lab=qb}
C {devices/lab_pin.sym} 420 800 0 0 {name=l130 lab=vss}
T {NL2N2 W=0.42 L=0.15 m=1: feedback, equal to NL2N1} 440 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=NL2P1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 770 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 820 830 0 0 {name=l132 lab=nl2_1}
C {devices/lab_pin.sym} 780 800 0 0 {name=l133 lab=latch_reset}
C {devices/lab_pin.sym} 820 800 0 0 {name=l134 lab=vdd}
T {NL2P1 W=0.84 L=0.15 m=1: series pull-up} 840 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=NL2P2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l135 lab=nl2_1}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l136 lab=q}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l137 lab=qb}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l138 lab=vdd}
T {NL2P2 W=0.84 L=0.15 m=1: series pull-up} 1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=ION W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 0 {name=l77 lab=out}
C {devices/lab_pin.sym} 420 630 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 380 600 0 0 {name=l79 lab=qb}
C {devices/lab_pin.sym} 420 600 0 0 {name=l80 lab=vss}
T {ION W=0.42 L=0.15 m=1: output buffer: isolates the latch from the retimer load} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=IOP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 630 0 0 {name=l81 lab=out}
C {devices/lab_pin.sym} 820 570 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 780 600 0 0 {name=l83 lab=qb}
C {devices/lab_pin.sym} 820 600 0 0 {name=l84 lab=vdd}
T {IOP W=0.84 L=0.15 m=1: 2x NMOS width, equal edges} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=ME1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l201 lab=on}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l202 lab=op}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l203 lab=clk}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l204 lab=vdd}
T {ME1 W=0.42 L=0.15 m=1: shorts on and op while precharging: at ss the precharge leaves a few mV between them that favour the last decision} 1640 740 0 0 0.2 0.2 {}
